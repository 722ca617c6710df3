* spottrim_ina power-up at codes 0, +63 and -64: VDD and IBIAS ramp in 10 us, VDDD arrives 5 us after VDD
.include cells/spottrim_ina.spice

* SUPPLIES
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 15u 0 16u {vddd})
IBIAS 0 ibias pwl(0 0 10u 10u)

* INPUTS AND REFERENCE FOLLOW VDD/2
VREF ref_src 0 pwl(0 0 10u {vdd/2})
RREF ref_src ref 50
VINP inp_src 0 pwl(0 0 10u {vdd/2})
VINN inn_src 0 pwl(0 0 10u {vdd/2})
RINP inp_src inp 1k
RINN inn_src inn 1k

* TRIM PINS
* Each pin follows VDDD times its bit, so a set pin rises with the logic supply as a fuse
* register's output would. The gains are set per code in the control block.
ETRIM0 trim0 0 vddd 0 0
ETRIM1 trim1 0 vddd 0 0
ETRIM2 trim2 0 vddd 0 0
ETRIM3 trim3 0 vddd 0 0
ETRIM4 trim4 0 vddd 0 0
ETRIM5 trim5 0 vddd 0 0
ETRIM6 trim6 0 vddd 0 0

* AMPLIFIER
XDUT vdd vddd 0 inp inn ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 out spottrim_ina
XLOAD out 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set filetype=ascii

* CODE 0
tran 10n 80u uic
let diff = v(out) - v(ref)
wrdata startup_0.txt diff v(xdut.vbdac)
linearize
write stress_0.raw

* CODE +63
alter ETRIM0 gain = 1
alter ETRIM1 gain = 1
alter ETRIM2 gain = 1
alter ETRIM3 gain = 1
alter ETRIM4 gain = 1
alter ETRIM5 gain = 1
tran 10n 80u uic
let diff = v(out) - v(ref)
wrdata startup_p63.txt diff v(xdut.vbdac)
linearize
write stress_p63.raw

* CODE -64
alter ETRIM0 gain = 0
alter ETRIM1 gain = 0
alter ETRIM2 gain = 0
alter ETRIM3 gain = 0
alter ETRIM4 gain = 0
alter ETRIM5 gain = 0
alter ETRIM6 gain = 1
tran 10n 80u uic
let diff = v(out) - v(ref)
wrdata startup_m64.txt diff v(xdut.vbdac)
linearize
write stress_m64.raw
.endc
.end
