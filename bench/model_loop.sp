model parameters: the compensator driven to its limit in fast mode by 150 mV at the signal pair, each polarity, with zero held high, and in power-down, reference held high

vdd vdd 0 {vdd}
vmidbench midbench 0 {vdd/2}
vrefclk refsrc 0 {vdd}
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
vbias_en bias_en 0 {vdd}
* fast mode starts as the correction is released, because in fast mode the integrator would
* drag corn with it through the zero switch
vfast fast 0 pwl(0 0 20u 0 20.01u {vdd})
vzero zero 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)

* One chain for each polarity, with the loop closed through the correction pair. The correction
* cannot cancel 150 mV, so the multiplier stays overdriven and the integrator runs at its full slew
* in the direction that the loop gives it until it stops at its limit.
.subckt model_loop_chain vdd refclk bias_en fast zero midbench corp corn params: imbalance=0
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xdfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp sigp vocm dc {imbalance/2}
vsn vocm sign dc {imbalance/2}
xmult vdd 0 bias_en sigp sign corp corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
rl out midbench 10k
cl out 0 20p
.ends model_loop_chain

xpos vdd refclk bias_en fast zero midbench corpp cornp model_loop_chain imbalance=150m
xneg vdd refclk bias_en fast zero midbench corpn cornn model_loop_chain imbalance=-150m

* A third chain runs fast mode for 10 us with zero still high, as the sequencer does at the start
* of acquisition. corp then carries corn with it, and once zero falls corn returns on its own.
vfastdrag fastdrag 0 pwl(0 0 5u 0 5.01u {vdd})
vzerodrag zerodrag 0 pwl(0 {vdd} 15u {vdd} 15.01u 0)
xdrag vdd refclk bias_en fastdrag zerodrag midbench corpd cornd model_loop_chain imbalance=150m

* A fourth chain stays in power-down, where zero rises at 1 us as the sequencer's reset sets it,
* and corp and corn drift up together from where the operating point left them.
vbiasoff biasoff 0 0
vzerooff zerooff 0 pwl(0 0 1u 0 1.01u {vdd})
xoff vdd refclk biasoff fast zerooff midbench corpo corno model_loop_chain imbalance=0

* the slew is read between 0.1 and 0.3 V of corp - corn, and the limit over the last 10 us, which
* must move by under 1 mV in the 20 us before
.save v(corpp) v(cornp) v(corpn) v(cornn) v(corpd) v(cornd) v(corpo)
.tran 0.1u 250u 0 0.2u
.control
set num_threads=1
run
let dp = v(corpp) - v(cornp)
let dn = v(corpn) - v(cornn)
let ap = abs(dp)
let an = abs(dn)
let missing = 1e30
let p1 = missing
let p3 = missing
let n1 = missing
let n3 = missing
meas tran p1 when ap=0.1 rise=1
meas tran p3 when ap=0.3 rise=1
meas tran n1 when an=0.1 rise=1
meas tran n3 when an=0.3 rise=1
meas tran pfinal avg dp from=240u to=250u
meas tran nfinal avg dn from=240u to=250u
meas tran pearlier avg dp from=220u to=230u
meas tran nearlier avg dn from=220u to=230u
if p3 < missing & n3 < missing & abs(pfinal - pearlier) < 1e-3 & abs(nfinal - nearlier) < 1e-3
  let slewp = 0.2/(p3 - p1)
  let slewn = 0.2/(n3 - n1)
  echo "loop_slew_positive = $&slewp"
  echo "loop_slew_negative = $&slewn"
  echo "loop_final_positive_v = $&pfinal"
  echo "loop_final_negative_v = $&nfinal"
else
  echo "no figure: the correction did not pass 0.3 V, or had not stopped by 250 us"
end

* corp's slew with zero high (6 to 9 us, before corn's return path draws much) and after it falls
* (16 to 26 us), and corn's distance from its own rest at 16 and 26 us
meas tran dragzero0 find v(corpd) at=6u
meas tran dragzero1 find v(corpd) at=9u
meas tran dragfree0 find v(corpd) at=16u
meas tran dragfree1 find v(corpd) at=26u
meas tran cornrest avg v(cornd) from=240u to=250u
meas tran cornearly find v(cornd) at=16u
meas tran cornlate find v(cornd) at=26u
let zeroslew = abs(dragzero1 - dragzero0)/3u
let freeslew = abs(dragfree1 - dragfree0)/10u
let cornearlyv = cornearly - cornrest
let cornlatev = cornlate - cornrest
echo "drag_zero_slew = $&zeroslew"
echo "drag_free_slew = $&freeslew"
echo "drag_corn_early_v = $&cornearlyv"
echo "drag_corn_late_v = $&cornlatev"

* corp in power-down at 5, 31 and 57 us, from corn's rest with the bias on. The drift is not
* first-order, so the fit spans the first 60 us, with its middle sample about where a channel's
* bias comes on after zero has risen.
meas tran offearly find v(corpo) at=5u
meas tran offmiddle find v(corpo) at=31u
meas tran offlate find v(corpo) at=57u
let offearlyv = offearly - cornrest
let offmiddlev = offmiddle - cornrest
let offlatev = offlate - cornrest
echo "off_early_v = $&offearlyv"
echo "off_middle_v = $&offmiddlev"
echo "off_late_v = $&offlatev"
.endc
.end
