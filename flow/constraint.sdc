# trim_search: CLK4M from the bench, CLK12 from the ring
current_design trim_search

# clocks
create_clock -name clk4m -period 250 [get_ports clk4m]

# CLK12 at code 31 of the fastest ring (about 20 MHz at ff), with margin
create_clock -name clk12 -period 40 [get_ports clk12]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The outputs go to the DAC switches and the counter's reset, which use them
# as levels, so they are timed only against CLK4M.
set_output_delay 0 -clock clk4m [all_outputs]

# RST_N is asynchronous. At the first clock edge after its release every
# register either keeps its reset value or takes its first step, so a late
# release is harmless; the path still gets a bound.
set_input_delay 0 -clock clk4m [get_ports rst_n]
set_max_delay -ignore_clock_latency 20 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CLK4M to CLK12: the window enable into both synchronisers and the clear of
# the edge counters. The bound keeps the two synchronisers within half a
# fastest ring period of each other.
set_max_delay -ignore_clock_latency 20 -from [get_clocks clk4m] -to [get_clocks clk12]
set_false_path -hold -from [get_clocks clk4m] -to [get_clocks clk12]

# CLK12 to CLK4M: the edge counts, which settle at most three ring cycles after
# the window closes and are read two CLK4M cycles after it.
set_max_delay -ignore_clock_latency 50 -from [get_clocks clk12] -to [get_clocks clk4m]
set_false_path -hold -from [get_clocks clk12] -to [get_clocks clk4m]
