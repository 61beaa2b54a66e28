# tafslope_ctrl constraints

current_design tafslope_ctrl

set period 1000.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs to the drivers
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Asynchronous inputs
# The reset and the three synchronised inputs have no clock of their own. Each
# keeps a 10 ns bound to the registers it reaches and no hold check. The zero
# input delay only makes their paths start from clk, so the bound is timed.
set asynchronous_inputs [get_ports {rst_n start pd trip}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Derate 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
