.subckt ina_bias VDD VSS IBIAS VBP VCASN VBDAC

* NMOS REFERENCE
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=2  ; diode for the 10 uA input
XMN1 VBP IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=2    ; 10 uA into the PMOS reference

* PMOS REFERENCE
* One finger of 4u/1u carries 2.5 uA, so every op-amp current source is a whole number of fingers
XMP0 VBP VBP VDD VDD sg13_hv_pmos w=16u l=1u ng=4

* CASCODE BIAS
* Long, narrow diode, so VCASN sits an NMOS threshold plus about 0.55 V above VSS and tracks the loads
XMPC VCASN VBP VDD VDD sg13_hv_pmos w=4u l=1u         ; one finger, 2.5 uA
XMNC VCASN VCASN VSS VSS sg13_hv_nmos w=0.6u l=6u

* DAC REFERENCE
* About 160 nA (1/64 of IBIAS, W/L 0.5/16 against 4/2) into 16 DAC unit stacks in parallel,
* so each unit of the DAC carries about 10 nA. The four levels match the unit's four series devices.
XMND1 NDS IBIAS VSS VSS sg13_hv_nmos w=0.5u l=8u
XMND2 VBDAC IBIAS NDS VSS sg13_hv_nmos w=0.5u l=8u
XMPD1 VBDAC VBDAC NPD1 VDD sg13_hv_pmos w=8u l=10u ng=16
XMPD2 NPD1 VBDAC NPD2 VDD sg13_hv_pmos w=8u l=10u ng=16
XMPD3 NPD2 VBDAC NPD3 VDD sg13_hv_pmos w=8u l=10u ng=16
XMPD4 NPD3 VBDAC VDD VDD sg13_hv_pmos w=8u l=10u ng=16

* WIRE LOADS
XCP1 VBP VSS cparasitic c=60f
XCP2 VCASN VSS cparasitic c=60f
XCP3 VBDAC VDD cparasitic c=40f
.ends
