current_design sequencer

# the flow reads clk_period for abc
set clk_period 200.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]

# GCLK needs no generated clock of its own. CLK passes through the gate's AND as a combinational
# arc, so the counter flops on GCLK are timed against CLK, and the gate's enable gets a gating check.

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK EN}]
set_load 0.01 [all_outputs]

# EN is asynchronous to CLK, and the two-flop synchroniser retimes its release
set_false_path -from [get_ports EN]

# BIAS_EN follows EN and GCLK is the clock itself, so neither has an output delay
set_output_delay [expr {0.1 * $clk_period}] -clock CLK [get_ports {CLK_EN PRESET READY}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
