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
* 2.5 uA into 256 units in parallel, about 10 nA a unit as in the DAC. The reference diode is
* twice the array it drives, so VBDAC settles in a few unit time constants rather than tens: with
* 1.25 uA into 128 units it settled 5.6 us after IBIAS at slow_cold on the extracted array.
XMND VBDAC IBIAS VSS VSS sg13_hv_nmos w=4u l=8u          ; W/L of 1/4 of the input diode
XMPD VBDAC VBDAC VDD VDD sg13_hv_pmos w=128u l=40u ng=256 ; 256 units side by side

* DAC REFERENCE START-UP
* The replica leg compares 8 units against about 62 nA, so VPULL stays low, and the 10 uA
* pull-down runs, until the units carry 80 % of their final current. The PMOS cascode, its gate
* on IBIAS, holds the switch's drain above 0.9 V when it is off, so the switch's gate-drain
* voltage stays inside the HV rating at 3.6 V.
XMKR VPULL VBDAC VDD VDD sg13_hv_pmos w=4u l=40u ng=8    ; 8 units, about 80 nA when settled
XMKS1 VPULL IBIAS NKS1 VSS sg13_hv_nmos w=0.5u l=10u     ; four of 0.5/10 in series, 62 nA
XMKS2 NKS1 IBIAS NKS2 VSS sg13_hv_nmos w=0.5u l=10u
XMKS3 NKS2 IBIAS NKS3 VSS sg13_hv_nmos w=0.5u l=10u
XMKS4 NKS3 IBIAS VSS VSS sg13_hv_nmos w=0.5u l=10u
XMKP NKP VPULL VBDAC VDD sg13_hv_pmos w=1u l=0.5u        ; off once VPULL rises to VDD
XMKC NKICK IBIAS NKP VDD sg13_hv_pmos w=4u l=0.5u        ; wide, so it still conducts as VBDAC nears its final value cold
XMKN NKICK IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=2     ; limits the pull-down to 10 uA

* WIRE LOADS
XCP1 VBP VSS cparasitic c=60f
XCP2 VCASN VSS cparasitic c=60f
XCP3 VBDAC VDD cparasitic c=40f
.ends
