ready measurement: output settled at 200 us, residual under 1 mV from 110 us, ready pin at 500 us (en at 5 us)
* expect ready_us 495 1
* expect ready_pin_us 495 0.1
* expect output_settled_us 195 1
* expect residual_settled_us 105 0.1
.param vdd=1.8 ten=5u tstep=1.2m tstop=1.36m step=2m
.csparam ten={ten}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 500u 0 500.01u 1.8)
bout out 0 v = 0.9 + (time > 50u ? 0.1*exp(-(time-50u)/50.07u) : 0.1)
* residual of 20 mV decaying with 30 us from enable, then 0.4 mV, with chopped ripple on top
bdem dem 0 v = 12*(0.4m + (time > 5u ? 20m*exp(-(time-5u)/30u) : 20m) + (time > {tstep} ? {step} : 0)) + 50m*sin(2*pi*200k*time)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/ready_measure.spice
.end
