* spottrim_ina power-up: VDD and IBIAS ramp in 10 us, VDDD arrives 5 us after VDD
* The trim pins are held at code 0 by the bench until the trim register is built.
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

* AMPLIFIER
XDUT vdd vddd 0 inp inn ref ibias 0 0 0 0 0 0 0 out spottrim_ina
XLOAD out 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 60u uic
let diff = v(out) - v(ref)
wrdata startup.txt diff
linearize
set filetype=ascii
write stress.raw
.endc
.end
