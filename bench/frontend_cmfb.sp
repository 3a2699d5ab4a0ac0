frontend_cmfb: output and input common-mode loops of the front end at Cp of 0 and 3 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_frontend.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.include sensor.spice

.param vdd=1.8

vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 50
vlow lowsrc 0 0
rreset lowsrc reset 50
rpark lowsrc park 50
rfast lowsrc fast 50
vzero zerosrc 0 {vdd}
rzero zerosrc zero 50
vref refsrc 0 {vdd}
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
vcarrier carsrc 0 {vdd/2}
rcar carsrc car 50
vdc dcin 0 0

* the output loop is read from vocm. the sense and reference pairs match, so the output common mode
* follows vocm by t/(1 + t). vocm also feeds the input loop's reference, so that loop is held open
* while the output loop is read.
* the input loop is opened at the injection capacitors. a kit capacitor of the same size, driven with
* sp - icm_out + tcm, cancels the internal one's current and replaces it with one from the test source.
.subckt cmcase vdd en reset park fast zero refclk car dcin outp outn tocm tcm params: cp=0
xbias vdd 0 en refclk vmid vocmbias refp refn ibfe ibm ibc ibbuf ref_lost spanull_bias
vocmac vocm vocmbias dc 0 ac 0
xs pm sp sn dcin 0 spanull_sensor cp={cp}
xfe vdd 0 en reset park car pm sp sn vmid vocm ibfe outp outn spanull_frontend
xmult vdd 0 en outp outn corp corn refp refn ibm up un lpp lpn spanull_multiplier
xcomp vdd 0 en fast zero up un refp refn ibc corp corn spanull_compensator
ecp en_p 0 vol='v(sp)-v(xfe.icm_out)+v(tcm)'
ecn en_n 0 vol='v(sn)-v(xfe.icm_out)+v(tcm)'
xkpa en_p sp sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xkpb en_p sp sky130_fd_pr__cap_mim_m3_2 w=27.2 l=27.2
xkna en_n sn sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xknb en_n sn sky130_fd_pr__cap_mim_m3_2 w=27.2 l=27.2
eocm tocm 0 vol='v(vocm)-v(vocmbias)'
.ends

vtcm tcm 0 dc 0 ac 0
x0 vdd en reset park fast zero refclk car dcin o0p o0n t0ocm tcm cmcase cp=0
x3 vdd en reset park fast zero refclk car dcin o3p o3n t3ocm tcm cmcase cp=3p

.control
set num_threads=1

* output loop
alter @v.x0.vocmac[acmag]=1
alter @v.x3.vocmac[acmag]=1
ac dec 40 10k 1g
let h0 = 0.5*(v(o0p)+v(o0n))/v(t0ocm)
let h3 = 0.5*(v(o3p)+v(o3n))/v(t3ocm)
let t0 = h0/(1-h0)
let t3 = h3/(1-h3)
let ph0 = 180+cph(t0)*180/pi
let ph3 = 180+cph(t3)*180/pi
meas ac fo0 when vdb(t0)=0 fall=1
meas ac fo3 when vdb(t3)=0 fall=1
meas ac pmo0 find ph0 at=fo0
meas ac pmo3 find ph3 at=fo3
if pmo0 < pmo3
  let phase_margin_deg = pmo0
else
  let phase_margin_deg = pmo3
end
print phase_margin_deg
let cmfb_crossover_mhz = fo0/1e6
print cmfb_crossover_mhz
let cmfb_crossover_mhz = fo3/1e6
print cmfb_crossover_mhz

* input loop
alter @v.x0.vocmac[acmag]=0
alter @v.x3.vocmac[acmag]=0
alter vtcm acmag=1
ac dec 40 10k 1g
let t0 = -v(x0.xfe.icm_out)/v(tcm)
let t3 = -v(x3.xfe.icm_out)/v(tcm)
let ph0 = 180+cph(t0)*180/pi
let ph3 = 180+cph(t3)*180/pi
meas ac fi0 when vdb(t0)=0 fall=1
meas ac fi3 when vdb(t3)=0 fall=1
meas ac pmi0 find ph0 at=fi0
meas ac pmi3 find ph3 at=fi3
meas ac gi0 find vm(t0) at=100k
meas ac gi3 find vm(t3) at=100k
if pmi0 < pmi3
  let phase_margin_deg = pmi0
else
  let phase_margin_deg = pmi3
end
print phase_margin_deg
let icm_crossover_mhz = fi0/1e6
print icm_crossover_mhz
let icm_crossover_mhz = fi3/1e6
print icm_crossover_mhz
let icm_loop_gain_100k = gi0
print icm_loop_gain_100k
let icm_loop_gain_100k = gi3
print icm_loop_gain_100k
.endc
.end
