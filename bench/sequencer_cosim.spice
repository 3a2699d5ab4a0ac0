* sequencer for the testbenches: the compiled logic runs in Icarus through d_cosim,
* and kit buffers drive the analog control nets so they see real edges

.subckt spanull_sequencer_cosim vdd vss refclk en ref_lost acq0 acq1 acq2 acq3 bias_en zero reset fast park ready

* pins into the logic
* one threshold, because an unknown band turns every rising edge into two posedges (0 to x, x to 1)
aref [refclk en ref_lost acq0 acq1 acq2 acq3] [drefclk den dlost dacq0 dacq1 dacq2 dacq3] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10

* logic, its ports in declaration order with the acq bus most significant bit first
aseq [drefclk den dlost dacq3 dacq2 dacq1 dacq0] [dbias_en dzero dreset dfast dpark dready] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spanull_sequencer.vvp"]

* back to the analog side
aout [dbias_en dzero dreset dfast dpark dready] [abias_en azero areset afast apark aready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=1e-9 t_fall=1e-9

* output drivers
xbias abias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xzero azero vss vss vdd vdd zero sky130_fd_sc_hd__buf_2
xreset areset vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xfast afast vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xpark apark vss vss vdd vdd park sky130_fd_sc_hd__buf_2
xready aready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends spanull_sequencer_cosim
