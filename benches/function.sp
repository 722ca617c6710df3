* spottrim_ina function: staircase of the differential input
.include cells/spottrim_ina.spice
.include benches/fixture.spice

* STAIRCASE
* Vd from -100 to +100 mV in 25 mV steps of 3 us, common mode at VDD/2, 10 ns edges
.param step = 3u
.param edge = 10n
VINP inp_src 0 pwl(0 {vdd/2-0.05}
+ {1*step} {vdd/2-0.05} {1*step+edge} {vdd/2-0.0375}
+ {2*step} {vdd/2-0.0375} {2*step+edge} {vdd/2-0.025}
+ {3*step} {vdd/2-0.025} {3*step+edge} {vdd/2-0.0125}
+ {4*step} {vdd/2-0.0125} {4*step+edge} {vdd/2}
+ {5*step} {vdd/2} {5*step+edge} {vdd/2+0.0125}
+ {6*step} {vdd/2+0.0125} {6*step+edge} {vdd/2+0.025}
+ {7*step} {vdd/2+0.025} {7*step+edge} {vdd/2+0.0375}
+ {8*step} {vdd/2+0.0375} {8*step+edge} {vdd/2+0.05})
VINN inn_src 0 pwl(0 {vdd/2+0.05}
+ {1*step} {vdd/2+0.05} {1*step+edge} {vdd/2+0.0375}
+ {2*step} {vdd/2+0.0375} {2*step+edge} {vdd/2+0.025}
+ {3*step} {vdd/2+0.025} {3*step+edge} {vdd/2+0.0125}
+ {4*step} {vdd/2+0.0125} {4*step+edge} {vdd/2}
+ {5*step} {vdd/2} {5*step+edge} {vdd/2-0.0125}
+ {6*step} {vdd/2-0.0125} {6*step+edge} {vdd/2-0.025}
+ {7*step} {vdd/2-0.025} {7*step+edge} {vdd/2-0.0375}
+ {8*step} {vdd/2-0.0375} {8*step+edge} {vdd/2-0.05})

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5n 27u
let diff = v(out) - v(ref)
wrdata function.txt diff
linearize
set filetype=ascii
write stress.raw
.endc
.end
