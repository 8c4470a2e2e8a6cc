# Band search constraints

current_design band_search

# Clocks
create_clock -name ref_clk -period 31.25 [get_ports ref_clk]
create_clock -name div_clk -period 10.0 [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The clocks are unrelated. Every crossing passes a two-flop synchroniser or
# carries the count, which the handshake holds still while it is sampled.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [get_ports {start rst_n}]
set outputs [get_ports {band[*] busy done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# The tester drives start and rst_n and strobes busy and done from its own
# ref_clk, and each side of it is given a fifth of the 31.25 ns period for its
# skew and the pad path. That still leaves over 18 ns for the logic. The load
# stands for the band drivers' gates in the bank and a short wire to them.
set_input_delay -clock ref_clk -max 6.25 $inputs
set_input_delay -clock ref_clk -min 1.0 $inputs
set_output_delay -clock ref_clk -max 6.25 $outputs
set_output_delay -clock ref_clk -min 0.0 $outputs
