set_timing_derate -cell_delay -early -clock 0.9500
set_timing_derate -cell_delay -late -clock 1.0500
set_timing_derate -net_delay -early -clock 0.9500
set_timing_derate -net_delay -late -clock 1.0500
