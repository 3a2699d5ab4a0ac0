ref_loss measurement: unequal drops in the other order, 4.0 periods after the low stop and 1.0 after the high stop
* expect drop_periods 4.0 0.001
* expect drop_periods 1.0 0.001
* expect ready_dips 0 0
* expect ready_dips 0 0
.param vdd=1.8 lowstop=455u resume=520u highstop=920u tstop=990u
.csparam lowstop={lowstop}
.csparam resume={resume}
.csparam highstop={highstop}
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 360u 0 360.001u 1.8 495u 1.8 495.001u 0 870u 0 870.001u 1.8 930u 1.8 930.001u 0)
rready ready 0 1k
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/ref_loss_measure.spice
.end
