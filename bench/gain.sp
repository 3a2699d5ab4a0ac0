gain: output amplitude at 20 fF and 100 Hz with Cp of 0 and 3 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/spanull_bias.spice
.include ../cells/spanull_frontend.spice
.include ../cells/spanull_multiplier.spice
.include ../cells/spanull_compensator.spice
.include ../cells/spanull_buffer.spice
.include ../cells/spanull.spice
.include sequencer_cosim.spice
.include sensor.spice
.include stimulus.spice

.param vdd=1.8
* acq = 0 returns the carrier near 0.2 ms and raises ready near 0.36 ms. The sensor follows a
* cosine whose peak comes 0.75 ms after the carrier returns, when the low-pass (tau 110 us at ss_cold)
* has settled, so the run stops at 1 ms instead of a quarter period after a later start.
.param tpeak=0.95m tstop={tpeak+0.05m}
.csparam tpeak={tpeak}
.csparam supply={vdd}

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
bsig dcin 0 v = 20*cos(2*pi*100*(time - {tpeak}))

* one sequencer drives both channels
rref refsrc ref 50
ren ensrc en 50
xrefin ref 0 0 vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf 0 0 vdd vdd refclk sky130_fd_sc_hd__buf_4
xseq vdd 0 refclk en ref_lost 0 0 0 0 bias_en zero reset fast park ready spanull_sequencer_cosim

* Cp = 0
rcar0 carsrc car0 50
x0 vdd 0 refclk bias_en zero reset fast park car0 pm0 sp0 sn0 out0 ref_lost spanull_analog
xs0 pm0 sp0 sn0 dcin 0 spanull_sensor cp=0
rl0 out0 midbench 10k
cl0 out0 0 20p

* Cp = 3 pF
rcar3 carsrc car3 50
x3 vdd 0 refclk bias_en zero reset fast park car3 pm3 sp3 sn3 out3 ref_lost3 spanull_analog
xs3 pm3 sp3 sn3 dcin 0 spanull_sensor cp=3p
rl3 out3 midbench 10k
cl3 out3 0 20p

.save v(out0) v(out3) v(ready) v(park)
.tran 0.1u {tstop} 0 0.2u
.include gain_measure.spice
.end
