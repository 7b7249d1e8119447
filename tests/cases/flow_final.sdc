###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_1g -period 578.5107 [get_ports {clk_1g}]
set_propagated_clock [get_clocks {clk_1g}]
create_clock -name clk_ref -period 8000.0000 [get_ports {clk_ref}]
set_propagated_clock [get_clocks {clk_ref}]
create_generated_clock -name clk_word -source [get_ports {clk_1g}] -divide_by 2 [get_pins {_22276_/Y}]
set_propagated_clock [get_clocks {clk_word}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
