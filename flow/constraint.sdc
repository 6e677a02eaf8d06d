# bist_marchcm timing

current_design bist_marchcm

# macro clock, 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate every cell and net by 5 % at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive the inputs with a mid-size buffer and load each output with a latch input and its wire (estimated)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {start rst_n cpu_a[*] cpu_d[*] cpu_we sram_q[*]}]
set_load 0.010 [all_outputs]

# Every budget counts from the edge at the clk port. The macro's CLK is taken from that port ahead of
# this block's tree, so the tree's latency is added to every output's launch.

# The microcontroller launches start, rst_n and its A, D, WE from its own registers and keeps 30 % of the
# cycle for them. The same outputs drive the macro directly when the test is absent, so they hold for the
# macro's 0.05 ns hold.
set cpu_inputs [get_ports {start rst_n cpu_a[*] cpu_d[*] cpu_we}]
set_input_delay -clock clk -max 3.0 $cpu_inputs
set_input_delay -clock clk -min 0.05 $cpu_inputs

# Q: at most the specification's 4 ns read access at the slow corner, 1.08 V; it changes no sooner than
# the macro's wordline rises, 0.14 ns after CLK at the fast corner
set_input_delay -clock clk -max 4.0 [get_ports {sram_q[*]}]
set_input_delay -clock clk -min 0.14 [get_ports {sram_q[*]}]

# A, D, WE at the macro: the datasheet's setup of 2.0 ns and hold of 0.05 ns (0.85 to 1.32 V)
set macro_inputs [get_ports {sram_a[*] sram_d[*] sram_we}]
set_output_delay -clock clk -max 2.0 $macro_inputs
set_output_delay -clock clk -min -0.05 $macro_inputs

# results, read by the microcontroller's registers, which keep 30 % of the cycle for their wiring and setup
set results [get_ports {busy done pass fail_map[*]}]
set_output_delay -clock clk -max 3.0 $results
set_output_delay -clock clk -min 0.0 $results
