gain measurement: a DC step of 20 mV when the carrier returns is read as part of the amplitude
* expect amplitude_v 0.47 0.002
* expect amplitude_v 0.45 0.002
.param vdd=1.8 tpeak=0.95m
.csparam tpeak={tpeak}
.csparam supply={vdd}
bout0 out0 0 v = 0.9 + (time > 0.2m ? 0.02 + 0.45*cos(2*pi*100*(time-{tpeak})) : 0)
bout3 out3 0 v = 0.9 + (time > 0.2m ? 0.45*cos(2*pi*100*(time-{tpeak})) : 0)
vpark park 0 pwl(0 1.8 0.2m 1.8 0.20001m 0)
vready ready 0 pwl(0 0 0.36m 0 0.36001m 1.8)
.tran 0.5u {tpeak+0.05m} 0 0.5u
.include ../../bench/gain_measure.spice
.end
