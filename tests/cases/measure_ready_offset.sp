ready measurement: an output that ends 8 mV away from the clean channel gives no figure
* absent ready_us
.param vdd=1.8 ten=5u tstop=1.3m
.csparam ten={ten}
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 300u 0 300.01u 1.8)
bout1 out1 0 v = 0.908 + (time > 250u ? 0.1*exp(-(time-250u)/50u) : 0.1)
vout2 out2 0 0.9
.tran 0.2u {tstop} 0 0.2u
.include ../../bench/ready_measure.spice
.end
