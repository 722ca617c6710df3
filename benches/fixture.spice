* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u

* REFERENCE AND SOURCE IMPEDANCES
VREF ref_src 0 {vdd/2}
RREF ref_src ref 50
RINP inp_src inp 1k
RINN inn_src inn 1k

* TRIM PINS
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 0

* AMPLIFIER INTO THE ADC SAMPLING CAPACITOR
XDUT vdd vddd 0 inp inn ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 out spottrim_ina
XLOAD out 0 cap_cmim w=57.7u l=57.7u  ; 5 pF
