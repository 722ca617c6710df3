* spottrim_ina common-mode rejection from AC at 50 Hz and 1 kHz, code 0, inputs at VDD/2
.include cells/spottrim_ina.spice
.include benches/fixture.spice

VCM cm 0 dc {vdd/2} ac 0
VD vd 0 dc 0 ac 0

.option klu
.control
set num_threads=1

* DIFFERENTIAL GAIN
alter VD acmag=1
ac lin 2 50 1k
let adm = db(v(out) - v(ref))

* COMMON-MODE GAIN
alter VD acmag=0
alter VCM acmag=1
ac lin 2 50 1k
let acm = db(v(out) - v(ref))

* input-referred: differential gain over common-mode gain
let cmrr_db = ac1.adm - acm
let cmrr_50hz_db = cmrr_db[0]
let cmrr_1khz_db = cmrr_db[1]
let acm_50hz_db = acm[0]
print cmrr_50hz_db cmrr_1khz_db acm_50hz_db
.endc
.end
