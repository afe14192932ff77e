# imagquad_trim constraints

# reference clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers at every port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# A buf_2 input is 1.7 fF, and the rest allows for the wire to it.
set_load 0.005 [all_outputs]

# asynchronous inputs
set asynchronous [get_ports {en keep rst_n sq}]
# They change anywhere in the cycle. A delay of zero still times en's gate into run within one cycle.
set_input_delay 0 -clock clk $asynchronous
# Each reaches only its synchroniser, and en also gates run.
# Hold is not checked on any of them, and the bound keeps each path to its registers short
# next to the 1 us cycle.
set_false_path -hold -from $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous -to [all_registers]

# analog side
set analog [get_ports {code[*] run}]
# The DAC and the preset switches settle in microseconds, so half the cycle is left to them.
set_output_delay -max 500 -clock clk $analog
# They hold nothing on a clock edge.
set_output_delay -min 0 -clock clk $analog

# chip side
set status [get_ports {done fail}]
# The chip's logic samples done and fail on clk, and keeps 400 ns of the cycle for itself.
set_output_delay -max 400 -clock clk $status
# Its capture register needs no hold time beyond the edge.
set_output_delay -min 0 -clock clk $status
