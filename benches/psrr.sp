* spottrim_ina supply rejection from VDD and VDDD at codes 0, +33, -33, +63 and -64, from AC and from DC steps of VDD
.include cells/spottrim_ina.spice
.include benches/fixture.spice

* Both inputs and REF come from sources to ground, so only the supply under test moves
VCM cm 0 {vdd/2}
VD vd 0 0

* The DC check resolves microvolts at OUT, so Newton must converge well below that
.option reltol=1e-6
* the default solver: under KLU an op steps even from nodesets at its own solution
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
* Newton iterations of the first operating point
rusage totiter
let supply = v(vdd)
let low = supply - 0.3
let high = supply + 0.3
* as strings, since the vectors belong to this plot alone
set supply = "$&supply"
set low = "$&low"
set high = "$&high"

foreach code 0 33 -33 63 -64
  alter VCODE dc=$code

  * AC FROM VDD
  alter VDD acmag=1
  ac dec 20 10 10meg
  let response = v(out) - v(ref)
  wrdata psrr_vdd_{$code}.txt response
  alter VDD acmag=0

  * AC FROM VDDD
  alter VDDD acmag=1
  ac dec 20 10 10meg
  let response = v(out) - v(ref)
  wrdata psrr_vddd_{$code}.txt response
  alter VDDD acmag=0

  * DC STEPS OF VDD
  * two short sweeps out from the corner's own supply, so each point continues from the last
  dc VDD $supply $high 0.1
  let response = v(out) - v(ref)
  wrdata psrr_dc_up_{$code}.txt response
  dc VDD $supply $low -0.1
  let response = v(out) - v(ref)
  wrdata psrr_dc_down_{$code}.txt response
end
.endc
.end
