buffer loop gain with 10 kohm and 20 pf

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_buffer.spice

.param vdd=1.8

vdd vdd 0 {vdd}
ven enable_src 0 {vdd}
renable enable_src enable_in 50
xenbuf enable_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
vmid mid 0 {vdd/2}

* The loop closes inside the cell, so no wire of it can be cut from here. The return ratio of the
* input pair is taken by Blackman's formula instead, T = Zopen / Zclosed - 1 at the output, where
* Zopen is read on a second copy whose inverting input node is held at ac ground by a large capacitor.

* closed copy
xbiasc vdd 0 bias_en 0 vmidc vocmc refpc refnc fec multc compc ibufc ref_lostc spanull_bias
vsrcpc srcpc 0 {vdd-0.45}
vsrcnc srcnc 0 {vdd-0.45}
rsrcpc srcpc inpc 500k
rsrcnc srcnc innc 500k
clppc inpc 0 150p
clpnc innc 0 150p
xbufc vdd 0 bias_en inpc innc ibufc outc spanull_buffer
rloadc outc mid 10k
cloadc outc 0 20p
iinjc 0 outc dc 0 ac 1

* open copy
xbiaso vdd 0 bias_en 0 vmido vocmo refpo refno feo multo compo ibufo ref_losto spanull_bias
vsrcpo srcpo 0 {vdd-0.45}
vsrcno srcno 0 {vdd-0.45}
rsrcpo srcpo inpo 500k
rsrcno srcno inno 500k
clppo inpo 0 150p
clpno inno 0 150p
xbufo vdd 0 bias_en inpo inno ibufo outo spanull_buffer
rloado outo mid 10k
cloado outo 0 20p
iinjo 0 outo dc 0 ac 1
ckill xbufo.ninv 0 1

* receiving diodes for the unused sinks
xdfec fec fec vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfeo feo feo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.nodeset v(xbiasc.ng)=0.45 v(xbiaso.ng)=0.45

.control
set num_threads=1
save outc outo
ac dec 40 10 1g

* return ratio and its unity crossing
let loop = v(outo) / v(outc) - 1
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let unity_hz = -1
meas ac unity_hz when loop_mag=1 fall=last
if unity_hz > 0
  meas ac unity_phase find loop_phase at=unity_hz
  let phase_margin_deg = 180 + unity_phase
  echo phase_margin_deg = $&phase_margin_deg
else
  echo loop gain never crosses unity
end
.endc

.end
