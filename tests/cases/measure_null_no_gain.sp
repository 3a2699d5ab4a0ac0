null measurement: up - un that does not follow the input gives no figure
* absent residual_mv
.param vdd=1.8 tready=0.5m tstep=0.6m step=2m
.csparam tready={tready}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bdem dem 0 v = 1m
.tran 0.1u 0.75m 0 0.1u
.include ../../bench/null_measure.spice
.end
