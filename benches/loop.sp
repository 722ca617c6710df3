* spottrim_ina loop gain of each op-amp, broken in place at its inverting input
* The amplifier is wired here from its blocks, exactly as in its top level, with a break
* between each inverting input and its network node. Middlebrook's voltage and current
* injections give the loop gain with both sides' loading in place.
.include benches/loop_fixture.spice
* the default solver: under KLU an op steps even from nodesets at its own solution

VINP inp_src 0 {vdd/2}
VINN inn_src 0 {vdd/2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* A1 AND A2 IN PHASE
alter VBREAK1 acmag=1
alter VBREAK2 acmag=1
ac dec 40 10 1g
* Newton iterations of the first operating point
rusage totiter
let tv = -v(a1inn)/v(a1inn_amp)
wrdata loop_common_tv.txt tv
alter VBREAK1 acmag=0
alter VBREAK2 acmag=0
alter IBREAK1 acmag=1
alter IBREAK2 acmag=1
ac dec 40 10 1g
let ti = (1 + i(VBREAK1))/(-i(VBREAK1))
wrdata loop_common_ti.txt ti

* A1 AND A2 IN ANTIPHASE
alter IBREAK2 acphase=180
ac dec 40 10 1g
let ti = (1 + i(VBREAK1))/(-i(VBREAK1))
wrdata loop_differential_ti.txt ti
alter IBREAK1 acmag=0
alter IBREAK2 acmag=0
alter VBREAK1 acmag=1
alter VBREAK2 acmag=1
alter VBREAK2 acphase=180
ac dec 40 10 1g
let tv = -v(a1inn)/v(a1inn_amp)
wrdata loop_differential_tv.txt tv
alter VBREAK1 acmag=0
alter VBREAK2 acmag=0

* A3
alter VBREAK3 acmag=1
ac dec 40 10 1g
let tv = -v(a3inn)/v(a3inn_amp)
wrdata loop_output_tv.txt tv
alter VBREAK3 acmag=0
alter IBREAK3 acmag=1
ac dec 40 10 1g
let ti = (1 + i(VBREAK3))/(-i(VBREAK3))
wrdata loop_output_ti.txt ti
.endc
.end
