# Search logic constraints

current_design iref_sar

# Clock at 125 kHz
set period 8000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive inputs from hd buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Load outputs with the hd buffers and wire of iref_top
set_load 0.010 [all_outputs]

# Budget half the period outside for CMPO and a quarter for outputs
set data_inputs [get_ports cmpo]
set_input_delay  -clock clk -max [expr {0.50 * $period}] $data_inputs
set_input_delay  -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Time EN only to its synchroniser and RST_N not at all
# Both pins change at any time against CLK. EN enters a two-flop synchroniser, so its wire to the
# first flop is bounded by the period from an input delay of zero and its hold check is cut. At the
# first edge after the RST_N release every flop but the first of each synchroniser holds its reset
# value, so the release needs no recovery or removal check.
set_input_delay -clock clk 0.0 [get_ports {en rst_n}]
set_false_path -hold -from [get_ports en]
set_false_path -from [get_ports rst_n]

# Limit slew and fanout
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
