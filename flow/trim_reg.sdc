current_design trim_reg

# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# fuse_valid, tst_mode and tst_we each enter a two-flop synchroniser. Only their delay to the first
# stage is bounded, to one period, and no hold check applies.
set synchronised [get_ports {fuse_valid tst_mode tst_we}]
set_max_delay 10 -ignore_clock_latency -from $synchronised
set_false_path -hold -from $synchronised

# rst_n clears the reset chain asynchronously, and the chain releases the rest of the register.
# Its recovery to the chain is bounded to one period, and removal is not checked.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# HELD INPUTS
# fuse_word and tst_code are held while they can be taken, and are taken only after fuse_valid,
# tst_mode or tst_we has crossed its synchroniser. A one-period bound keeps every bit inside that
# window, and no hold check applies.
set held [get_ports {fuse_word[*] tst_code[*]}]
set_max_delay 10 -ignore_clock_latency -from $held
set_false_path -hold -from $held

# STATIC READBACK
# rb_sel does not change while rb_code is read, and the tester reads the fuse pins through rb_code
# at DC, so neither path through the readback mux is timed.
set_false_path -from [get_ports rb_sel]
set_false_path -from [get_ports {fuse_word[*]}] -to [get_ports {rb_code[*]}]

# OUTPUTS
# trim drives static pins of the analog macro, and fuse_error and rb_code are read as levels by the
# tester or by software. Each is given 8 ns to settle after the edge, and the minimum delay of 0
# keeps a hold check on every bit.
set codes [get_ports {trim[*] fuse_error rb_code[*]}]
set_output_delay -clock clk -max 2.0 $codes
set_output_delay -clock clk -min 0.0 $codes
