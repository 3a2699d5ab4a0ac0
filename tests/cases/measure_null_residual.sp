null measurement: 0.40 mV left at the input with a gain of 12 to up - un
* expect residual_mv 0.40 0.01
* expect input_gain 12 0.05
.param vdd=1.8 tready=0.5m tstep=0.6m step=2m
.csparam tready={tready}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
* chopped ripple on top, which the ten-period average removes
bdem dem 0 v = 12*(0.4m + (time > {tstep} ? {step} : 0)) + 50m*sin(2*pi*200k*time)
.tran 0.1u 0.75m 0 0.1u
.include ../../bench/null_measure.spice
.end
