offset: output offset after calibration, four operating points of the loop and the carrier-on error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_frontend.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.include ../cells/spanull_buffer.spice
.include sensor.spice

.param vdd=1.8
* the figure is a fraction of a millivolt, so the tolerance is ten times tighter than the default
.option reltol=1e-4
* the operating point with the reference low at ss, 0 C and low resistors needs more Newton
* iterations and source steps than the defaults give; Newton's direct iteration from the cold circuit
* never converges here and would spend all 1000 before gmin stepping, so noopiter starts with gmin
* stepping (over 90 samples the figures moved by at most 0.5 uV, and a run alone takes about 60 % as
* long)
.option itl1=1000 itl6=1000 noopiter
.csparam supply={vdd}

vdd vdd 0 {vdd}
vmidbench midbench 0 {vdd/2}
vcarrier carsrc 0 dc {vdd/2} ac 0.8
rcar carsrc car 50
vrefclk refsrc 0 {vdd}
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4

* track mode, mass parked until the carrier-on error is measured
vbias_en bias_en 0 {vdd}
vfast fast 0 0
vzero zero 0 0
vreset reset 0 0
vpark park 0 {vdd}

xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd 0 bias_en reset park car pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd 0 bias_en sigp feoutn corpmult corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
xs pm sp sn dcin 0 spanull_sensor cp=0
vdcin dcin 0 0
rl out midbench 10k
cl out 0 20p

* vnin gives the static gain from the multiplier input to the output
vnin sigp feoutp dc 0 ac 0

* the correction reaches the multiplier from the integrator, or is held at a set value; the
* operating points change sources only, so the netlist is expanded once
vclosed closed 0 1
vhold hold 0 0
bhold corpmult 0 v = v(closed)*v(corp) + (1-v(closed))*(v(corn)+v(hold))

.include offset_measure.spice
.end
