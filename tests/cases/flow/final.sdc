current_design tabis_seq
create_clock -name clk -period 976.5623 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
