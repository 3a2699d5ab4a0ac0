* spanull channel: blocks, sequencer and kit buffers

.subckt spanull vdd vss en ref carrier pm sp sn out ready acq0 acq1 acq2 acq3

* reference input
xrefin ref vss vss vdd vdd refbuf sky130_fd_sc_hd__buf_2
xrefout refbuf vss vss vdd vdd refclk sky130_fd_sc_hd__buf_4

* sequencer
xseq vdd vss refclk en ref_lost acq0 acq1 acq2 acq3 bias_en zero reset fast park ready spanull_sequencer_cosim

xanalog vdd vss refclk bias_en zero reset fast park carrier pm sp sn out ref_lost spanull_analog
.ends spanull

* analog blocks
* A testbench with two channels drives both from one sequencer, because ngspice holds one
* co-simulation of the logic per run.
.subckt spanull_analog vdd vss refclk bias_en zero reset fast park carrier pm sp sn out ref_lost
xbias vdd vss bias_en refclk vmid vocm refp refn ib_fe ib_mult ib_comp ib_buf ref_lost spanull_bias
xfe vdd vss bias_en reset park carrier pm sp sn vmid vocm ib_fe feoutp feoutn spanull_frontend
xmult vdd vss bias_en feoutp feoutn corp corn refp refn ib_mult up un lpoutp lpoutn spanull_multiplier
xcomp vdd vss bias_en fast zero up un refp refn ib_comp corp corn spanull_compensator
xbuf vdd vss bias_en lpoutp lpoutn ib_buf out spanull_buffer
.ends spanull_analog
