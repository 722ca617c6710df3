* spottrim_ina acquisition: the ADC's sampling switch connects a precharged 5 pF to OUT
.include cells/spottrim_ina.spice
.include benches/fixture.spice

* INPUTS
* OUT rests at REF for the operating point, then sits at REF + 1 V for the first sample and at
* REF - 1 V for the second. Each switch closes about 5 us after its step, where OUT has settled:
* the amplifier's own step takes up to about 2.4 us to come within 1 mV.
VCM cm 0 {vdd/2}
VD vd 0 pwl(0 0 0.2u 0 0.21u 0.1 8.1u 0.1 8.11u -0.1)

* ADC SAMPLING SWITCHES
* Each switch is 200 ohm in series with an ngspice switch of 1 mohm. A negative vh makes the
* switch move smoothly between roff and ron while its control crosses 0.1 to 0.9 V, so the 2 ns
* control edge closes it over about 1.6 ns instead of at once.
.model adc_switch sw vt=0.5 vh=-0.4 ron=1m roff=1e12
XWIRE out 0 cparasitic c=100f  ; wire from OUT to the ADC

* first sample: 5 pF reset to 0 V, closed at 5 us with OUT at REF + 1 V
VRESET1 reset1 0 pwl(0 1 4.9u 1 4.902u 0)
VSAMPLE1 sample1 0 pwl(0 0 5u 0 5.002u 1 8u 1 8.002u 0)
SRESET1 hold1 0 reset1 0 adc_switch
SSAMPLE1 out near1 sample1 0 adc_switch
RON1 near1 hold1 200
XHOLD1 hold1 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* second sample: 5 pF reset to VDD, closed at 14 us with OUT at REF - 1 V
VRESET2 reset2 0 pwl(0 1 13.9u 1 13.902u 0)
VSAMPLE2 sample2 0 pwl(0 0 14u 0 14.002u 1)
SRESET2 hold2 vdd reset2 0 adc_switch
SSAMPLE2 out near2 sample2 0 adc_switch
RON2 near2 hold2 200
XHOLD2 hold2 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* the default solver: under KLU an op steps even from nodesets at its own solution
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* A3 QUIESCENT CURRENT
* The drain current of A3's output NMOS with OUT at rest at REF, where the network draws nothing
* from OUT. The probe names a schematic device, so it must follow the device once A3 is drawn.
op
let a3_quiescent_ua = @n.xdut.xa3.xmn.nsg13_hv_nmos[ids] * 1e6
echo "a3_quiescent_ua = $&a3_quiescent_ua"

* SAMPLING KICKS
* A 4 ns step ceiling costs a quarter of a 1 ns one, and moved the acquisition time at tt by
* under 1 ns
tran 1n 17u 0 4n
* Newton iterations of the operating point: the total less the transient's own
rusage totiter traniter
wrdata acquire.txt v(out) v(vdd)
.endc
.end
