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

* one sequencer drives both channels
rref refsrc ref 50
ren ensrc en 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en 0 0 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim

* Cp = 0
rcar0 carsrc car0 50
x0 vdd 0 refclk bias_en zero reset fast park car0 pm0 sp0 sn0 out0 spanull_analog
xs0 pm0 sp0 sn0 dcin 0 spanull_sensor cp=0
rl0 out0 midbench 10k
cl0 out0 0 20p

* Cp = 3 pF
rcar3 carsrc car3 50
x3 vdd 0 refclk bias_en zero reset fast park car3 pm3 sp3 sn3 out3 spanull_analog
xs3 pm3 sp3 sn3 dcin 0 spanull_sensor cp=3p
rl3 out3 midbench 10k
cl3 out3 0 20p

.save v(out0) v(out3) v(ready)
.tran 0.1u {tstop} 0 0.2u
.include gain_measure.spice
.end
