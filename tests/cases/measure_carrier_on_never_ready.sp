carrier-on measurement: no ready pin gives no figure
* absent output_offset_mv
.param vdd=1.8 tstop=0.8m
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 0
bout out 0 v = 0.9032
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/carrier_on_measure.spice
.end
