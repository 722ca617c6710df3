* spottrim_ina settling: 100 mV differential step each way into the ADC's 5 pF
.include cells/spottrim_ina.spice
.include benches/fixture.spice
.param start_vd = -0.05  ; the edges start at VD = -50 mV, where the operating point is solved

* EDGES
* Vd from -50 to +50 mV at 1 us and back at 6 us, 10 ns edges through 1 kohm
VCM cm 0 {vdd/2}
VD vd 0 pwl(0 -0.05 1u -0.05 1.01u 0.05 6u 0.05 6.01u -0.05)

* the default solver: under KLU an op steps even from nodesets at its own solution
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2n 11u 0 10n
* Newton iterations of the operating point: the total less the transient's own
rusage totiter traniter
wrdata settle.txt v(out)
.endc
.end
