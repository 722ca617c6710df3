* spottrim_ina power-up at codes 0, +63 and -64 from the trim register: VDD and IBIAS ramp in 10 us, VDDD arrives 5 us after VDD; a fourth amplifier at 3.6 V gets IBIAS 20 us late
.include cells/spottrim_ina.spice

* SUPPLIES
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 15u 0 16u {vddd})

* INPUTS AND REFERENCE FOLLOW VDD/2
VREF ref_src 0 pwl(0 0 10u {vdd/2})
VINP inp_src 0 pwl(0 0 10u {vdd/2})
VINN inn_src 0 pwl(0 0 10u {vdd/2})

* TRIM REGISTER
* Icarus runs only once in a process, so the three codes are three amplifiers in one transient, each
* with its own register behind one d_cosim instance. The clock runs for 8 edges around reset release
* and the fuse load, of which the register needs 5: two to release reset, two to synchronise
* fuse_valid and one to load the code.
VRST rst_n 0 pwl(0 0 17u 0 17.002u {vddd})
VFUSE fuse_valid 0 pwl(0 0 17.02u 0 17.022u {vddd})
VCLK clk 0 pulse(0 {vddd} 17.005u 0.1n 0.1n 4.9n 10n 8)
ACORE [clk rst_n fuse_valid] [clk_d rst_n_d fuse_valid_d] core_in
.model core_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
AFUSE1 one fuse_blown
.model fuse_blown d_pullup
AFUSE0 zero fuse_intact
.model fuse_intact d_pulldown

* programmed fuse words {parity, programmed, code}, bit 8 first: 0, +63 and -64
AREG [clk_d rst_n_d fuse_valid_d
+ one one zero zero zero zero zero zero zero
+ one one zero one one one one one one
+ zero one one zero zero zero zero zero zero]
+ [error_0 code6_0 code5_0 code4_0 code3_0 code2_0 code1_0 code0_0
+ error_p63 code6_p63 code5_p63 code4_p63 code3_p63 code2_p63 code1_p63 code0_p63
+ error_m64 code6_m64 code5_m64 code4_m64 code3_m64 code2_m64 code1_m64 code0_m64] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_reg_cosim.vvp"] delay=0.3n
AOUT [error_0 code6_0 code5_0 code4_0 code3_0 code2_0 code1_0 code0_0
+ error_p63 code6_p63 code5_p63 code4_p63 code3_p63 code2_p63 code1_p63 code0_p63
+ error_m64 code6_m64 code5_m64 code4_m64 code3_m64 code2_m64 code1_m64 code0_m64]
+ [fuse_error_0 bit6_0 bit5_0 bit4_0 bit3_0 bit2_0 bit1_0 bit0_0
+ fuse_error_p63 bit6_p63 bit5_p63 bit4_p63 bit3_p63 bit2_p63 bit1_p63 bit0_p63
+ fuse_error_m64 bit6_m64 bit5_m64 bit4_m64 bit3_m64 bit2_m64 bit1_m64 bit0_m64] core_out
.model core_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n

* TRIM PINS AT VDDD
BTRIM0_0 trim0_0 0 v = v(vddd) * v(bit0_0)
BTRIM1_0 trim1_0 0 v = v(vddd) * v(bit1_0)
BTRIM2_0 trim2_0 0 v = v(vddd) * v(bit2_0)
BTRIM3_0 trim3_0 0 v = v(vddd) * v(bit3_0)
BTRIM4_0 trim4_0 0 v = v(vddd) * v(bit4_0)
BTRIM5_0 trim5_0 0 v = v(vddd) * v(bit5_0)
BTRIM6_0 trim6_0 0 v = v(vddd) * v(bit6_0)
BTRIM0_P63 trim0_p63 0 v = v(vddd) * v(bit0_p63)
BTRIM1_P63 trim1_p63 0 v = v(vddd) * v(bit1_p63)
BTRIM2_P63 trim2_p63 0 v = v(vddd) * v(bit2_p63)
BTRIM3_P63 trim3_p63 0 v = v(vddd) * v(bit3_p63)
BTRIM4_P63 trim4_p63 0 v = v(vddd) * v(bit4_p63)
BTRIM5_P63 trim5_p63 0 v = v(vddd) * v(bit5_p63)
BTRIM6_P63 trim6_p63 0 v = v(vddd) * v(bit6_p63)
BTRIM0_M64 trim0_m64 0 v = v(vddd) * v(bit0_m64)
BTRIM1_M64 trim1_m64 0 v = v(vddd) * v(bit1_m64)
BTRIM2_M64 trim2_m64 0 v = v(vddd) * v(bit2_m64)
BTRIM3_M64 trim3_m64 0 v = v(vddd) * v(bit3_m64)
BTRIM4_M64 trim4_m64 0 v = v(vddd) * v(bit4_m64)
BTRIM5_M64 trim5_m64 0 v = v(vddd) * v(bit5_m64)
BTRIM6_M64 trim6_m64 0 v = v(vddd) * v(bit6_m64)

