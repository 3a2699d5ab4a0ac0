.subckt spanull_bias vdd vss bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost

* enable logic
xinven bias_en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1 $ local complement for the switches
xinvclk refclk vss vss vdd vdd refclkb sky130_fd_sc_hd__inv_1 $ second reference phase

* constant-gm core, k = 8, weak inversion
* Every nmos of the core and the output sinks sits under a cascode, so their drains stay near 0.2 V
* whatever the supply. Without them the sinks' drain-induced barrier lowering moved the currents by
* 10 % from 1.62 to 1.98 V, and the multiplier's gain with them.
xm1 d1 ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ w/l 20 keeps 1 ua in weak inversion
xmc1 ng vcn d1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, diode taken from its drain
xm2a d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ eight units of m1 set ln(k)
xm2b d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of m2
xm2c d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of m2
xm2d d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of m2
xm2e d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of m2
xm2f d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of m2
xm2g d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of m2
xm2h d2 ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of m2
xmc2 pg vcn d2 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode of the m2 units
xrb rs vss vss sky130_fd_pr__res_high_po w=0.35 l=67.3 $ i*r = n ut ln 8, about 72 mv at 1 ua
xm3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long mirror for low supply sensitivity
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches m3

* cascode gate, one replica cascode over a resistor of the core's type
xm5 vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of m4, 1 ua
xmcr vcn vcn cr vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica of the cascodes, same current and body
xrcr cr vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, about 0.2 v and tracking n ut ln 8 with the core

* power-down clamps
xmoffp pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, holds the mirror off
xmoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, holds the sinks off

* start-up
* The sense node is precharged to vdd in power-down and coupled to vdd for a supply ramp, so the kick
* conducts until msd discharges it against the weak pull-up. The kick pulls the pmos gates to vss, not
* into ng, because the cascodes conduct only once m5 feeds their gate.
xmpre su bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum precharge switch
xcsu vdd su sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, follows a supply ramp
xmsd su ng vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four units of m1, ends the kick against the pull-up
xmsu su vss supu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.4 to 1.1 ua, so an operating point with no core current keeps the kick on
xmsu2 supu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second of the series
xmkick pg su kick vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limits the kick to tens of ua
xmken kick bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the kick path in power-down, long for low leakage

* current outputs
xmfe sfe ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of m1
xcfe ib_fe vcn sfe vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, copy of mc1
xmmult smult ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of m1
xcmult ib_mult vcn smult vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, copy of mc1
xmcomp scomp ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of m1
xccomp ib_comp vcn scomp vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, copy of mc1
xmbuf sbuf ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of m1
xcbuf ib_buf vcn sbuf vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, copy of mc1

* wire estimates
cwng ng vss 40f $ wire estimate, gate line to the four sinks
cwvmid vmid vss 60f $ wire estimate, route to the front end
cwvocm vocm vss 60f $ wire estimate, route to the front end and multiplier
cwrefp refp vss 40f $ wire estimate, route to the quads
cwrefn refn vss 40f $ wire estimate, route to the quads

* mid-supply divider
xmswmid topmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ few kohm against 2 mohm, long for low leakage
xrmid1 topmid vmid vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm, 0.9 ua total
xrmid2 vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ equal to rmid1
xcmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling, tau near 3 us
xcmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling
xcmid3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling
xcmid4 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling

* common-mode divider, 0.48 vdd
xmswcm topcm enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as mswmid
xrcm1 topcm vocm vss sky130_fd_pr__res_high_po w=0.35 l=1040 $ ratio 1040/2000
xrcm2 vocm vss vss sky130_fd_pr__res_high_po w=0.35 l=960 $ ratio 960/2000
xccm1 vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling
xccm2 vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling

* reference drivers
xbufhi bias_en vss vss vdd vdd refhi sky130_fd_sc_hd__buf_2 $ level supply of the attenuator, off in power-down
xnorp refclkb enb vss vss vdd vdd drvp sky130_fd_sc_hd__nor2_1 $ refclk and bias_en
xnorn refclk enb vss vss vdd vdd drvn sky130_fd_sc_hd__nor2_1 $ inverted refclk and bias_en

* reference attenuator
* 200 kohm thevenin a side, swing 0.111 vdd about 0.59 vdd
xrpd drvp refp vss sky130_fd_pr__res_high_po w=0.35 l=1800 $ swing, 1.8 mohm
xrph refhi refp vss sky130_fd_pr__res_high_po w=0.35 l=375 $ level, 374 kohm
xrpl refp vss vss sky130_fd_pr__res_high_po w=0.35 l=565 $ level, 564 kohm
xcp refp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ sets the 0.3 us edge with the gate load
xrnd drvn refn vss sky130_fd_pr__res_high_po w=0.35 l=1800 $ matches rpd
xrnh refhi refn vss sky130_fd_pr__res_high_po w=0.35 l=375 $ matches rph
xrnl refn vss vss sky130_fd_pr__res_high_po w=0.35 l=565 $ matches rpl
xcn refn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matches cp

* reference watchdog
* Each capacitor is recharged to vdd in one phase of the reference and drained in the other, so it
* reaches the gate's threshold only when the reference stops in that phase, after about 20 us.
* The clamps hold both at vdd while the bias is off, which also ends the sequencer's clear once
* bias_en has fallen.
xmwra watch_a refclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges in the low phase, 0.1 us against 5 us
xmwrb watch_b refclkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges in the high phase
xmwda watch_a ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tenth of m1, 0.1 ua drain
xmwdb watch_b ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to mwda
xcwa watch_a vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pf, 0.9 v in 20 us at 0.1 ua
xcwb watch_b vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ matched to cwa
xmwca watch_a bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp while the bias is off
xmwcb watch_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp while the bias is off
xnandw watch_a watch_b vss vss vdd vdd ref_lost sky130_fd_sc_hd__nand2_1 $ either capacitor drained

.ends spanull_bias
