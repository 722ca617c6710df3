###############################################################################
# Created by write_sdc
###############################################################################
current_design trim_reg
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_timing_derate -cell_delay -early -clock 0.9700
set_timing_derate -cell_delay -early -data 0.9500
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -clock -rise -late 1.1000
set_timing_derate -cell_delay -clock -fall -late 1.0500
set_timing_derate -cell_delay -data -rise -late 1.1000
set_timing_derate -cell_delay -data -fall -late 1.0500
set_timing_derate -net_delay -late -clock 1.0500
set_timing_derate -net_delay -late -data 1.0300
