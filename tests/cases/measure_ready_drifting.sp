ready measurement: an output still 8 mV from its final value at the final window gives that window's start
* expect ready_us 1095 0.1
.param vdd=1.8 ten=5u tstep=1.2m tstop=1.36m step=2m
.csparam ten={ten}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 300u 0 300.01u 1.8)
bout out 0 v = 0.9 + 16m*(time - 1.1m)/0.1m*(time > 1.0m)
* residual of 20 mV decaying with 30 us from enable, then 0.4 mV, with chopped ripple on top
bdem dem 0 v = 12*(0.4m + (time > 5u ? 20m*exp(-(time-5u)/30u) : 20m) + (time > {tstep} ? {step} : 0)) + 50m*sin(2*pi*200k*time)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/ready_measure.spice
.end