* AMPLIFIER AT CODE 0
IBIAS_0 0 ibias_0 pwl(0 0 10u 10u)
RREF_0 ref_src ref_0 50
RINP_0 inp_src inp_0 1k
RINN_0 inn_src inn_0 1k
XDUT_0 vdd vddd 0 inp_0 inn_0 ref_0 ibias_0 trim0_0 trim1_0 trim2_0 trim3_0 trim4_0 trim5_0 trim6_0
+ out_0 spottrim_ina
XLOAD_0 out_0 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* AMPLIFIER AT CODE +63
IBIAS_P63 0 ibias_p63 pwl(0 0 10u 10u)
RREF_P63 ref_src ref_p63 50
RINP_P63 inp_src inp_p63 1k
RINN_P63 inn_src inn_p63 1k
XDUT_P63 vdd vddd 0 inp_p63 inn_p63 ref_p63 ibias_p63 trim0_p63 trim1_p63 trim2_p63 trim3_p63
+ trim4_p63 trim5_p63 trim6_p63 out_p63 spottrim_ina
XLOAD_P63 out_p63 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* AMPLIFIER AT CODE -64
IBIAS_M64 0 ibias_m64 pwl(0 0 10u 10u)
RREF_M64 ref_src ref_m64 50
RINP_M64 inp_src inp_m64 1k
RINN_M64 inn_src inn_m64 1k
XDUT_M64 vdd vddd 0 inp_m64 inn_m64 ref_m64 ibias_m64 trim0_m64 trim1_m64 trim2_m64 trim3_m64
+ trim4_m64 trim5_m64 trim6_m64 out_m64 spottrim_ina
XLOAD_M64 out_m64 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* AMPLIFIER WITH A LATE BIAS
* IBIAS arrives 20 us after VDD, at the top of the supply range whatever the corner, so VBDAC
* waits near VDD while the start-up path's switches are off. The pins hold code -64.
VDD_LATE vdd_late 0 pwl(0 0 10u 3.6)
VREF_LATE ref_late_src 0 pwl(0 0 10u 1.8)
VIN_LATE in_late_src 0 pwl(0 0 10u 1.8)
IBIAS_LATE 0 ibias_late pwl(0 0 20u 0 30u 10u)
RREF_LATE ref_late_src ref_late 50
RINP_LATE in_late_src inp_late 1k
RINN_LATE in_late_src inn_late 1k
XDUT_LATE vdd_late vddd 0 inp_late inn_late ref_late ibias_late 0 0 0 0 0 0 vddd out_late spottrim_ina
XLOAD_LATE out_late 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* KLU gets a 1 Tohm shunt on every node, because without it the matrix turns singular at the
* register's first clock edges and the timestep collapses. At tt the shunt moves the final OUT - REF
* by 13 uV against the default solver, which takes about 50 % longer.
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set filetype=ascii

* the models' internal nodes would make the stress file about 17 times larger
save all nointernals

* The timestep may grow to 100 ns between events, because a 10 ns cap made 8,000 steps of four
* amplifiers and cost 2.5 times the CPU for start times within 0.03 us.
tran 10n 60u 0 100n uic
set power_up = $curplot

* ONE TABLE A CODE
* Each table is built in a plot of its own so that its columns keep the names of a single amplifier.
foreach code 0 p63 m64
  setplot new
  let time = {$power_up}.time
  setscale time
  let diff = {$power_up}.v(out_$code) - {$power_up}.v(ref_$code)
  let xdut.vbdac = {$power_up}.v(xdut_{$code}.vbdac)
  let vddd = {$power_up}.v(vddd)
  let trim0 = {$power_up}.v(trim0_$code)
  let trim1 = {$power_up}.v(trim1_$code)
  let trim2 = {$power_up}.v(trim2_$code)
  let trim3 = {$power_up}.v(trim3_$code)
  let trim4 = {$power_up}.v(trim4_$code)
  let trim5 = {$power_up}.v(trim5_$code)
  let trim6 = {$power_up}.v(trim6_$code)
  let fuse_error = {$power_up}.v(fuse_error_$code)
  wrdata startup_{$code}.txt diff v(xdut.vbdac) v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(fuse_error)
end

setplot new
let time = {$power_up}.time
setscale time
let diff = {$power_up}.v(out_late) - {$power_up}.v(ref_late)
let xdut.vbdac = {$power_up}.v(xdut_late.vbdac)
wrdata startup_late.txt diff v(xdut.vbdac)

* NODE VOLTAGES FOR THE HV STRESS
setplot $power_up
linearize
write stress.raw
.endc
.end
