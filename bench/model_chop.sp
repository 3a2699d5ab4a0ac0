model parameters: a static 2 mV imbalance of each sign at the signal pair, chopped by the switching reference

vdd vdd 0 {vdd}
vmidbench midbench 0 {vdd/2}
vref refsrc 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
vbias_en bias_en 0 {vdd}
vfast fast 0 0
vzero zero 0 {vdd}

* the correction is held at zero, so up - un carries the imbalance as a square at the carrier
.subckt model_chop_chain vdd refclk bias_en fast zero midbench up un refp refn params: imbalance=0
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xdfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp sigp vocm dc {imbalance/2}
vsn vocm sign dc {imbalance/2}
xmult vdd 0 bias_en sigp sign corp corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
rl out midbench 10k
cl out 0 20p
.ends model_chop_chain

xpos vdd refclk bias_en fast zero midbench upp unp refp refn model_chop_chain imbalance=2m
xneg vdd refclk bias_en fast zero midbench upn unn refpn refnn model_chop_chain imbalance=-2m

* A third chain closes the fast loop with no imbalance; where it settles is the compensator's own
* null, the demodulated up - un that its fast core leaves.
vfastnull fastnull 0 {vdd}
vzeronull zeronull 0 0
xnull vdd refclk bias_en fastnull zeronull midbench upz unz refpz refnz model_chop_chain imbalance=0

* half the difference of the two chains, demodulated by the reference as the compensator's quads see it
bdem dem 0 v = (v(upp) - v(unp) - v(upn) + v(unn)) / 2 * (v(refp) > v(refn) ? 1 : -1)
bnull null 0 v = (v(upz) - v(unz)) * (v(refpz) > v(refnz) ? 1 : -1)

* The operating point holds the reference high and charges the low-pass to the imbalance. Its
* decay leaves the mean over 150 to 200 us 0.1 % below that over 200 to 300 us at tt.
.save v(dem) v(null)
.tran 0.05u 200u 0 0.05u
.control
set num_threads=1
run
meas tran chop_v avg v(dem) from=150u to=200u
echo "mult_chop_v = $&chop_v"
meas tran null_v avg v(null) from=150u to=200u
echo "comp_null_v = $&null_v"
.endc
.end
