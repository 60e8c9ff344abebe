# control logic timing

set period 31.25
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports CLK]

# Budget a fifth of the period outside the block at each port
# AUTO passes a synchroniser and EN releases the reset through one, so a late edge costs a cycle, never a state.
set_input_delay $io_delay -clock clk [get_ports {EN AUTO CHOP}]
set_output_delay $io_delay -clock clk [get_ports {STATE CHOPSTATE}]
set_load 0.01 [get_ports {STATE CHOPSTATE}]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
