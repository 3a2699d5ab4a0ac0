static_range measurement: 10 mV/fF never reaches the upper limit, so there is no figure
* fails
.param vdd=1.62 tstart=0.6m tstop=4.6m
.csparam tstart={tstart}
.csparam supply={vdd}
vsig dcin 0 pwl(0 0 {tstart} 0 {tstart+1m} 45 {tstart+3m} -45 {tstop} 0)
rsig dcin 0 1k
vready ready 0 pwl(0 0 0.36m 0 0.3601m 1.62)
rready ready 0 1k
vrest rest 0 0.86
eout out rest dcin 0 0.01
rout out 0 1k
.tran 1u {tstop} 0 1u
.include ../../bench/static_range_measure.spice
.end
