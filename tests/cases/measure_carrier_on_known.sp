carrier-on measurement: output 3.2 mV above mid-supply after ready, with carrier ripple
* expect output_offset_mv 3.2 0.01
.param vdd=1.8 tstop=0.8m
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bout out 0 v = 0.9032 + 5m*sin(2*pi*200k*time) + (time < 0.5m ? 0.1 : 0)
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/carrier_on_measure.spice
.end
