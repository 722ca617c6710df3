.subckt spottrim_ina VDD VDDD VSS INP INN REF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 OUT

* BIAS
XBIAS VDD VSS IBIAS VBP VCASN VBDAC ina_bias

* INPUT STAGE
XA1 VDD VSS INP A1INN A1OUT VBP VCASN A1TRIMP A1TRIMN ina_opamp_in
XA2 VDD VSS INN A2INN A2OUT VBP VCASN A2TRIMP A2TRIMN ina_opamp_in

* DIFFERENCE STAGE
XA3 VDD VSS A3INP A3INN OUT VBP VCASN ina_opamp_out
XNET A1OUT A1INN A2INN A2OUT A3INN A3INP OUT REF VSS ina_resistors

* TRIM
XDAC VDD VDDD VSS VBDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 A1TRIMP A1TRIMN ina_trim_dac

* A2'S TRIM NODES
* Loaded like A1's, so that the two input op-amps keep the same Ahuja node and their common-mode
* gains cancel above a few hundred kHz. The extracted DAC puts 49.0 and 49.1 fF on IOUTP and IOUTN
* at code 0 (tt), and the dummy bus is routed like the DAC's.
XCA2P A2TRIMP VSS cap_cmim w=5.66u l=5.66u  ; 49 fF
XCA2N A2TRIMN VSS cap_cmim w=5.66u l=5.66u  ; 49 fF

* WIRE LOADS
XCP1 A1TRIMP VSS cparasitic c=60f  ; DAC bus to A1's mirror side
XCP2 A1TRIMN VSS cparasitic c=60f  ; DAC bus to A1's Ahuja node
XCP5 A2TRIMP VSS cparasitic c=60f  ; dummy bus to A2's mirror side
XCP6 A2TRIMN VSS cparasitic c=60f  ; dummy bus to A2's Ahuja node
XCP3 VBP VSS cparasitic c=80f
XCP4 VCASN VSS cparasitic c=80f
.ends
