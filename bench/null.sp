null: imbalance left at the multiplier's signal input after calibration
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

.param vdd=1.8
* the default tolerance: against reltol = 1e-4 it moves the figure by at most 3.5 uV (testbench
* notes, section "Simulation settings")
* acq = 3 gives ready near 475 us; a 2 mV step on the injected offset then sets the gain scale
.param tready=0.5m tstep=0.6m tstop=0.75m step=2m
.csparam tready={tready}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
rcar carsrc car 50
rref refsrc ref 50
ren ensrc en 50

* channel wired as in the spanull cell, with the two offsets put in
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost vdd vdd 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd 0 bias_en reset park car pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd 0 bias_en sigp feoutn corp corn refpoff refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
xs pm sp sn dcin 0 spanull_sensor cp=0
vdcin dcin 0 0
rl out midbench 10k
cl out 0 20p

* injected offsets: +20 mV in series with one signal-pair gate, -20 mV on the multiplier's refp
vsigoff sigp feoutp pwl(0 20m {tstep} 20m {tstep+100n} {20m+step})
vrefoff refpoff refp -20m

* up - un demodulated by the reference as the channel sees it
bdem dem 0 v = (v(up) - v(un)) * (v(refp) > v(refn) ? 1 : -1)

.save v(dem) v(ready)
.tran 0.1u {tstop} 0 0.1u
.include null_measure.spice
.end
