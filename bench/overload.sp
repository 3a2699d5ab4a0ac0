overload: the sensor held at five times full scale for 0.2 ms after ready, then released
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

* acq = 0 raises ready near 0.36 ms; 100 fF from 0.5 to 0.7 ms, with 5 us ramps
.param vdd=1.8 ton=0.5m toff=0.7m tstop=1.5m
.csparam ton={ton}
.csparam toff={toff}
.csparam tstop={tstop}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
vsig dcin 0 pwl(0 0 {ton} 0 {ton+5u} 100 {toff} 100 {toff+5u} 0)

rref refsrc ref 50
ren ensrc en 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost 0 0 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim
rcar carsrc car 50
x0 vdd 0 refclk bias_en zero reset fast park car pm sp sn out ref_lost spanull_analog
xs pm sp sn dcin 0 spanull_sensor cp=0
rl out midbench 10k
cl out 0 20p

.save v(out) v(ready)
.tran 0.1u {tstop} 0 0.2u
.include overload_measure.spice
.end
