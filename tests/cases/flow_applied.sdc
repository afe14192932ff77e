###############################################################################
# Created by write_sdc
###############################################################################
current_design imagquad_trim
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_false_path -hold\
    -from [list [get_ports {en}]\
          [get_ports {keep}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {run}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
