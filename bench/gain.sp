gain: output amplitude at 20 fF and 100 Hz with Cp of 0 and 3 pF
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

.param vdd=1.8
* signal starts after ready (acq = 0 gives ready near 0.36 ms); the quarter period then ends on its peak
.param tsig=0.45m tpeak={tsig+2.5m} tstop={tsig+2.55m}
.csparam tsig={tsig}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
vsig dcin 0 sin(0 20 100 {tsig})

* Cp = 0
rcar0 carsrc car0 50
rref0 refsrc ref0 50
ren0 ensrc en0 50
x0 vdd 0 en0 ref0 car0 pm0 sp0 sn0 out0 ready0 0 0 0 0 spanull
xs0 pm0 sp0 sn0 dcin 0 spanull_sensor cp=0
rl0 out0 midbench 10k
cl0 out0 0 20p

* Cp = 3 pF
rcar3 carsrc car3 50
rref3 refsrc ref3 50
ren3 ensrc en3 50
x3 vdd 0 en3 ref3 car3 pm3 sp3 sn3 out3 ready3 0 0 0 0 spanull
xs3 pm3 sp3 sn3 dcin 0 spanull_sensor cp=3p
rl3 out3 midbench 10k
cl3 out3 0 20p

.save v(out0) v(out3) v(ready0) v(ready3)
.tran 0.1u {tstop} 0 0.2u
.include gain_measure.spice
.end
