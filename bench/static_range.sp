static_range: the static sense-capacitor mismatch at which full scale still fits the output swing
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

* acq = 0 raises ready near 0.36 ms. dC then ramps at 45 fF/ms to +45 fF, down to -45 fF and back
* to zero; each limit is crossed once going out and once coming back. The output returns early
* after the overdrive, so the mean of the two crossings keeps the low-pass lag.
.param vdd=1.8 tstart=0.6m tstop=4.6m
.csparam tstart={tstart}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
vsig dcin 0 pwl(0 0 {tstart} 0 {tstart+1m} 45 {tstart+3m} -45 {tstop} 0)

rref refsrc ref 50
ren ensrc en 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost 0 0 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim
rcar carsrc car 50
x0 vdd 0 refclk bias_en zero reset fast park car pm sp sn out ref_lost spanull_analog
xs pm sp sn dcin 0 spanull_sensor cp=3p
rl out midbench 10k
cl out 0 20p

.save v(out) v(ready) v(dcin)
.tran 0.2u {tstop} 0 0.2u
.include static_range_measure.spice
.end
