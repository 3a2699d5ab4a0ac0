.subckt spanull_compensator vdd vss bias_en fast zero up un refp refn ib_comp corp corn

* power-down and mode
xmenp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmenn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmfsp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmfsn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmoffp ib_comp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clamp, long for low leakage
xmoffn bn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clamp, long for low leakage
xmofft tn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clamp, long for low leakage

* bias mirrors
xmpin ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin diode, 1 uA, long for matching
xmpb bn ib_comp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pin diode
xmnb bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos diode, 1 uA, unit finger of the fast tail

* fast tail
xmnf fm bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 fingers, 2 uA
xmsw1 fs fast fm vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, stacked, 20 mV drop when on
xmsw2 tailf fast fs vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second device of the stack

* track tail
* The 20 um pfet bin fails the model's parameter check at ss and 0 C, so the stack is built of 15 um devices.
xmpt1 tp1 ib_comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series give about 12 nA
xmpt2 tp2 ib_comp tp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second of the series
xmpt3 tp3 ib_comp tp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ third of the series
xmpt4 tn ib_comp tp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fourth of the series
xmntd tn tn vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ wide diode, 12 nA; the tail and the bleeds take fixed fractions of it
xmnt tailt tn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 nA, settles the quad source that the reference turns on within 1.5 us

* fast core
* Degeneration makes the quad linear to +-0.25 V at up - un. The lvt mirrors keep xf and yf above the
* quad sources at ss, but at ff_hot they leak more than the whole track current, so their outputs are
* cut by stacked switches in track.
xmlf1 caf refp tailf vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so its source sits low enough for the tail at ss
xmlf2 cbf refn tailf vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to mlf1
xmqfa1 yf up sa1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, weak inversion at 1 uA under up
xmqfa2 xf un sa2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched quad device
xmqfb1 xf up sb1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched quad device
xmqfb2 yf un sb2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched quad device
xra1 sa1 caf vss sky130_fd_pr__res_high_po w=0.69 l=196 $ 93 kOhm, sets fast tau near 20 us
xra2 sa2 caf vss sky130_fd_pr__res_high_po w=0.69 l=196 $ matched to xra1
xrb1 sb1 cbf vss sky130_fd_pr__res_high_po w=0.69 l=196 $ matched to xra1
xrb2 sb2 cbf vss sky130_fd_pr__res_high_po w=0.69 l=196 $ matched to xra1
xmpxf xf xf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode, long for output resistance
xmpof pof xf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, sets the fast-mode loop gain with mnof
xmpyf yf yf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to mpxf
xmpyf2 ndf yf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to mpxf
xmndf ndf ndf vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long nmos diode
xmnof nof ndf vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, sets the fast-mode loop gain with mpof
xmsp1 psw fastb pof vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for low leakage
xmsp2 corp fastb psw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked with msp1
xmsn1 nsw fast nof vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for low leakage
xmsn2 corp fast nsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked with msn1
* In track the middle of each switch stack is held at corn, so the switch next to corp sees only
* corp - corn and the fast branch leaks into corn instead.
xmhp psw fastb corn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for low leakage in fast mode
xmhn nsw fastb corn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to mhp

* track core
* Each quad source carries a bleed of a quarter of the tail, so the pair that the reference turns
* off keeps conducting and its source moves by only about 50 mV. A source left to float moves by
* hundreds of mV, and bringing it back costs the tail part of the next half period's charge.
xmlt1 cat refp tailt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its source sits low enough at ss
xmlt2 cbt refn tailt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to mlt1
xmbla cat tn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bleed, a quarter of the tail
xmblb cbt tn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to mbla
xmqta1 yt up cat vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ regular vt keeps its sources below xt and yt
xmqta2 xt un cat vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched quad device
xmqtb1 xt up cbt vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched quad device
xmqtb2 yt un cbt vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched quad device

* track output
* The outputs copy 1/256 of the quad's currents (32 unit fingers against eight units in series), so
* the loop keeps its corner below 2 Hz while the quad runs on nA.
xmpxt xt xt vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 unit fingers
xmpx1 px1 xt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight in series give 32 um2 for the match of the x and y outputs
xmpx2 px2 xt px1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmpx3 px3 xt px2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmpx4 px4 xt px3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmpx5 px5 xt px4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmpx6 px6 xt px5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmpx7 px7 xt px6 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmpx8 corp xt px7 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmpyt yt yt vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matched to mpxt
xmpy1 py1 yt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx1
xmpy2 py2 yt py1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx2
xmpy3 py3 yt py2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx3
xmpy4 py4 yt py3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx4
xmpy5 py5 yt py4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx5
xmpy6 py6 yt py5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx6
xmpy7 py7 yt py6 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx7
xmpy8 ndt yt py7 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mpx8
* The sink is a cascode of the same units, so its lower three see the diode's drain voltage over the
* whole correction window. Without the cascode its current ran 3 % above the diode's at ff_hot.
xmnd1 nd1 ndl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit, three in series give 24 um2 for the sink's match
xmnd2 nd2 ndl nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series
xmnd3 ndl ndl nd2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the series, diode
xmnd4 ndt ndt ndl vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, diode on top of the three, which biases the cascode
xmno1 no1 ndl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mnd1
xmno2 no2 ndl no1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mnd2
xmno3 no3 ndl no2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mnd3
xmno4 corp ndt no3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, matched to mnd4

* integrator
* Referred to vdd, as corn is, so a supply step moves corp and corn together. The bottom plates sit
* on vdd, so what the substrate couples into them lands on the supply, not on corp.
xci corp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 101 pF in 1.8 pF plates, eight columns of seven
xmz corp zero corn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 kOhm on, settles in under 2 us

* correction gate reference
* corn sits one correction-tail drop and one correction gate drop below vdd, which centres the
* correction pair's +-0.3 V window at every corner.
xrrep vdd cr vss sky130_fd_pr__res_high_po w=0.69 l=1210 $ 575 kOhm, 0.58 V at 1 uA
xmprep corn corn cr vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of the correction device at a quarter of its current
xmnrep corn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of mnb, 1 uA
* corn is a 0.6 Mohm node, so its generator's current noise near the carrier reaches the correction
* pair as noise at the signal input. Decoupled at the carrier, corn and the bias behind it fall from
* about half of the channel's sideband noise power to a fifth.
xccn1 corn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7 $ 12.6 pF, 126 kOhm at the carrier, bottom plates on vdd

.ends spanull_compensator
