# ==============================================================================
# constraint.sdc    counter clock, ports and derates
# ==============================================================================

current_design counter

# ---- clock -------------------------------------------------------------------
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- ports -------------------------------------------------------------------
# Inputs (tester pins and analog blocks) arrive 1 to 20 ns after the clock
# edge, and outputs must settle 20 ns before the next one.
set inputs [get_ports {rst_n test run osc}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay  -clock clk -max 20 $inputs
set_input_delay  -clock clk -min 1  $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0  [all_outputs]
set_load 0.01 [all_outputs]

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
