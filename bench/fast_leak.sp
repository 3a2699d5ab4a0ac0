fast leak: off-state leakage of the compensator's fast branch against the track output current, schematic only
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.option gmin=1e-15
.param vdd=1.8
.param refhigh=1 fastmode=1

vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 50
vzero zerosrc 0 0
rzero zerosrc zero 50
vfast fastsrc 0 {fastmode*vdd}
rfast fastsrc fast 50

* reference held high or low through the kit buffers
vref refsrc 0 {refhigh*vdd}
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4

xbias vdd 0 en refclk vmid vocm refp refn ibfe ibm ibc ibbuf ref_lost spanull_bias
xmult vdd 0 en vocm vocm cm corn refp refn ibm up un outp outn spanull_multiplier
xcomp vdd 0 en fast zero up un refp refn ibc cc corn spanull_compensator

* the loop is opened at the correction gate, which draws no current
vinj cm cc dc 0 ac 1

* receivers of the unused bias sinks
xfeload ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufload ibbuf ibbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer input network
rbufp outp bufin 2meg
rbufn outn bufin 2meg
vbufin bufin 0 1.2

.control
set num_threads=1
alterparam fastmode=0
foreach level 1 0
  alterparam refhigh=$level
  reset
  op
  let leak = abs(@m.xcomp.xmsp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcomp.xmsn2.msky130_fd_pr__nfet_01v8[id])
  let ratio = leak/abs(@m.xcomp.xmpx8.msky130_fd_pr__pfet_01v8[id])
  echo "fast_leak_ratio = $&ratio"
end
.endc
.end
