.subckt spanull_frontend vdd vss bias_en reset park carrier pm sp sn vmid vocm ib_fe outp outn

* local inverters
xmpen bias_off bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmnen bias_off bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmppk park_b park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmnpk park_b park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmprs reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmnrs reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* carrier t-switch, open while parked
xmnt1 carrier_mid park_b carrier vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so vtn plus vtp fits 1.62 v at ss_cold
xmpt1 carrier_mid park carrier vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos width for equal ron
xmnt2 pm park_b carrier_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second series gate of the t-switch
xmpt2 pm park carrier_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos width for equal ron
xmnsh carrier_mid park vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt to vmid isolates the parked carrier
xmpsh carrier_mid park_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shunt, pmos half

* park switch
xmnpm pm park vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pm at vmid, ron well under 10 kohm
xmppm pm park_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ park switch, pmos half

* bias from ib_fe
xmpdis ib_fe bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pmos mirrors off while disabled
xmndis nbias bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the nmos mirrors off while disabled
xmpref ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua reference diode, lvt keeps the pin above 0.35 v
xmpnb nbias ib_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 2 ua into the nmos reference
xmnnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 2 ua nmos reference, one unit carries 1 ua
xmpsb sbias ib_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua into the sink reference
xmnsb sbias sbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ua sink reference, one unit of mnsn
xmndis2 sbias bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sinks off while disabled
xmpnc ncasc ib_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua into the nmos cascode bias
xmnnc ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode leaves the sinks 0.1 v above vdsat
xmnpc pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua through the pmos cascode bias
xmppc pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode leaves the top sources 0.3 v

* input pair and tail
xmntail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=52 $ 52 ua at vov near 0.11 v for tail headroom
xmn1 fold_n sp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.75 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 26 ua near weak inversion, lvt for its far lower flicker noise
xmn2 fold_p sn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.75 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ matched to mn1

* folded cascode
xmptn fold_n ib_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=29 $ 28 ua fixed share of the top source, long for low gm and flicker
xmptp fold_p ib_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=29 $ matched to mptn
xmpcn fold_n cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 8 ua share steered by the output cmfb
xmpcp fold_p cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ matched to mpcn
xmpkn outn pcasc fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 10 ua cascode
xmpkp outp pcasc fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to mpkn
xmnkn outn ncasc sink_n vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 10 ua cascode
xmnkp outp ncasc sink_p vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matched to mnkn
xmnsn sink_n sbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ 10 ua sink, long lvt for low flicker noise
xmnsp sink_p sbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ matched to mnsn

* output common-mode feedback
xmncmt cmfb_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ 8 ua tail
xmncs1 cmfb_dump outp cmfb_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail out of triode at ss_cold
xmncs2 cmfb_dump outn cmfb_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mncs1
xmncr1 cmfb vocm cmfb_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mncs1
xmncr2 cmfb vocm cmfb_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mncs1
xmpcd cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 4 ua diode, mirrors 1:2 into mpcn and mpcp
xmpcx cmfb_dump cmfb_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ matches the sense drains to the reference drains

* input common-mode amplifier, first stage
xmnit icm_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ 8 ua tail
xmnia1 icm_mirror sp icm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the sense side, lvt for tail headroom
xmnia2 icm_mirror sn icm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to mnia1
xmnia3 icm_mirror icm_hold icm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to mnia1
xmnib1 icm_first vocm icm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to mnia1
xmnib2 icm_first vocm icm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to mnia1
xmnib3 icm_first vocm icm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to mnia1
xmpim icm_mirror icm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, lvt for headroom at 1.62 v
xmpif icm_first icm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, lvt for headroom at 1.62 v
xmpifd icm_first bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the second stage off while disabled

* second stage
xmpio icm_out icm_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ 12 ua, three units of mpif
xmnio icm_out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ 12 ua sink
xrz icm_first icm_zero vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 27 kohm, puts a left half-plane zero near the crossover
xcc icm_zero icm_out sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pf miller, twice that of the 1.5 pf pair for the same crossover

* injection capacitors
* 3 pf a side, stacked on both mim levels with the electrode on the shared middle plate, because
* their mismatch injects a false dc at carrier phase that calibration cannot see
* each half is four units of its own, not m=4, so that every unit draws its own mismatch
xccmpa1 sp icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ quarter of the 1.5 pf lower half, four within 0.1 % of one 27.2 um plate
xccmpa2 sp icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ lower unit, as xccmpa1
xccmpa3 sp icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ lower unit, as xccmpa1
xccmpa4 sp icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ lower unit, as xccmpa1
xccmpb1 icm_out sp sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmpa1
xccmpb2 icm_out sp sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmpa2
xccmpb3 icm_out sp sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmpa3
xccmpb4 icm_out sp sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmpa4
xccmna1 sn icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ matched to xccmpa1
xccmna2 sn icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ matched to xccmpa1
xccmna3 sn icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ matched to xccmpa1
xccmna4 sn icm_out sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 $ matched to xccmpa1
xccmnb1 icm_out sn sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmna1
xccmnb2 icm_out sn sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmna2
xccmnb3 icm_out sn sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmna3
xccmnb4 icm_out sn sky130_fd_pr__cap_mim_m3_2 w=13.53 l=13.53 $ upper unit over xccmna4

* dc hold, sets the amplifier output to vocm
xmphd1 hold_a hold_a icm_out icm_out sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt keeps the hold corner low at ff_hot
xmphd2 hold_a hold_a hold_b hold_b sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror image of mphd1
xmphd3 hold_c hold_c hold_b hold_b sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second pair halves the swing on each
xmphd4 hold_c hold_c icm_hold icm_hold sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror image of mphd3
* the hold is closed during acquisition so that it starts settled. a pmos with its well on icm_out
* does it, because a switch junction to a rail would outweigh the pseudo-resistors.
xmphr icm_out reset_b icm_hold icm_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on with vsg near 0.8 v, off while icm_out swings
xchold icm_hold vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pf keeps the hold loop weak at the carrier

* feedback capacitors
xcfn1 outn sp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ quarter of the 1.0 pf that sets the charge gain, four within 0.1 % of one 22.2 um plate
xcfn2 outn sp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit of xcfn, as xcfn1
xcfn3 outn sp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit of xcfn, as xcfn1
xcfn4 outn sp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit of xcfn, as xcfn1
xcfp1 outp sn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ matched to xcfn1
xcfp2 outp sn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ matched to xcfn1
xcfp3 outp sn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ matched to xcfn1
xcfp4 outp sn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ matched to xcfn1

* pseudo-resistors
* the gate comes from a replica on the outputs, because a pseudo-resistor with vgs = 0 moves over
* five decades across the corners and loses to junction leakage at ss_cold.
xmpsrn sp pr_gate outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/190 of the replica, near 1 gohm
xmpsrp sn pr_gate outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to mpsrn
xmprrn pr_gate pr_gate outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica diode, about 8 na from each output
xmprrp pr_gate pr_gate outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica diode, matched to mprrn
xmnprs1 pr_gate nbias pr_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest length the ss models accept
xmnprs2 pr_stack1 nbias pr_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica sink, middle
xmnprs3 pr_stack2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica sink, bottom

* reset switches
xmnrn outn reset sp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, on at ss_cold with vgs near 0.8 v
xmprn outn reset_b sp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ completes the gate where the nmos is weak
xmnrp outp reset sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to mnrn
xmprp outp reset_b sn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to mprn

.ends spanull_frontend
