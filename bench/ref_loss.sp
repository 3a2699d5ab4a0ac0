ref_loss: ready falls once the reference stops, low and then high, and holds while it runs

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include sequencer_cosim.spice

.param vdd=1.8
* acq = 0: ready near 360 us. The reference stops low after its edge at 455 us, returns at
* 520 us, and stops high at 920 us, where its next rising edge would fall.
.param lowstop=455u resume=520u highstop=920u tstop=990u
.csparam lowstop={lowstop}
.csparam resume={resume}
.csparam highstop={highstop}
.csparam tstop={tstop}
.csparam supply={vdd}

vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
ren ensrc en 50

* three sources in series, never high together
vrefa refsrc refb pulse(0 {vdd} 10u 5n 5n 4.995u 10u 45)
vrefb refb refc pulse(0 {vdd} {resume} 5n 5n 4.995u 10u 40)
vrefc refc 0 pwl(0 0 {highstop} 0 {highstop+5n} {vdd})
rref refsrc ref 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4

xseq vdd 0 refclk en ref_lost 0 0 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim
xbias vdd 0 bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias

* receiving diodes of the four blocks
xdfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmult ib_mult ib_mult vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcomp ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(ready)
.tran 0.1u {tstop} 0 0.2u
.include ref_loss_measure.spice
.end
