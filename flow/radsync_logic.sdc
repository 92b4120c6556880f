# The carrier is 1 MHz at most; 20 ns leaves fiftyfold margin and still gives the repair real paths.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Inputs
# cmp settles after the strobe's rising edge and is read on the falling edge.
# rst_n, lf and cal are taken to change after the rising edge too, which the
# datasheet has to state.
set inputs [get_ports {rst_n lf cal cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
