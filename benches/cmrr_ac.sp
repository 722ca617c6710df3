* spottrim_ina common-mode rejection from AC at 50 Hz, 1 kHz, 100 kHz and 1 MHz and from a DC sweep, code 0, inputs at VDD/2
.include cells/spottrim_ina.spice
.include benches/fixture.spice

VMID cmid 0 {vdd/2}
VCM cm cmid dc 0 ac 0
VD vd 0 dc 0 ac 0

* the default solver: under KLU an op steps even from nodesets at its own solution
.control
set num_threads=1

* DIFFERENTIAL GAIN
alter VD acmag=1
ac dec 20 10 10meg
* Newton iterations of the first operating point
rusage totiter
let adm = db(v(out) - v(ref))
meas ac adm_50hz find adm at=50
meas ac adm_1khz find adm at=1k
meas ac adm_100khz find adm at=100k
meas ac adm_1mhz find adm at=1meg

* COMMON-MODE GAIN
alter VD acmag=0
alter VCM acmag=1
ac dec 20 10 10meg
let acm = db(v(out) - v(ref))
meas ac acm_50hz find acm at=50
meas ac acm_1khz find acm at=1k
meas ac acm_100khz find acm at=100k
meas ac acm_1mhz find acm at=1meg

* DC SLOPE AT THE SAME CODE
* two sweeps out from VDD/2 in 50 mV steps, each starting at the nodesets' own point: a sweep
* that starts 250 mV away begins with an op that needs gmin stepping
dc VCM 0 0.25 0.05
let rise = v(out)[5] - v(ref)[5]
set rise = "$&rise"
dc VCM 0 -0.25 -0.05
let fall = v(out)[5] - v(ref)[5]
let acm_dc = abs($rise - fall) / 0.5

* input-referred: differential gain over common-mode gain
let cmrr_50hz_db = ac1.adm_50hz - ac2.acm_50hz
let cmrr_1khz_db = ac1.adm_1khz - ac2.acm_1khz
let cmrr_100khz_db = ac1.adm_100khz - ac2.acm_100khz
let cmrr_1mhz_db = ac1.adm_1mhz - ac2.acm_1mhz
let cmrr_dc_db = ac1.adm_50hz - db(acm_dc)
print cmrr_50hz_db cmrr_1khz_db cmrr_100khz_db cmrr_1mhz_db cmrr_dc_db
.endc
.end
