cp imbalance: output shift for Cp of 3.00 against 3.03 pF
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

.param vdd=1.8 tstop=0.8m
.csparam tstop={tstop}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
rref refsrc ref 50
ren ensrc en 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost vdd vdd 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim

* balanced, 3.00 pF on each electrode
rcar0 carsrc car0 50
x0 vdd 0 refclk bias_en zero reset fast park car0 pm0 sp0 sn0 out0 ref_lost spanull_analog
xs0 pm0 sp0 sn0 dcin 0 spanull_sensor cp=3p
rl0 out0 midbench 10k
cl0 out0 0 20p

* 30 fF more on sn
rcar1 carsrc car1 50
x1 vdd 0 refclk bias_en zero reset fast park car1 pm1 sp1 sn1 out1 ref_lost1 spanull_analog
xs1 pm1 sp1 sn1 dcin 0 spanull_sensor cp=3p
cextra sn1 0 30f
rl1 out1 midbench 10k
cl1 out1 0 20p
vdcin dcin 0 0

.save v(out0) v(out1) v(ready)
.tran 0.1u {tstop} 0 0.2u

.include cp_imbalance_measure.spice
.end
