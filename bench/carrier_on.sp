carrier on: output offset of the running channel with dC = 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_frontend.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.include ../cells/spanull_buffer.spice
.include sequencer_cosim.spice
.include sensor.spice
.include stimulus.spice

.param vdd=1.8 tstop=0.8m
.csparam tstop={tstop}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
rcar carsrc car 50
rref refsrc ref 50
ren ensrc en 50

* blocks in the offset testbench's order, so that one seed draws the same mismatch in both
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd 0 bias_en reset park car pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd 0 bias_en feoutp feoutn corp corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
xs pm sp sn dcin 0 spanull_sensor cp=0
vdcin dcin 0 0
rl out midbench 10k
cl out 0 20p
xseq vdd 0 refclk en ref_lost vdd vdd 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim

.save v(out) v(ready)
.tran 0.1u {tstop} 0 0.2u

.include carrier_on_measure.spice
.end
