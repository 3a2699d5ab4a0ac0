overload measurement: 0.87 V held, then a 50 us decay, recovers to 5 mV in 257.9 us
* expect held_v 1.77 0.001
* expect rest_v 0.9 0.0005
* expect recovery_us 257.9 1.0
.param vdd=1.8 ton=0.5m toff=0.7m tstop=1.5m
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam supply={vdd}
bout out 0 v = 0.9 + (time < {ton} ? 0 : (time < {toff} ? 0.87*(1 - exp(-(time - {ton})/2u)) : 0.87*exp(-(time - {toff})/50u)))
vready ready 0 pwl(0 0 0.36m 0 0.36001m 1.8)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/overload_measure.spice
.end
