gain measurement: 0.45 V at Cp = 0 and 0.50 V at Cp = 3 pF, the other order
* expect amplitude_v 0.45 0.002
* expect amplitude_v 0.50 0.002
* expect cp_change_db 0.915 0.01
.param vdd=1.8 tpeak=0.95m
.csparam tpeak={tpeak}
.csparam supply={vdd}
bout0 out0 0 v = 0.898 + (time > 0.2m ? +0.45*cos(2*pi*100*(time-{tpeak})) : 0) + 4m*sin(2*pi*200k*time)
bout3 out3 0 v = 0.903 + (time > 0.2m ? +0.50*cos(2*pi*100*(time-{tpeak})) : 0) + 4m*sin(2*pi*200k*time)
vpark park 0 pwl(0 1.8 0.2m 1.8 0.20001m 0)
vready ready 0 pwl(0 0 0.36m 0 0.36001m 1.8)
.tran 0.5u {tpeak+0.05m} 0 0.5u
.include ../../bench/gain_measure.spice
.end
