current_design spanull_sequencer

source /opt/signoff/sdc.tcl

# reference clock
set period 10000.0
create_clock -name refclk -period $period [get_ports refclk]
set_clock_uncertainty -setup 0.2 [get_clocks refclk]
set_clock_uncertainty -hold 0.05 [get_clocks refclk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# acq is latched on en's rising edge. The clock is defined at those four flops
# alone, so en's release stays timed against refclk in the clears' recovery and
# removal checks. The host sets acq before en rises, and the count reads the
# latched code two reference edges later, so neither crossing is timed.
create_clock -name enable -period $period [get_pins -hierarchical {acq_at_enable*/CLK}]
set_false_path -from [get_clocks refclk] -to [get_clocks enable]
set_false_path -from [get_clocks enable] -to [get_clocks refclk]

# port budgets, a fifth of the period
set outside [at_mean_arrival refclk]
set budget [expr {0.2 * $period}]
set_input_delay {*}$outside -max $budget [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.0 [all_inputs -no_clocks]
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
