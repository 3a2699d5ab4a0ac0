gain measurement: a channel that is not ready well before the peak gives no figure
* absent amplitude_v
* absent cp_change_db
.param vdd=1.8 tpeak=0.95m
.csparam tpeak={tpeak}
.csparam supply={vdd}
bout0 out0 0 v = 0.9 + (time > 0.2m ? +0.50*cos(2*pi*100*(time-{tpeak})) : 0) + 4m*sin(2*pi*200k*time)
bout3 out3 0 v = 0.9 + (time > 0.2m ? +0.50*cos(2*pi*100*(time-{tpeak})) : 0) + 4m*sin(2*pi*200k*time)
vpark park 0 pwl(0 1.8 0.2m 1.8 0.20001m 0)
vready ready 0 pwl(0 0 0.6m 0 0.60001m 1.8)
.tran 0.5u {tpeak+0.05m} 0 0.5u
.include ../../bench/gain_measure.spice
.end
