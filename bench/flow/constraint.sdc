# ----------------------------------------------------------------------------
# bench/flow/constraint.sdc  sequencer timing for the stock flow
# ----------------------------------------------------------------------------

current_design dievra_ctrl

# ----------------------------------------------------------------------------
# Reference clock
# ----------------------------------------------------------------------------

set period 31.25

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 $outputs

# The reset is released by a host on this clock, so rst_n is budgeted like
# the other inputs and its recovery and removal checks stay timed.
set_input_delay  -max [expr {0.3 * $period}] -clock clk $inputs
set_input_delay  -min 1.0                    -clock clk $inputs
set_output_delay -max [expr {0.3 * $period}] -clock clk $outputs
set_output_delay -min 0.0                    -clock clk $outputs

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
