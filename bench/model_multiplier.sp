model parameters: multiplier conversion to up - un at 5 and 31 mV of carrier at the signal pair

vdd vdd 0 {vdd}
vmidbench midbench 0 {vdd/2}
vref refsrc 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
vbias_en bias_en 0 {vdd}
vfast fast 0 0
vzero zero 0 {vdd}

* one chain for each amplitude; the carrier at the signal pair rises where the reference rises
.subckt model_chain vdd refclk bias_en fast zero midbench up un params: amplitude=0
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xdfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bsp sigp 0 v = v(vocm) + {amplitude/2}*sin(2*pi*100k*time)
bsn sign 0 v = v(vocm) - {amplitude/2}*sin(2*pi*100k*time)
xmult vdd 0 bias_en sigp sign corp corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd 0 bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd 0 bias_en lpoutp lpoutn ib_buf out spanull_buffer
rl out midbench 10k
cl out 0 20p
.ends model_chain

* with no mismatch, a third chain at 0 mV read 0.7 uV at tt, so the means are taken as they are
x5 vdd refclk bias_en fast zero midbench p5 n5 model_chain amplitude=5m
x31 vdd refclk bias_en fast zero midbench p31 n31 model_chain amplitude=31m

* up - un is averaged over the last ten periods, once the low-pass that loads it has settled
* (0.8 ms is 7 tau at ss_cold)
.save v(p5) v(n5) v(p31) v(n31)
.tran 0.1u 0.8m 0 0.2u
.control
set num_threads=1
run
let d5 = v(p5) - v(n5)
let d31 = v(p31) - v(n31)
meas tran small_v avg d5 from=0.7m to=0.8m
meas tran large_v avg d31 from=0.7m to=0.8m
echo "mult_small_v = $&small_v"
echo "mult_large_v = $&large_v"
.endc
.end
