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
xmsp jp sigp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ w/l 80 keeps 6 uA in weak inversion, lvt leaves the tail 0.27 V at ss
xmsn jn sign tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ matched to msp

* correction pair
* The pair's common-mode current is returned by the sinks at the join nodes, so the loads carry the
* signal tail alone. Degeneration sets kc near 0.1 and keeps it within about 10 % over +-0.3 V of corp - corn.
xmctp cp ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 fingers, 4 uA tail
xmctn cn ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 fingers, 4 uA tail
xmcp jp corp cp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, wide, near weak inversion at 4 uA
xmcn jn corn cn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to mcp
xrdeg cp cn vss sky130_fd_pr__res_high_po w=0.69 l=180 $ 86 kOhm, four times the pair's 2/gm
xmskp jp bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 fingers, returns one correction tail
xmskn jn bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 fingers, returns one correction tail

* reference quad
xmq1 un refp jp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, so 0.2 V switches it fully
xmq2 up refn jp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched quad device
xmq3 up refp jn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched quad device
xmq4 un refn jn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched quad device

* loads
* The switch opens the path from vdd through the loads and the low-pass arms into the buffer's input
* network, which draws near 2 uA at ff_hot if the buffer's input nodes fall to vss in power-down.
xmlsw vl enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 mV drop at 12 uA, l=0.35 for low leakage
xrlp vl up vss sky130_fd_pr__res_high_po w=0.69 l=210 $ 100 kOhm, 0.58 V at 6 uA
xrln vl un vss sky130_fd_pr__res_high_po w=0.69 l=210 $ matched to xrlp

* output low-pass
* up and un stay unfiltered for the compensator. The 200 kOhm series arms with the buffer's 2 MOhm
* inputs cost 9 % of gain, which the 0.58 V load drop makes up.
xrfp up outp vss sky130_fd_pr__res_high_po w=0.69 l=420 $ 200 kOhm, corner 2.4 kHz with 131 pF across
xrfn un outn vss sky130_fd_pr__res_high_po w=0.69 l=420 $ matched to xrfp
* 72 plates of 1.8 pF across the outputs
xcf1 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf7 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf8 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf9 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf10 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf11 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf12 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf13 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf14 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf15 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf16 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf17 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf18 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf19 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf20 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf21 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf22 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf23 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf24 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf25 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf26 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf27 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf28 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf29 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf30 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf31 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf32 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf33 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf34 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf35 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf36 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf37 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf38 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf39 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf40 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf41 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf42 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf43 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf44 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf45 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf46 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf47 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf48 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf49 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf50 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf51 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf52 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf53 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf54 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf55 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf56 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf57 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf58 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf59 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf60 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf61 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf62 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf63 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf64 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf65 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf66 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf67 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf68 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf69 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf70 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf71 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf72 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates
cwup up vss 20f
cwun un vss 20f
cwjp jp vss 10f
cwjn jn vss 10f
cwop outp vss 30f
cwon outn vss 30f

.ends spanull_multiplier
