ready: enable to a settled output, with the sensor moving until the carrier returns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_frontend.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.include ../cells/spanull_buffer.spice
.include ../cells/spanull.spice
.include sequencer_cosim.spice
.include sensor.spice
.include stimulus.spice

.param vdd=1.8 ten=5u tstop=1.3m
.csparam ten={ten}
.csparam tstop={tstop}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})

* moving sensor: 20 fF at 10 Hz while the proof mass is parked, then zero
rcar1 carsrc car1 50
rref1 refsrc ref1 50
ren1 ensrc en1 50
x1 vdd 0 en1 ref1 car1 pm1 sp1 sn1 out1 ready1 vdd vdd 0 0 spanull
xs1 pm1 sp1 sn1 dcin1 0 spanull_sensor cp=0
bsig dcin1 0 v = v(x1.park) > {vdd/2} ? 20*sin(2*pi*10*time) : 0
rl1 out1 midbench 10k
cl1 out1 0 20p

* clean channel, which gives the final value
rcar2 carsrc car2 50
rref2 refsrc ref2 50
ren2 ensrc en2 50
x2 vdd 0 en2 ref2 car2 pm2 sp2 sn2 out2 ready2 vdd vdd 0 0 spanull
xs2 pm2 sp2 sn2 dcin2 0 spanull_sensor cp=0
vsig2 dcin2 0 0
rl2 out2 midbench 10k
cl2 out2 0 20p

.save v(out1) v(out2) v(ready1)
.tran 0.1u {tstop} 0 0.2u
.include ready_measure.spice
.end
