static_range measurement: 25 mV/fF about 0.86 V at 1.62 V reaches 1.42 V at 22.4 fF and 0.2 V at -26.4 fF
* expect static_upper_ff 2.4 0.05
* expect static_lower_ff 6.4 0.05
.param vdd=1.62 tstart=0.6m tstop=4.6m
.csparam tstart={tstart}
.csparam supply={vdd}
vsig dcin 0 pwl(0 0 {tstart} 0 {tstart+1m} 45 {tstart+3m} -45 {tstop} 0)
rsig dcin 0 1k
vready ready 0 pwl(0 0 0.36m 0 0.3601m 1.62)
rready ready 0 1k
vrest rest 0 0.86
eout out rest dcin 0 0.025
rout out 0 1k
.tran 1u {tstop} 0 1u
.include ../../bench/static_range_measure.spice
.end
