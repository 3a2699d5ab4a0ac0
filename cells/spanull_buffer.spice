.subckt spanull_buffer vdd vss bias_en inp inn ib_buf out

xinven bias_en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1 $ local complement for the switches

* bias mirrors
xmpb ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ receives ib_buf, unit pmos
xmpn nb ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua to the nmos reference
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nmos
xmpcn vcn ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua to the cascode bias
xmncn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode, leaves the bottom mirror 0.3 v
xmnpf pf nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua to the fold reference
xmpf pf pf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fold reference, same length as the fold sources
xmncp vcp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua to the cascode bias
xmpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode, leaves the fold sources 0.3 v and the cascodes saturated at ff_hot

* input pair and tail
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 ua tail, pair gm twice the fold gm
xmin1 fold1 ninv tail vss sky130_fd_pr__nfet_01v8 w=240 l=6 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ weak inversion, 1440 um2 for 0.12 mv one sigma
xmin2 fold2 nnon tail vss sky130_fd_pr__nfet_01v8 w=240 l=6 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ matches min1

* folded cascode
xmfold1 fold1 pf vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=20 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 6.7 ua fold source, 1440 um2 for matching at 0.2 v vdsat
xmfold2 fold2 pf vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=20 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ matches mfold1
xmcasp1 mirrorp vcp fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt cascode, 0.12 v vdsat at ff_hot
xmcasp2 gatep vcp fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches mcasp1
xmcasn1 mirror vcn sink1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the bottom mirror
xmcasn2 gaten vcn sink2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mcasn1
xmsink1 sink1 mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bottom mirror, long and low gm for offset
xmsink2 sink2 mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches msink1

* class-ab control
* The mirror branch passes through a copy of the floating pmos, so both pmos cascodes drain
* near gatep. Without it only the output-side cascode went into triode at ff_hot, a systematic
* input offset of 0.4 mv.
xmabp gaten abp gatep vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ floating pmos, sets the output pmos current
xmabn gatep abn gaten vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating nmos, sets the output nmos current
xmabp1 mirror abp mirrorp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of mabp in the mirror branch
xmrefp1 abp1 abp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ replica of the output pmos
xmrefp2 abp abp abp1 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ replica of mabp at its own current density
xmrefps abp nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 ua through the pmos replicas
xmrefn1 abn1 abn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.5 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ replica of the output nmos
xmrefn2 abn abn abn1 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ replica of mabn at its own current density
xmrefns abn ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 ua through the nmos replicas

* output stage
xmoutp out gatep outsrc vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ sources 61 ua at 0.2 v from the rail
xmhead outsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ regular vt header, cuts the lvt leakage in power-down
xmoutn out gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ sinks 61 ua at 0.2 v from the rail
xcmp gatep out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ miller, pmos side
xcmn gaten out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ miller, nmos side

* power-down clamps
xmoffb ib_buf bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the pmos mirrors
* The output pmos gate is left free in power-down, since a clamp there would leak through
* the floating lvt pmos into the nmos gate clamp. The header keeps the output pmos off instead.
xmoffab abp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ floating pmos off
xmoffn gaten enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output nmos off

* difference network, gain 2.1
* The non-inverting r2 is two equal strings to the rails, each made of two copies of the
* inverting r2 string, so both legs match segment for segment and the output rests at half
* the supply with no separate divider. The switches open the strings in power-down.
xmswtop reftop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 1 kohm, 1e-4 of its string
xmswbot refbot bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kohm, 1e-4 of its string
xr1na inn r1n vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r1, 1 mohm units twice the area of w=0.35 for matching
xr1nb r1n ninv vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r1
xr2na out r2n1 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2
xr2nb r2n1 r2n2 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2
xr2nc r2n2 r2n3 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2
xr2nd r2n3 r2n4 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2
xr2ne r2n4 ninv vss sky130_fd_pr__res_high_po w=0.5 l=299 $ r2, last 0.2 mohm
xr1pa inp r1p vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r1
xr1pb r1p nnon vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r1
xrta1 reftop rta1 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ upper string, first copy of r2
xrta2 rta1 rta2 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrta3 rta2 rta3 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrta4 rta3 rta4 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrta5 rta4 rtb0 vss sky130_fd_pr__res_high_po w=0.5 l=299 $ r2 copy, last 0.2 mohm
xrtb1 rtb0 rtb1 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ upper string, second copy of r2
xrtb2 rtb1 rtb2 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrtb3 rtb2 rtb3 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrtb4 rtb3 rtb4 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrtb5 rtb4 nnon vss sky130_fd_pr__res_high_po w=0.5 l=299 $ r2 copy, last 0.2 mohm
xrba1 refbot rba1 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ lower string, first copy of r2
xrba2 rba1 rba2 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrba3 rba2 rba3 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrba4 rba3 rba4 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrba5 rba4 rbb0 vss sky130_fd_pr__res_high_po w=0.5 l=299 $ r2 copy, last 0.2 mohm
xrbb1 rbb0 rbb1 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ lower string, second copy of r2
xrbb2 rbb1 rbb2 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrbb3 rbb2 rbb3 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrbb4 rbb3 rbb4 vss sky130_fd_pr__res_high_po w=0.5 l=1496 $ r2 copy
xrbb5 rbb4 nnon vss sky130_fd_pr__res_high_po w=0.5 l=299 $ r2 copy, last 0.2 mohm
xc1n inn ninv sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ with c2n, flat feedback factor
xc2n ninv out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ cancels the input and resistor poles
xc1p inp nnon sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ matches c1n
xc2p nnon vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matches c2n

* wire estimates
cwout out vss 60f $ wire estimate, output route to the pad side
cwninv ninv vss 15f $ wire estimate, network to the pair
cwnnon nnon vss 15f $ wire estimate, network to the pair

.ends spanull_buffer
