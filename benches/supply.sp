* spottrim_ina idle supply current
.include cells/spottrim_ina.spice
.include benches/fixture.spice

VCM cm 0 {vdd/2}
VD vd 0 0

* IDLE CURRENT
* IBIAS comes from the bench's own source, not from VDD, so i(VDD) is the macro's own draw
* the default solver: under KLU an op steps even from nodesets at its own solution
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 10u
* Newton iterations of the operating point: the total less the transient's own
rusage totiter traniter
meas tran idd_avg avg i(VDD) from=8u to=10u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
