.subckt ina_opamp_out VDD VSS INP INN OUT VBP VCASN

* INPUT STAGE
* M0 and MTOP are long so that their currents barely follow VDD. M4 sinks 1.5 times M3's current
* while MTOP's drain follows VDD, so a quarter of any change of the tail current with VDD reaches
* FIRST, and only a long M0 keeps that change small.
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=192u l=8u ng=8         ; 8 fingers, 11.6 uA
XM1 MIRROR INN TAIL TAIL sg13_hv_pmos w=56u l=1.5u ng=8    ; 84 um2 for flicker noise, near weak inversion
XM2 FIRST INP TAIL TAIL sg13_hv_pmos w=56u l=1.5u ng=8     ; matches M1

* DEGENERATED CASCODED LOAD
* M4 is three units to M3's two. It sinks the output-side half of the tail and MTOP's current, which
* M1 steers, so the whole tail and MTOP are free to lift FIRST when OUT must fall.
* M3 and M4 stand on 0.22 V of rppd, which divides their gm and their flicker noise at the input by
* about 4. The drop replaces overdrive, so MIRROR stays where M3C needs it at fast_hot, and M3
* keeps 0.14 V above its saturation voltage at slow_cold.
XM3C MIRROR VCASN MIRROR_LOW VSS sg13_hv_nmos w=20u l=0.5u ng=4 ; 5.8 uA
XM4C FIRST VCASN AHUJA VSS sg13_hv_nmos w=30u l=0.5u ng=6       ; 1.5 times M3C, gmc about 240 uS
XM3 MIRROR_LOW MIRROR S3 VSS sg13_hv_nmos w=9.6u l=2u ng=2
XM4 AHUJA MIRROR S4 VSS sg13_hv_nmos w=14.4u l=2u ng=3          ; three units of M3's two
XR3A S3 R3A VSS rppd w=1u l=49u                                  ; three units, 38 kohm
XR3B R3A R3B VSS rppd w=1u l=49u
XR3C R3B VSS VSS rppd w=1u l=49u
XR4A S4 R4A VSS rppd w=1u l=49u                                  ; two units, as the mirror ratio
XR4B R4A VSS VSS rppd w=1u l=49u

* CLASS-AB CONTROL
* The floating pair carries MTOP's current from GATEP to FIRST and holds the two output gates a
* translinear step apart, so the output devices' current follows the replica below.
XMTOP GATEP VBP VDD VDD sg13_hv_pmos w=48u l=8u ng=2       ; two fingers of M0, a quarter of the tail
XMABN GATEP BIASN FIRST VSS sg13_hv_nmos w=3u l=1u          ; three quarters of MRNC, 1.3 uA
XMABP FIRST BIASP GATEP VDD sg13_hv_pmos w=3u l=1u          ; three quarters of MRPC

* REPLICA
* Each stack copies one output device and its half of the floating pair, so MN and MP carry about
* ten times the stack's 2.5 uA at every corner.
XMBN BIASN VBP VDD VDD sg13_hv_pmos w=4u l=1u               ; one finger, 2.5 uA
XMRNC BIASN BIASN NSTACK VSS sg13_hv_nmos w=4u l=1u          ; replica of MABN
XMRN NSTACK NSTACK VSS VSS sg13_hv_nmos w=1u l=2u            ; an eighth of MN
XMBP BIASP NSTACK VSS VSS sg13_hv_nmos w=1u l=2u             ; as MRN, 2.5 uA for the PMOS stack
XMRPC BIASP BIASP PSTACK VDD sg13_hv_pmos w=4u l=1u          ; replica of MABP
XMRP PSTACK PSTACK VDD VDD sg13_hv_pmos w=4u l=1u            ; an eighth of MP

* OUTPUT STAGE
XMN OUT FIRST VSS VSS sg13_hv_nmos w=8u l=2u ng=8            ; 0.35 V overdrive at 25 uA keeps FIRST near 0.9 V, above M4C's saturation
XMP OUT GATEP VDD VDD sg13_hv_pmos w=32u l=1u ng=8           ; moderate inversion, small enough for MTOP to turn it off after a kick
* MCLAMP stays off at rest, since PSTACK sits at GATEP's own level. When a kick pulls GATEP more than
* about 0.9 V lower it feeds GATEP from VDD, which limits MP's current and lets MTOP turn MP off
* again before OUT overshoots.
XMCLAMP VDD PSTACK GATEP VSS sg13_hv_nmos w=32u l=1u ng=8

* COMPENSATION
XCC OUT AHUJA cap_cmim w=25.9u l=25.9u                       ; 1.0 pF, crossover 6.9 to 7.8 MHz in the loop
* CIN tops up INN's capacitance to ground so that the R1 R2 divider is compensated against the
* 0.6 pF across R2. Without it, a kick at OUT leaves a tail on OUT with R2 C2's 60 ns time
* constant. M1's gate carries most of that capacitance, so CIN must shrink when the pair grows.
XCIN INN VSS cap_cmim w=11u l=11u                            ; 0.18 pF
* CINP matches CIN on the other input. With CIN alone a common-mode input reached INN and INP
* through unequal dividers, and the CMRR fell to 37 dB at 1 MHz.
XCINP INP VSS cap_cmim w=11u l=11u                           ; as CIN

* WIRE LOADS
XCP1 FIRST VSS cparasitic c=20f
XCP2 AHUJA VSS cparasitic c=20f
XCP3 GATEP VSS cparasitic c=20f
.ends
