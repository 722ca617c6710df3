* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u

* REFERENCE AND INPUTS
* Each deck sets the common mode VCM and the difference VD; both inputs and REF see a real
* source impedance.
VREF ref_src 0 {vdd/2}
RREF ref_src ref 50
EINP inp_ideal cm vd 0 0.5
VOS inp_src inp_ideal 0  ; the model bench's emulated input offset
EINN inn_src cm vd 0 -0.5
RINP inp_src inp 1k
RINN inn_src inn 1k

.include benches/code_decoder.spice

* AMPLIFIER INTO THE ADC SAMPLING CAPACITOR
XDUT vdd vddd 0 inp inn ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 out spottrim_ina
XLOAD out 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* STARTING POINT
* PSP takes Newton steps without limiting, so from all nodes at 0 V the operating point takes
* about 1,300 iterations of gmin stepping, and from one corner's nodesets at another corner about
* 1,000 (at fast_hot the tails and mirrors sit 0.1 V away from tt). Each corner has its own
* (benches/nodesets/), which benches/nodesets.spice picks by the supply that the corner sets.
.include benches/nodesets.spice
