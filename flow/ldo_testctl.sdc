current_design ldo_testctl

set period 50.0

create_clock -name tm_clk -period $period [get_ports tm_clk]

# tm_csn clocks the mode register on its rise. The host raises it at least half a period after
# the last rising tm_clk of a frame and lowers it at least half a period before the first, and
# this waveform places both edges there against tm_clk.
create_clock -name tm_csn -period [expr {2 * $period}] \
    -waveform [list [expr {0.5 * $period}] [expr {1.5 * $period}]] [get_ports tm_csn]

# host drives data on the falling edge
set_input_delay -clock tm_clk -clock_fall -max 5.0 [get_ports tm_din]
set_input_delay -clock tm_clk -clock_fall -min 0.0 [get_ports tm_din]

# The tester releases rst_n with both clocks idle. Placing the release 5 to 10 ns after a rising
# tm_clk keeps recovery and removal timed without asking the tree for zero insertion delay.
set_input_delay -clock tm_clk -max 10.0 [get_ports rst_n]
set_input_delay -clock tm_clk -min 5.0 [get_ports rst_n]

set_input_transition 1.0 [all_inputs]

# the enables drive the level shifters with no clock beyond them, so they carry no output delay
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
