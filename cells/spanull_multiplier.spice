.subckt spanull_multiplier vdd vss bias_en sigp sign corp corn refp refn ib_mult up un outp outn

* power-down
xmenp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmenn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmoffp ib_mult bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clamp, long for low leakage
xmoffn bn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clamp, long for low leakage

* bias mirrors
xmpin ib_mult ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin diode, 1 uA, long for matching
xmpb bn ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pin diode
xmnb bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos diode, 1 uA, unit finger of the sinks
xmtail tail bn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 fingers, 12 uA signal tail

* signal pair
xmsp jp sigp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ w/l 80 keeps 6 uA in weak inversion, lvt leaves the tail 0.27 V at ss
xmsn jn sign tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ matched to msp

* correction pair
* The pair's common-mode current is returned by the sinks at the join nodes, so the loads carry the
* signal tail alone. Degeneration sets kc near 0.1 and keeps it within about 10 % over +-0.3 V of corp - corn.
xmctp cp ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 fingers, 4 uA tail
xmctn cn ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 fingers, 4 uA tail
xmcp jp corp cp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ lvt, wide, near weak inversion at 4 uA
xmcn jn corn cn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ matched to mcp
xrdeg cp cn vss sky130_fd_pr__res_high_po w=0.69 l=180 $ 86 kOhm, four times the pair's 2/gm
xmskp jp bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 fingers, returns one correction tail
xmskn jn bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 fingers, returns one correction tail

* reference quad
xmq1 un refp jp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ weak inversion, so 0.2 V switches it fully
xmq2 up refn jp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ matched quad device
xmq3 up refp jn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ matched quad device
xmq4 un refn jn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ matched quad device

* loads
* The switch opens the path from vdd through the loads and the low-pass arms into the buffer's input
* network, which draws near 2 uA at ff_hot if the buffer's input nodes fall to vss in power-down.
xmlsw vl enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=4.35 as=2.9 pd=31.74 ps=21.16 $ 4 mV drop at 12 uA, l=0.35 for low leakage
xrlp vl up vss sky130_fd_pr__res_high_po w=2.85 l=872 $ 100 kOhm, 0.58 V at 6 uA, 17 times the area of w=0.69 for 0.04 % matching
xrln vl un vss sky130_fd_pr__res_high_po w=2.85 l=872 $ matched to xrlp

* output low-pass
* up and un stay unfiltered for the compensator. The 200 kOhm series arms with the buffer's 2 MOhm
* inputs cost 9 % of gain, which the 0.58 V load drop makes up.
xrfp up outp vss sky130_fd_pr__res_high_po w=0.69 l=420 $ 200 kOhm, corner 2.4 kHz with 131 pF across
xrfn un outn vss sky130_fd_pr__res_high_po w=0.69 l=420 $ matched to xrfp
* Half of the plates face each way, so each output carries the same bottom-plate capacitance.
xcfp outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36 $ 131 pF with xcfn in 1.8 pF plates, corner 2.4 kHz with the arms
xcfn outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36 $ bottom plates on outp

.ends spanull_multiplier
