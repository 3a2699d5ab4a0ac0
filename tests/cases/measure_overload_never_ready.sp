overload measurement: a ready pin that never rises gives no figure
* fails
* absent recovery_us
.param vdd=1.8 ton=0.5m toff=0.7m tstop=1.5m
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam supply={vdd}
bout out 0 v = 0.9 + (time < {ton} ? 0 : (time < {toff} ? 0.87 : 0.87*exp(-(time - {toff})/50u)))
vready ready 0 0
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/overload_measure.spice
.end
