# ==============================================================================
# constraint.sdc: calibration logic, 50 MHz clock
# ==============================================================================

set period 20.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# each output drives one switch buffer and its wire
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# Asynchronous inputs: cal and cmp enter through their synchronisers, rstn
# is asserted at once and released through its own. The clock only names
# them; a tenth of a period bounds the wire, so that both CMP samplers see
# one edge, and no hold check applies.
set async_inputs [get_ports {rstn cal cmp}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs: registered, and sampled by no clock outside; the buffers to the
# analog switches get half a period.
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
