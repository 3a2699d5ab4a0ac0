overload measurement: an output that never moves gives no recovery time
* absent recovery_us
.param vdd=1.8 ton=0.5m toff=0.7m tstop=1.5m
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam supply={vdd}
bout out 0 v = 0.9
vready ready 0 pwl(0 0 0.36m 0 0.36001m 1.8)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/overload_measure.spice
.end
