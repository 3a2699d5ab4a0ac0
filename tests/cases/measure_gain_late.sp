gain measurement: a channel that is not ready before the signal gives no figure
* absent amplitude_v
* absent cp_change_db
.param vdd=1.8 tsig=0.45m
.csparam tsig={tsig}
.csparam supply={vdd}
bout0 out0 0 v = 0.9 + (time > {tsig} ? 0.50*sin(2*pi*100*(time-{tsig})) : 0)
bout3 out3 0 v = 0.9 + (time > {tsig} ? 0.50*sin(2*pi*100*(time-{tsig})) : 0)
vready ready 0 pwl(0 0 0.6m 0 0.60001m 1.8)
.tran 0.5u {tsig+2.55m} 0 0.5u
.include ../../bench/gain_measure.spice
.end
