ready measurement: ready pin at 300 us, output within 5 mV from 400 us on (en at 5 us)
* expect ready_us 395 1
* expect final_residual_mv 0.4 0.01
.param vdd=1.8 ten=5u tstep=1.2m tstop=1.36m step=2m
.csparam ten={ten}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 300u 0 300.01u 1.8)
bout out 0 v = 0.9 + (time > 250u ? 0.1*exp(-(time-250u)/50.07u) : 0.1)
* residual of 20 mV decaying with 30 us from enable, then 0.4 mV, with chopped ripple on top
bdem dem 0 v = 12*(0.4m + (time > 5u ? 20m*exp(-(time-5u)/30u) : 20m) + (time > {tstep} ? {step} : 0)) + 50m*sin(2*pi*200k*time)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/ready_measure.spice
.end
