cp imbalance measurement: the imbalanced channel sits 4.5 mV below the balanced one
* expect shift_mv -4.5 0.01
.param vdd=1.8 tstop=0.8m
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 0.47m 0 0.47001m 1.8)
bout0 out0 0 v = 0.9012 + 5m*sin(2*pi*200k*time)
bout1 out1 0 v = 0.8967 + 5m*sin(2*pi*200k*time)
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/cp_imbalance_measure.spice
.end
