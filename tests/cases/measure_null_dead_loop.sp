null measurement: with no loop the whole 20 mV is left
* expect residual_mv 20 0.1
.param vdd=1.8 tready=0.5m tstep=0.6m step=2m
.csparam tready={tready}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bdem dem 0 v = 12*(20m + (time > {tstep} ? {step} : 0))
.tran 0.1u 0.75m 0 0.1u
.include ../../bench/null_measure.spice
.end
