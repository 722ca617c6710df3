* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias vbp vcasn vbdac ina_bias
XCPB vbp 0 cparasitic c=80f
XCPC vcasn 0 cparasitic c=80f

* OP-AMP
* LFB closes the loop at DC, so the op-amp follows VIN, and CFB holds INN at AC ground, so
* v(out)/v(inp) is the open-loop gain in AC.
VIN inp 0 dc {vdd/2} ac 0
XA vdd 0 inp inn out vbp vcasn trimp trimn ina_opamp_in
LFB out inn 1G
CFB inn 0 1

* LOAD
* The gain network as in the amplifier, every far end at VDD/2: RF with its capacitor in
* parallel with R3 and R4.
VMID mid 0 {vdd/2}
XNET out mid mid mid mid a3inp mid mid 0 ina_resistors
