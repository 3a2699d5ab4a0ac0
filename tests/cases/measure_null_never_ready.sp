null measurement: a ready pin that never rises gives no figure
* absent residual_mv
.param vdd=1.8 tready=0.5m tstep=0.6m step=2m
.csparam tready={tready}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 0
bdem dem 0 v = 12*(0.4m + (time > {tstep} ? {step} : 0))
.tran 0.1u 0.75m 0 0.1u
.include ../../bench/null_measure.spice
.end
