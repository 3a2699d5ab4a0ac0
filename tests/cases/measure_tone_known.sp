tone measurement: 37 uV at 100 Hz on an offset output, with carrier ripple and a 300 Hz harmonic
* expect tone_out_uv 37 0.2
.param vdd=1.8 tstart=0.5m tfrom=1m tstop=11m
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bout out 0 v = 0.903 + 37u*sin(2*pi*100*(time - 0.5m) + 0.7) + 20u*sin(2*pi*300*time) + 2m*sin(2*pi*100k*time)
.tran 0.5u {tstop} 0 0.5u
.include ../../bench/tone_measure.spice
.end
