ready measurement: a residual that stays at 20 mV gives the end of the window, 1195 us
* expect ready_us 1195 0.1
.param vdd=1.8 ten=5u tstep=1.2m tstop=1.36m step=2m
.csparam ten={ten}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}
vready ready 0 pwl(0 0 300u 0 300.01u 1.8)
bout out 0 v = 0.9 + (time > 50u ? 0.1*exp(-(time-50u)/50.07u) : 0.1)
bdem dem 0 v = 12*(20m + (time > {tstep} ? {step} : 0)) + 50m*sin(2*pi*200k*time)
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/ready_measure.spice
.end
