.subckt ina_bias VDD VSS IBIAS VBP VCASN VBDAC

* PROTECTION DIVIDER
* Alive from VDD alone, so every cascode and clamp below has a gate voltage before IBIAS
* arrives. VH, VM and VL sit near 3/4, 1/2 and 1/4 of VDD.
XMS0 VH VH VDD VDD sg13_hv_pmos w=4u l=1u   ; 1.6 uA at tt, 19 nA at slow_cold
XMS1 VH VH VM VSS sg13_hv_nmos w=4u l=1u
XMS2 VM VM VL VSS sg13_hv_nmos w=4u l=1u
XMS3 VL VL VSS VSS sg13_hv_nmos w=4u l=1u

* NMOS REFERENCE
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=2  ; diode for the 10 uA input
XMN1 NB1 IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=2    ; 10 uA into the PMOS reference
XMN1C VBP VH NB1 VSS sg13_hv_nmos w=4u l=1u           ; keeps XMN1's gate-drain voltage low while IBIAS is absent

* PMOS REFERENCE
* One finger of 4u/1u carries 2.5 uA, so every op-amp current source is a whole number of fingers
XMP0 VBP VBP VDD VDD sg13_hv_pmos w=16u l=1u ng=4

* CASCODE BIAS
* Long, narrow diode, so VCASN sits an NMOS threshold plus about 0.55 V above VSS and tracks the loads
XMPC NPC VBP VDD VDD sg13_hv_pmos w=4u l=1u           ; one finger, 2.5 uA
XMPCC VCASN VL NPC VDD sg13_hv_pmos w=4u l=1u         ; guard, holds NPC above 1.3 V without IBIAS
XMNC VCASN VCASN VSS VSS sg13_hv_nmos w=0.6u l=6u

* GM REPLICA
* A copy of A1's input stage whose gates sit 14 mV apart, 5 uA from IBIAS across rppd and rhigh.
* The difference of its drain currents is gm1 times IBIAS R, so the DAC's correction N Iu / gm1
* follows IBIAS R. The tail comes from VBP and the gates sit at a fixed voltage, as in A1, so the
* replica's gm also follows A1's with VDD and the correction holds against the supply even though
* the current into XMPD moves by about 2 %/V.
XMRT NRT VBP VDD VDD sg13_hv_pmos w=32u l=1u ng=8      ; as A1's tail, 20 uA
XMRTC RTAIL VL NRT NRT sg13_hv_pmos w=32u l=1u ng=8    ; in triode, keeps XMRT's drain up without IBIAS
XMR1 RD1 RG1 RTAIL RTAIL sg13_hv_pmos w=640u l=2u ng=80 ; as A1's M1, well on the common source
XMR2 RD2 RG2 RTAIL RTAIL sg13_hv_pmos w=640u l=2u ng=80 ; as M1
XMRP NRP VBP VDD VDD sg13_hv_pmos w=12u l=1u ng=3      ; 7.5 uA feeds the gate string
XMRPC RG2 VL NRP VDD sg13_hv_pmos w=12u l=1u ng=3      ; guard, as XMPCC
XMRB RG2 RG2 VSS VSS sg13_hv_nmos w=0.6u l=6u          ; takes the 2.5 uA left over, RG2 near 1.36 V as VCASN
XRH RG2 RGH VSS rhigh w=4u l=0.5u                      ; about 210 ohm at -2300 ppm/K cancels rppd's +170 ppm/K
XR1 RGH RG1 VSS rppd w=2u l=38.42u                     ; two of the gain network's 5 kohm unit in parallel
XR2 RGH RG1 VSS rppd w=2u l=38.42u
XMRS RG1 IBIAS VSS VSS sg13_hv_nmos w=2u l=2u          ; one finger of the input diode, 5 uA

* DIFFERENCE
* Cascoded mirrors hold both bottom rows at one drain voltage, so ID1 - ID2 is not lost in the
* mirror's output conductance. XMC runs at the density of XMB.
XMBC RD2 VCASN NB VSS sg13_hv_nmos w=11.2u l=1u ng=2
XMB NB RD2 VSS VSS sg13_hv_nmos w=11.2u l=10u ng=2     ; 112 um2 a device, mismatch near 2 % of ID1 - ID2
XMBMC RD1 VCASN NBM VSS sg13_hv_nmos w=11.2u l=1u ng=2
XMBM NBM RD2 VSS VSS sg13_hv_nmos w=11.2u l=10u ng=2   ; as XMB
XMCC RD1 VCASN NC VSS sg13_hv_nmos w=4u l=1u ng=2
XMC NC RD1 VSS VSS sg13_hv_nmos w=4u l=10u ng=4        ; ID1 - ID2, about 2.9 uA
XMD ND1 RD1 VSS VSS sg13_hv_nmos w=5u l=10u ng=5       ; 1.25 times XMC, the 3.6 uA of the DAC reference
XMDC1 ND2 VCASN ND1 VSS sg13_hv_nmos w=5u l=1u ng=2    ; as XMCC, so ND1 sits at NC
XMDC2 VBDAC VH ND2 VSS sg13_hv_nmos w=6u l=1u ng=2     ; shields XMDC1 while VCASN is absent

* DAC REFERENCE
* About 14 nA a unit as in the DAC. The reference diode is twice the array it drives, so VBDAC
* settles in a few unit time constants rather than tens.
XMPD VBDAC VBDAC VDD VDD sg13_hv_pmos w=128u l=40u ng=256 ; 256 units side by side

* DAC REFERENCE START-UP
* The replica leg compares 8 units against 1/28.8 of XMC's current, so VPULL stays low, and the
* pull-down runs, until the units carry about 84 % of their final current at every corner. The
* pull-down is held to a quarter of IBIAS: with 10 uA it released early while IBIAS ramped, came
* back near the end of the ramp and overshot VBDAC by 100 mV, and VBDAC took 5.4 us to settle at
* fast_hot.
* XMKF holds VPULL's low level near VM less a threshold, so XMKP never sees the whole supply
* when IBIAS arrives late.
XMKR VPULL VBDAC VDD VDD sg13_hv_pmos w=4u l=40u ng=8    ; 8 units
XMKF VDD VM VPULL VSS sg13_hv_nmos w=1u l=1u             ; clamp, stronger than the stack
XMKS0 VPULL VM NKS0 VSS sg13_hv_nmos w=1u l=1u           ; guard for the stack
XMKS1 NKS0 RD1 NKS1 VSS sg13_hv_nmos w=1.25u l=22.5u      ; four in series, 1/28.8 of XMC's W/L, 28 um2 each
XMKS2 NKS1 RD1 NKS2 VSS sg13_hv_nmos w=1.25u l=22.5u
XMKS3 NKS2 RD1 NKS3 VSS sg13_hv_nmos w=1.25u l=22.5u
XMKS4 NKS3 RD1 VSS VSS sg13_hv_nmos w=1.25u l=22.5u
XMKP NKP VPULL VBDAC VDD sg13_hv_pmos w=1u l=0.5u        ; off once VPULL rises to VDD
XMKC NKICK VL NKP VDD sg13_hv_pmos w=4u l=0.5u           ; wide, so it still conducts as VBDAC nears its final value cold
XMKNC NKN VH NKICK VSS sg13_hv_nmos w=4u l=1u            ; guard for XMKN
XMKN NKN IBIAS VSS VSS sg13_hv_nmos w=1u l=2u            ; limits the pull-down to 2.5 uA

* WIRE LOADS
XCP1 VBP VSS cparasitic c=60f
XCP2 VCASN VSS cparasitic c=60f
XCP3 VBDAC VDD cparasitic c=40f
.ends
