ref_loss measurement: ready never rises, so there is no figure
* fails
.param vdd=1.8 lowstop=455u resume=520u highstop=920u tstop=990u
.csparam lowstop={lowstop}
.csparam resume={resume}
.csparam highstop={highstop}
.csparam tstop={tstop}
.csparam supply={vdd}
vready ready 0 0
rready ready 0 1k
.tran 0.1u {tstop} 0 0.1u
.include ../../bench/ref_loss_measure.spice
.end
