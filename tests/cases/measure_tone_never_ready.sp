tone measurement: no ready pin gives no figure
* absent tone_out_uv
.param vdd=1.8 tstart=0.5m tfrom=1m tstop=11m
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 0
bout out 0 v = 0.9 + 37u*sin(2*pi*100*time)
.tran 0.5u {tstop} 0 0.5u
.include ../../bench/tone_measure.spice
.end
