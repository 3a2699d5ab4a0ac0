buffer output swing into 10 kohm and 20 pf

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_buffer.spice

.param vdd=1.8
.param overdrive=0.5

vdd vdd 0 {vdd}
venable enable_src 0 pwl(0 0 1u 0 1.005u {vdd})
renable enable_src enable_in 50
xenbuf enable_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd 0 bias_en 0 vmid vocm refp refn fe mult comp ibuf ref_lost spanull_bias
xdfe fe fe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential drive through a low-pass like the multiplier's, positive then negative
vdiff diff 0 pwl(0 {overdrive} 200u {overdrive} 200.005u {-overdrive})
bsrcp srcp 0 v = {vdd - 0.45} + v(diff) / 2
bsrcn srcn 0 v = {vdd - 0.45} - v(diff) / 2
rsrcp srcp inp 500k
rsrcn srcn inn 500k
clpp inp 0 150p
clpn inn 0 150p

xbuf vdd 0 bias_en inp inn ibuf out spanull_buffer
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 20p

.control
set num_threads=1
save out vdd
option method=gear
tran 50n 800u 0 200n
meas tran out_high max v(out) from=150u to=200u
meas tran out_low min v(out) from=750u to=800u
meas tran supply find v(vdd) at=200u
let top_mv = (supply - out_high) * 1000
let bottom_mv = out_low * 1000
echo top_mv = $&top_mv
echo bottom_mv = $&bottom_mv
.endc

.end
