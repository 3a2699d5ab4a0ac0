gain measurement: a missing output net makes the run fail
* fails
* absent amplitude_v
.param vdd=1.8 tsig=0.45m
.csparam tsig={tsig}
.csparam supply={vdd}
bout0 out0 0 v = 0.9 + (time > {tsig} ? 0.50*sin(2*pi*100*(time-{tsig})) : 0)
vready ready 0 pwl(0 0 0.36m 0 0.36001m 1.8)
.tran 0.5u {tsig+2.55m} 0 0.5u
.include ../../bench/gain_measure.spice
.end
