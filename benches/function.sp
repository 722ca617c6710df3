* spottrim_ina function: staircase of the differential input
.include cells/spottrim_ina.spice
.include benches/fixture.spice
.param start_vd = -0.1  ; the staircase starts at VD = -100 mV, where the operating point is solved

* STAIRCASE
* Vd from -100 to +100 mV in 25 mV steps of 3 us, 10 ns edges, common mode at VDD/2 + common_offset
.param step = 3u
.param edge = 10n
.param common_offset = 0
VCM cm 0 {vdd/2 + common_offset}
VD vd 0 pwl(0 -0.1
+ {1*step} -0.1 {1*step+edge} -0.075
+ {2*step} -0.075 {2*step+edge} -0.05
+ {3*step} -0.05 {3*step+edge} -0.025
+ {4*step} -0.025 {4*step+edge} 0
+ {5*step} 0 {5*step+edge} 0.025
+ {6*step} 0.025 {6*step+edge} 0.05
+ {7*step} 0.05 {7*step+edge} 0.075
+ {8*step} 0.075 {8*step+edge} 0.1)

* the default solver: under KLU an op steps even from nodesets at its own solution
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5n 27u 0 50n
* Newton iterations of the operating point: the total less the transient's own
rusage totiter traniter
let diff = v(out) - v(ref)
wrdata function.txt diff
linearize
set filetype=ascii
write stress.raw
.endc
.end
