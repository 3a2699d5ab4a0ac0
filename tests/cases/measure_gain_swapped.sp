gain measurement: 0.45 V at Cp = 0 and 0.50 V at Cp = 3 pF, the other order
* expect amplitude_v 0.45 0.002
* expect amplitude_v 0.50 0.002
* expect cp_change_db 0.915 0.01
.param vdd=1.8 tsig=0.45m
.csparam tsig={tsig}
.csparam supply={vdd}
bout0 out0 0 v = 0.9 + (time > {tsig} ? 0.45*sin(2*pi*100*(time-{tsig})) : 0) + 4m*sin(2*pi*200k*time)
bout3 out3 0 v = 0.9 + (time > {tsig} ? 0.50*sin(2*pi*100*(time-{tsig})) : 0) + 4m*sin(2*pi*200k*time)
vready ready 0 pwl(0 0 0.36m 0 0.36001m 1.8)
.tran 0.5u {tsig+2.55m} 0 0.5u
.include ../../bench/gain_measure.spice
.end
