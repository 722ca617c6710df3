.subckt spottrim_ina VDD VDDD VSS INP INN REF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 OUT

* BIAS
XBIAS VDD VSS IBIAS VBP VCASN VBDAC ina_bias

* INPUT STAGE
* Only A1 carries the DAC. A2's trim nodes stay unloaded, so its Ahuja node is lighter than A1's.
XA1 VDD VSS INP A1INN A1OUT VBP VCASN A1TRIMP A1TRIMN ina_opamp_in
XA2 VDD VSS INN A2INN A2OUT VBP VCASN A2TRIMP A2TRIMN ina_opamp_in

* DIFFERENCE STAGE
XA3 VDD VSS A3INP A3INN OUT VBP VCASN ina_opamp_out
XNET A1OUT A1INN A2INN A2OUT A3INN A3INP OUT REF VSS ina_resistors

* TRIM
XDAC VDD VDDD VSS VBDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 A1TRIMP A1TRIMN ina_trim_dac

* WIRE LOADS
XCP1 A1TRIMP VSS cparasitic c=60f  ; DAC bus to A1's mirror side
XCP2 A1TRIMN VSS cparasitic c=60f  ; DAC bus to A1's Ahuja node
XCP3 VBP VSS cparasitic c=80f
XCP4 VCASN VSS cparasitic c=80f
.ends
