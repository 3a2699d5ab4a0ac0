noise: equivalent input noise over 10 Hz to 1 kHz at Cp = 3 pF, estimated from .noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_frontend.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.include ../cells/spanull_buffer.spice
.include sensor.spice

.param vdd=1.8

vdd vdd 0 {vdd}
vmidbench midbench 0 {vdd/2}
vcarrier carsrc 0 dc {vdd/2} ac 1
rcar carsrc car 50
vrefclk refsrc 0 {vdd}
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4

* track mode with the carrier on the proof mass, reference held high
vbias_en bias_en 0 {vdd}
vfast fast 0 0
vzero zero 0 0
vreset reset 0 0
vpark park 0 0

xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd 0 bias_en reset park car pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd 0 bias_en sigp feoutn corp corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
rl out midbench 10k
cl out 0 20p

* a static 1 fF imbalance gives the front end's gain per farad; vnin refers noise to the multiplier input
xs pm sp sn dcin 0 spanull_sensor cp=3p dcfixed=1f
vdcin dcin 0 0
vnin sigp feoutp dc 0 ac 0

.control
set num_threads=1
op

* front-end output per volt of carrier and per farad of imbalance, at the carrier
ac lin 1 100k 100k
let gain = abs(v(feoutp) - v(feoutn))/1e-15
set fegain = $&gain

* static-reference gain from the multiplier input to the output
alter vcarrier acmag = 0
alter vnin acmag = 1
ac lin 1 100 100
let gain = abs(v(out))
set staticgain = $&gain

* both sidebands of the carrier, referred to the multiplier input
noise v(up, un) vnin lin 50 99k 99.99k
set lowband = $&inoise_total
noise v(up, un) vnin lin 50 100.01k 101k
set highband = $&inoise_total

* baseband at the output, device by device; the post step keeps the devices after the quad
noise v(out) vnin dec 20 10 1k 1
print all > baseband_noise.txt
destroy all
echo "fe_gain_v_per_f_v = $fegain" > noise_parts.txt
echo "static_gain = $staticgain" >> noise_parts.txt
echo "sideband_low_v = $lowband" >> noise_parts.txt
echo "sideband_high_v = $highband" >> noise_parts.txt
.endc
.end
