frontend_loop: charge-amplifier loop gain at Cp of 0 and 3 pF, and the electrode common-mode swing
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
vcarrier carsrc 0 dc {vdd/2} ac 0
rcar carsrc car 50
vdc dcin 0 0

* front end in its channel: bias, sensor, and the multiplier with its correction held by zero
.subckt frontcase vdd en reset park fast zero refclk car dcin sp sn outp outn params: cp=0
xbias vdd 0 en refclk vmid vocm refp refn ibfe ibm ibc ibbuf ref_lost spanull_bias
xs pm sp sn dcin 0 spanull_sensor cp={cp}
xfe vdd 0 en reset park car pm sp sn vmid vocm ibfe outp outn spanull_frontend
xmult vdd 0 en outp outn corp corn refp refn ibm up un lpp lpn spanull_multiplier
xcomp vdd 0 en fast zero up un refp refn ibc corp corn spanull_compensator
.ends

* the loop is opened at the input plate of each feedback capacitor. a kit capacitor of the same size,
* driven with sp - outn + tn, cancels the internal capacitor's current into sp and replaces it with one
* from the test source, so both ends keep their real loads.
.subckt loopcase vdd en reset park fast zero refclk car dcin outp outn tp tn params: cp=0
xf vdd en reset park fast zero refclk car dcin sp sn outp outn frontcase cp={cp}
ecn en_n 0 vol='v(sp)-v(outn)+v(tn)'
ecp en_p 0 vol='v(sn)-v(outp)+v(tp)'
xkn en_n sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xkp en_p sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends

vtp tp 0 dc 0 ac 0.5
vtn tn 0 dc 0 ac 0.5 180
x0 vdd en reset park fast zero refclk car dcin o0p o0n tp tn loopcase cp=0
x3 vdd en reset park fast zero refclk car dcin o3p o3n tp tn loopcase cp=3p
xv vdd en reset park fast zero refclk car dcin vsp vsn vop von frontcase cp=0

.control
set num_threads=1
save o0p o0n o3p o3n vsp vsn

ac dec 40 10k 1g
let t0 = -(v(o0p)-v(o0n))
let t3 = -(v(o3p)-v(o3n))
let ph0 = 180+cph(t0)*180/pi
let ph3 = 180+cph(t3)*180/pi
meas ac f0 when vdb(t0)=0 fall=1
meas ac f3 when vdb(t3)=0 fall=1
meas ac pm0 find ph0 at=f0
meas ac pm3 find ph3 at=f3
meas ac g0 find vm(t0) at=100k
meas ac g3 find vm(t3) at=100k
let phase_margin_deg = pm0
print phase_margin_deg
let phase_margin_deg = pm3
print phase_margin_deg
let crossover_mhz = f0/1e6
print crossover_mhz
let crossover_mhz = f3/1e6
print crossover_mhz
let loop_gain_100k = g0
print loop_gain_100k
let loop_gain_100k = g3
print loop_gain_100k

* electrode common mode with the 0.8 V peak carrier on, Cp = 0
alter vtp acmag=0
alter vtn acmag=0
alter vcarrier acmag=0.8
ac lin 1 100k 100k
let vx_mv = 1000*mag(0.5*(v(vsp)+v(vsn)))
print vx_mv
.endc
.end
