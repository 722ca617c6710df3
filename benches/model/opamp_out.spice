* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias vbp vcasn vbdac ina_bias
XCPB vbp 0 cparasitic c=80f
XCPC vcasn 0 cparasitic c=80f

* OP-AMP
* as in benches/model/opamp_in.spice: a follower at DC, open loop in AC and in a large step
VIN inp 0 dc {vdd/2} ac 0
XA vdd 0 inp inn out vbp vcasn ina_opamp_out
LFB out inn 1G
CFB inn 0 1

* LOAD
* the ADC's 5 pF, and R2 with its capacitor to VDD/2
XLOAD out 0 cap_cmim w=57.7u l=57.7u
VMID mid 0 {vdd/2}
XNET mid mid mid mid mid a3inp out mid 0 ina_resistors
