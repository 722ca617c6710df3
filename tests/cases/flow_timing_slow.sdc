###############################################################################
# Created by write_sdc
###############################################################################
current_design trim_reg
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rb_code[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rb_code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rb_code[1]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rb_code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rb_code[2]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rb_code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rb_code[3]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rb_code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rb_code[4]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rb_code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rb_code[5]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rb_code[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rb_code[6]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rb_code[6]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim[1]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim[2]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim[3]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim[4]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim[5]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim[6]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim[6]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {fuse_valid}]\
           [get_ports {fuse_word[0]}]\
           [get_ports {fuse_word[1]}]\
           [get_ports {fuse_word[2]}]\
           [get_ports {fuse_word[3]}]\
           [get_ports {fuse_word[4]}]\
           [get_ports {fuse_word[5]}]\
           [get_ports {fuse_word[6]}]\
           [get_ports {rst_n}]\
           [get_ports {tst_code[0]}]\
           [get_ports {tst_code[1]}]\
           [get_ports {tst_code[2]}]\
           [get_ports {tst_code[3]}]\
           [get_ports {tst_code[4]}]\
           [get_ports {tst_code[5]}]\
           [get_ports {tst_code[6]}]\
           [get_ports {tst_mode}]\
           [get_ports {tst_we}]] 10.0000
set_false_path -hold\
    -from [list [get_ports {fuse_valid}]\
           [get_ports {fuse_word[0]}]\
           [get_ports {fuse_word[1]}]\
           [get_ports {fuse_word[2]}]\
           [get_ports {fuse_word[3]}]\
           [get_ports {fuse_word[4]}]\
           [get_ports {fuse_word[5]}]\
           [get_ports {fuse_word[6]}]\
           [get_ports {rst_n}]\
           [get_ports {tst_code[0]}]\
           [get_ports {tst_code[1]}]\
           [get_ports {tst_code[2]}]\
           [get_ports {tst_code[3]}]\
           [get_ports {tst_code[4]}]\
           [get_ports {tst_code[5]}]\
           [get_ports {tst_code[6]}]\
           [get_ports {tst_mode}]\
           [get_ports {tst_we}]]
set_false_path\
    -from [get_ports {rb_sel}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {rb_code[6]}]
set_load -pin_load 0.0100 [get_ports {rb_code[5]}]
set_load -pin_load 0.0100 [get_ports {rb_code[4]}]
set_load -pin_load 0.0100 [get_ports {rb_code[3]}]
set_load -pin_load 0.0100 [get_ports {rb_code[2]}]
set_load -pin_load 0.0100 [get_ports {rb_code[1]}]
set_load -pin_load 0.0100 [get_ports {rb_code[0]}]
set_load -pin_load 0.0100 [get_ports {trim[6]}]
set_load -pin_load 0.0100 [get_ports {trim[5]}]
set_load -pin_load 0.0100 [get_ports {trim[4]}]
set_load -pin_load 0.0100 [get_ports {trim[3]}]
set_load -pin_load 0.0100 [get_ports {trim[2]}]
set_load -pin_load 0.0100 [get_ports {trim[1]}]
set_load -pin_load 0.0100 [get_ports {trim[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_valid}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rb_sel}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_mode}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_we}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_word[6]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_word[5]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_word[4]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_word[3]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_word[2]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_word[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fuse_word[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_code[6]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_code[5]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_code[4]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_code[3]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_code[2]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_code[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tst_code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
