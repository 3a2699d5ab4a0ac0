bias start-up from bias_en and from a supply ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice

.param vdd=1.8
.param tenable=5u
.param tramp=10u

* enable case, supply already up
vdda vdda 0 {vdd}
venable enable_src 0 pwl(0 0 {tenable} 0 {tenable+5n} {vdd})
renable enable_src enable_in 50
xenbuf enable_in 0 0 vdda vdda bias_en_a sky130_fd_sc_hd__buf_2
vrefa refclk_src_a 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
rrefa refclk_src_a refclk_a 50
xbiasa vdda 0 bias_en_a refclk_a vmid_a vocm_a refp_a refn_a fe_a mult_a comp_a buf_a ref_losta spanull_bias

* supply ramp case, enable tied high
vddb vddb 0 pwl(0 0 {tramp} {vdd})
xenbufb vddb 0 0 vddb vddb bias_en_b sky130_fd_sc_hd__buf_2
rrefb 0 refclk_b 50
xbiasb vddb 0 bias_en_b refclk_b vmid_b vocm_b refp_b refn_b fe_b mult_b comp_b buf_b ref_lostb spanull_bias

* receiving diodes
vfea vdda top_fea 0
xdfea fe_a fe_a top_fea vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmulta vdda top_multa 0
xdmulta mult_a mult_a top_multa vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcompa vdda top_compa 0
xdcompa comp_a comp_a top_compa vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbufa vdda top_bufa 0
xdbufa buf_a buf_a top_bufa vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfeb vddb top_feb 0
xdfeb fe_b fe_b top_feb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmultb vddb top_multb 0
xdmultb mult_b mult_b top_multb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcompb vddb top_compb 0
xdcompb comp_b comp_b top_compb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbufb vddb top_bufb 0
xdbufb buf_b buf_b top_bufb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference loads, six quad gates each
cpa refp_a 0 60f
cna refn_a 0 60f
cpb refp_b 0 60f
cnb refn_b 0 60f

.control
set num_threads=1
save vfea#branch vmulta#branch vcompa#branch vbufa#branch vfeb#branch vmultb#branch vcompb#branch vbufb#branch
option method=gear
tran 10n 60u 0 10n

* final currents
let n = length(time) - 1
let f1a = vfea#branch[n]
let f2a = vmulta#branch[n]
let f3a = vcompa#branch[n]
let f4a = vbufa#branch[n]
let f1b = vfeb#branch[n]
let f2b = vmultb#branch[n]
let f3b = vcompb#branch[n]
let f4b = vbufb#branch[n]
let started = (f1a gt 0.5u) * (f2a gt 0.5u) * (f3a gt 0.5u) * (f4a gt 0.5u) * (f1b gt 0.5u) * (f2b gt 0.5u) * (f3b gt 0.5u) * (f4b gt 0.5u)

* last time a sink is outside 5% of final, from enable and from the start of the supply ramp,
* because a supply-independent bias settles before the ramp ends
let outa = (abs(vfea#branch - f1a) gt 0.05 * f1a) + (abs(vmulta#branch - f2a) gt 0.05 * f2a) + (abs(vcompa#branch - f3a) gt 0.05 * f3a) + (abs(vbufa#branch - f4a) gt 0.05 * f4a)
let outb = (abs(vfeb#branch - f1b) gt 0.05 * f1b) + (abs(vmultb#branch - f2b) gt 0.05 * f2b) + (abs(vcompb#branch - f3b) gt 0.05 * f3b) + (abs(vbufb#branch - f4b) gt 0.05 * f4b)
let settle_a = (vecmax(time * (outa gt 0)) - 5u) / 1u
let settle_b = vecmax(time * (outb gt 0)) / 1u

if started
  echo bias_settle_us = $&settle_a
  echo bias_settle_us = $&settle_b
else
  echo bias did not start
end
.endc


.end
