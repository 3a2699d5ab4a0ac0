ref_loss measurement: ready drops for 2 us while the reference still runs in the second window
* expect drop_periods 2.0 0.001
* expect drop_periods 2.5 0.001
* expect ready_dips 0 0
* expect ready_dips 1 0
.param vdd=1.8 lowstop=455u resume=520u highstop=920u tstop=990u
.csparam lowstop={lowstop}
.csparam resume={resume}
.csparam highstop={highstop}
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 pwl(0 0 360u 0 360.001u 1.8 475u 1.8 475.001u 0 870u 0 870.001u 1.8 900u 1.8 900.001u 0 902u 0 902.001u 1.8 945u 1.8 945.001u 0)
rready ready 0 1k
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/ref_loss_measure.spice
.end
