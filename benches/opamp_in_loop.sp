* ina_opamp_in loop gain, broken at INN, loaded by the gain network as in the amplifier
.include cells/ina_bias.spice
.option klu

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias vbp vcasn vbdac ina_bias
XCPB vbp 0 cparasitic c=80f
XCPC vcasn 0 cparasitic c=80f

* OP-AMP
VINP inp_src 0 {vdd/2}
RINP inp_src inp 1k
XDUT vdd 0 inp inn_amp out vbp vcasn trimp trimn ina_opamp_in

* DAC AT CODE 0
* About 64 units of 14 nA into each trim node, with the output bus capacitance
ITRIMP vdd trimp 0.90u
ITRIMN vdd trimn 0.90u
XCTP trimp 0 cparasitic c=60f
XCTN trimn 0 cparasitic c=60f

* GAIN NETWORK
* RF from OUT to INN, half of RG from INN to its midpoint and R3 to A3's input near VDD/2,
* in the units of cells/ina_resistors.spice. RMID holds the midpoint still for the
* differential mode and is opened for the common mode, where RG carries no current.
.subckt unit_pair a b sub
XR1 a mid sub rppd w=2u l=38.42u
XR2 mid b sub rppd w=2u l=38.42u
.ends
VMID mid_src 0 {vdd/2}
RMID mid_src mid 1m
VA3 a3inp 0 {vdd/2}
XRF1 out rf1 0 unit_pair
XRF2 rf1 rf2 0 unit_pair
XRF3 rf2 rf3 0 unit_pair
XRF4 rf3 rf4 0 unit_pair
XRF5 rf4 rf5 0 unit_pair
XRF6 rf5 rf6 0 unit_pair
XRF7 rf6 rf7 0 unit_pair
XRF8 rf7 rf8 0 unit_pair
XRF9 rf8 inn 0 unit_pair
XRG inn mid 0 unit_pair
XR31 out r31 0 unit_pair
XR32 r31 r32 0 unit_pair
XR33 r32 r33 0 unit_pair
XR34 r33 r34 0 unit_pair
XR35 r34 r35 0 unit_pair
XR36 r35 r36 0 unit_pair
XR37 r36 r37 0 unit_pair
XR38 r37 r38 0 unit_pair
XR39 r38 r39 0 unit_pair
XR310 r39 a3inp 0 unit_pair
XCF out inn cap_cmim w=40.8u l=40.8u
XCPN inn 0 cparasitic c=25f
XCPO out 0 cparasitic c=40f

* BREAK AT INN
* VBREAK sets v(amplifier side) - v(network side), IBREAK injects into the network side
VBREAK inn_amp inn dc 0 ac 0
IBREAK 0 inn dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* DIFFERENTIAL MODE
alter VBREAK acmag=1
ac dec 40 10 1g
* Newton iterations of the first operating point
rusage totiter
let tv = -v(inn)/v(inn_amp)
wrdata opamp_in_loop_differential_tv.txt tv
alter VBREAK acmag=0
alter IBREAK acmag=1
ac dec 40 10 1g
let ti = (1 + i(VBREAK))/(-i(VBREAK))
wrdata opamp_in_loop_differential_ti.txt ti

* COMMON MODE
alter RMID 1e12
ac dec 40 10 1g
let ti = (1 + i(VBREAK))/(-i(VBREAK))
wrdata opamp_in_loop_common_ti.txt ti
alter IBREAK acmag=0
alter VBREAK acmag=1
ac dec 40 10 1g
let tv = -v(inn)/v(inn_amp)
wrdata opamp_in_loop_common_tv.txt tv
.endc
.end
