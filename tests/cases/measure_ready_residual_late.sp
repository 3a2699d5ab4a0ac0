ready measurement: ready pin at 300 us, output settled at 200 us, residual 3 mV until 700 us
* expect ready_us 695 0.1
* expect residual_settled_us 695 0.1
* expect ready_pin_us 295 0.1
.param vdd=1.8 ten=5u tstep=1.2m tstop=1.36m step=2m
.csparam ten={ten}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 300u 0 300.01u 1.8)
bout out 0 v = 0.9 + (time > 50u ? 0.1*exp(-(time-50u)/50.07u) : 0.1)
bdem dem 0 v = 12*((time < 700u ? 3m : 0.4m) + (time > {tstep} ? {step} : 0)) + 50m*sin(2*pi*200k*time)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/ready_measure.spice
.end
