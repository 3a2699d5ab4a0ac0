cp imbalance measurement: the same channels in the other order give the opposite sign
* expect shift_mv 4.5 0.01
.param vdd=1.8 tstop=0.8m
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bout0 out0 0 v = 0.8967
bout1 out1 0 v = 0.9012
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/cp_imbalance_measure.spice
.end
