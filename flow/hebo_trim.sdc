# ------------------------------------------------------------------------------
# hebo_trim.sdc  trim logic constraints, flow and final timing
# ------------------------------------------------------------------------------

current_design hebo_trim_top

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Every read of this file makes the clock ideal again, so the built tree is
# switched back on here
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# pd, cmp3v3 and cmp5v0 come with no clock and each meets a two-flop
# synchroniser or the gate enable. They keep a 20 ns bound with no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_ports {pd cmp3v3 cmp5v0}]
set_false_path -hold -from [get_ports {pd cmp3v3 cmp5v0}]

# cal, ready and the trim codes drive analog blocks that have no clock, so
# they are held to 20 ns from the clock pin with no hold check
set_max_delay 20 -to [all_outputs]
set_false_path -hold -to [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
