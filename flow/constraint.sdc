current_design pipit_ctrl

# TESTER CLOCK
# The flow reads synthesis's target period from this variable by its name.
set clk_period 20.0
create_clock -name tclk -period $clk_period [get_ports tclk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The tester moves test_mode and rst_n within 4 ns of its own clock edge.
set_input_delay 4.0 -clock tclk [get_ports {test_mode rst_n}]

# DAC CODES
# The outputs drive the DAC switches, which have no clock. In test mode they follow a tclk edge, and
# in normal mode they follow code[*] with tclk static, so code[*] gets no input delay. The array
# sets code and waits for the DAC before it uses the LO, so every path to an output (from tclk,
# test_mode or code[*]) is held to half the tester period and the DAC keeps the other half.
set_max_delay [expr {$clk_period / 2}] -to [all_outputs]
