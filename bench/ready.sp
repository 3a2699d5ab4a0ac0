ready: enable to a calibrated output, with offsets injected and the sensor moving until the carrier returns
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

* acq = 3; a 2 mV step on the injected offset after the final window sets the gain scale
.param vdd=1.8 ten=5u tstep=1.2m tstop=1.36m step=2m
.csparam ten={ten}
.csparam tstep={tstep}
.csparam step={step}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
rcar carsrc car 50
rref refsrc ref 50
ren ensrc en 50

* channel wired as in the spanull cell, with the null testbench's offsets put in
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost vdd vdd 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd 0 bias_en reset park car pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd 0 bias_en sigp feoutn corp corn refpoff refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
rl out midbench 10k
cl out 0 20p

* injected offsets: +20 mV in series with one signal-pair gate, -20 mV on the multiplier's refp
vsigoff sigp feoutp pwl(0 20m {tstep} 20m {tstep+100n} {20m+step})
vrefoff refpoff refp -20m

* moving sensor: 20 fF at 10 Hz while the proof mass is parked, then zero
* the motion fades with a 0.5 us time constant once the carrier returns, because a jump of dC in
* one time step rings in the sensor's sense capacitor and leaves a false charge
xs pm sp sn dcin 0 spanull_sensor cp=0
bparkcopy parkcopy 0 v = v(park)
rparkfade parkcopy parkfade 500
cparkfade parkfade 0 1n
bsig dcin 0 v = 20*sin(2*pi*10*time)*v(parkfade)/{vdd}

* up - un demodulated by the reference as the channel sees it
bdem dem 0 v = (v(up) - v(un)) * (v(refp) > v(refn) ? 1 : -1)

.save v(out) v(dem) v(ready)
.tran 0.1u {tstop} 0 0.2u
.include ready_measure.spice
.end
