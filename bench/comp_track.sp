comp_track: track-mode compensation loop with the reference running, opened at corp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
* the track core runs on tens of pA, so its currents must resolve to a fraction of a pA
.option gmin=1e-15 abstol=1e-15
.param vdd=1.8 corpdc=1.0

vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 50
vzero zerosrc 0 0
rzero zerosrc zero 50
vfast fastsrc 0 0
rfast fastsrc fast 50

* reference running at 100 kHz through the kit buffers
vref refsrc 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4

xbias vdd 0 en refclk vmid vocm refp refn ibfe ibm ibc ibbuf ref_lost spanull_bias
xmult vdd 0 en vocm vocm corp corn refp refn ibm up un outp outn spanull_multiplier
xcomp vdd 0 en fast zero up un refp refn ibc corp corn spanull_compensator

* the loop is opened at corp, held 10 mV either side of corn's level
vcorp corp 0 dc {corpdc} ac 1

* receivers of the unused bias sinks
xfeload ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufload ibbuf ibbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer input network
rbufp outp bufin 2meg
rbufn outn bufin 2meg
vbufin bufin 0 1.2

.save i(vcorp) v(corn)

.control
set num_threads=1

* corn's level and the capacitance on corp
op
let cornop = v(corn)
set cornlevel = "$&cornop"
ac lin 1 100 100
let ccorp = abs(imag(i(vcorp)))/(2*pi*100)
set corpcap = "$&ccorp"

* current driven into corp 10 mV below and 10 mV above corn, read after the track core has settled
let level = $cornlevel - 0.01
alter vcorp dc = $&level
tran 0.2u 3m 0 0.2u
meas tran ibelow avg i(vcorp) from=2.5m to=3m
set below = "$&ibelow"

let level = $cornlevel + 0.01
alter vcorp dc = $&level
tran 0.2u 3m 0 0.2u
meas tran iabove avg i(vcorp) from=2.5m to=3m
set above = "$&iabove"

* positive transconductance pulls corp back toward its null, so the loop is negative feedback
let gm = ($below - $above)/0.02
let track_gm_pa_v = gm*1e12
let track_running_hz = gm/(2*pi*$corpcap)
let corp_pf = $corpcap*1e12
let current_pa = 1e12*($below + $above)/2
let null_mv = 1e3*($below + $above)/2/gm
echo "corp_pf = $&corp_pf"
echo "into_corp_pa = $&current_pa"
echo "track_null_mv = $&null_mv"
echo "track_gm_pa_v = $&track_gm_pa_v"
echo "track_running_hz = $&track_running_hz"
.endc
.end
