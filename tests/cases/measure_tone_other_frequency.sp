tone measurement: 500 uV at 200 Hz alone reads near zero at 100 Hz
* expect tone_out_uv 0 0.2
.param vdd=1.8 tstart=0.5m tfrom=1m tstop=11m
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bout out 0 v = 0.9 + 500u*sin(2*pi*200*time)
.tran 0.5u {tstop} 0 0.5u
.include ../../bench/tone_measure.spice
.end
