gain measurement: a ready pin that never rises makes the run fail
* fails
* absent amplitude_v
.param vdd=1.8 tpeak=0.95m
.csparam tpeak={tpeak}
.csparam supply={vdd}
bout0 out0 0 v = 0.9 + (time > 0.2m ? +0.50*cos(2*pi*100*(time-{tpeak})) : 0) + 4m*sin(2*pi*200k*time)
bout3 out3 0 v = 0.9 + (time > 0.2m ? +0.50*cos(2*pi*100*(time-{tpeak})) : 0) + 4m*sin(2*pi*200k*time)
vpark park 0 pwl(0 1.8 0.2m 1.8 0.20001m 0)
vready ready 0 0
.tran 0.5u {tpeak+0.05m} 0 0.5u
.include ../../bench/gain_measure.spice
.end
