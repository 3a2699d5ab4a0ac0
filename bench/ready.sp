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

* one sequencer drives both channels
rref refsrc ref 50
ren ensrc en 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en vdd vdd 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim

* moving sensor: 20 fF at 10 Hz while the proof mass is parked, then zero
rcar1 carsrc car1 50
x1 vdd 0 refclk bias_en zero reset fast park car1 pm1 sp1 sn1 out1 spanull_analog
xs1 pm1 sp1 sn1 dcin1 0 spanull_sensor cp=0
* the motion fades with a 0.5 us time constant once the carrier returns, because a jump of dC in
* one time step rings in the sensor's sense capacitor and leaves a false charge
bparkcopy parkcopy 0 v = v(park)
rparkfade parkcopy parkfade 500
cparkfade parkfade 0 1n
bsig dcin1 0 v = 20*sin(2*pi*10*time)*v(parkfade)/{vdd}
rl1 out1 midbench 10k
cl1 out1 0 20p

* clean channel, which gives the final value
rcar2 carsrc car2 50
x2 vdd 0 refclk bias_en zero reset fast park car2 pm2 sp2 sn2 out2 spanull_analog
xs2 pm2 sp2 sn2 dcin2 0 spanull_sensor cp=0
vsig2 dcin2 0 0
rl2 out2 midbench 10k
cl2 out2 0 20p

.save v(out1) v(out2) v(ready)
.tran 0.1u {tstop} 0 0.2u
.include ready_measure.spice
.end
