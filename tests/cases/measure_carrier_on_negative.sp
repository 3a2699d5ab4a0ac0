carrier-on measurement: output 2.1 mV below mid-supply
* expect output_offset_mv -2.1 0.01
.param vdd=1.8 tstop=0.8m
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bout out 0 v = 0.8979
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/carrier_on_measure.spice
.end
