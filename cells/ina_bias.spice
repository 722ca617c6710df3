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
* About 160 nA (1/64 of IBIAS, W/L 0.5/16 against 4/2) into 16 DAC units in parallel,
* so each unit of the DAC carries about 10 nA
XMND1 NDS IBIAS VSS VSS sg13_hv_nmos w=0.5u l=8u
XMND2 VBDAC IBIAS NDS VSS sg13_hv_nmos w=0.5u l=8u
XMPD VBDAC VBDAC VDD VDD sg13_hv_pmos w=8u l=40u ng=16   ; 16 units side by side

* DAC REFERENCE START-UP
* VBDAC carries the gates of the whole unit array, about 6 pF, and 160 nA alone takes tens of us
* to pull it down. The replica leg compares 8 units against 40 nA, so VPULL stays low, and the
* 5 uA pull-down runs, until the units carry half their final current.
XMKR VPULL VBDAC VDD VDD sg13_hv_pmos w=4u l=40u ng=8    ; 8 units, about 80 nA when settled
XMKS1 VPULL IBIAS NKS1 VSS sg13_hv_nmos w=0.5u l=16u     ; four of 0.5/16 in series, 40 nA
XMKS2 NKS1 IBIAS NKS2 VSS sg13_hv_nmos w=0.5u l=16u
XMKS3 NKS2 IBIAS NKS3 VSS sg13_hv_nmos w=0.5u l=16u
XMKS4 NKS3 IBIAS VSS VSS sg13_hv_nmos w=0.5u l=16u
XMKP NKICK VPULL VBDAC VDD sg13_hv_pmos w=1u l=0.5u      ; off once VPULL rises to VDD
XMKN NKICK IBIAS VSS VSS sg13_hv_nmos w=2u l=2u          ; limits the pull-down to about 5 uA

* WIRE LOADS
XCP1 VBP VSS cparasitic c=60f
XCP2 VCASN VSS cparasitic c=60f
XCP3 VBDAC VDD cparasitic c=40f
.ends
