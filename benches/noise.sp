* spottrim_ina input-referred noise
.include cells/spottrim_ina.spice
.include benches/fixture.spice

* The 1 kohm source resistors stay in, so about 5.7 nV/rtHz of the figure is theirs
VINP inp_src 0 dc {vdd/2} ac 1
VINN inn_src 0 {vdd/2}

.control
set num_threads=1
noise v(out) VINP dec 20 100 100k
setplot noise1
let density = inoise_spectrum
meas noise input_noise find density at=1k
let input_noise_nv = sqrt(input_noise)*1e9
echo "input_noise_nv = $&input_noise_nv"
.endc
.end
