set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.0100 [get_cells {reset_sync\[1\]$_DFF_PN0_}]
