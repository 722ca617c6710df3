.subckt ina_opamp_out VDD VSS INP INN OUT VBP VCASN

* INPUT STAGE
* M0 and MTOP are long so that their currents barely follow VDD. M4 sinks 1.5 times M3's current
* while MTOP's drain follows VDD, so a quarter of any change of the tail current with VDD reaches
* FIRST, and only a long M0 keeps that change small.
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=128u l=8u ng=4         ; 4 fingers, 7.7 uA
XM1 MIRROR INN TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4      ; near weak inversion for input headroom
XM2 FIRST INP TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4       ; matches M1

* CASCODED LOAD
* M4 is three units to M3's two. It sinks the output-side half of the tail and MTOP's current, which
* M1 steers, so the whole tail and MTOP are free to lift FIRST when OUT must fall.
XM3C MIRROR VCASN MIRROR_LOW VSS sg13_hv_nmos w=20u l=0.5u ng=4 ; 3.9 uA
XM4C FIRST VCASN AHUJA VSS sg13_hv_nmos w=30u l=0.5u ng=6       ; 1.5 times M3C, gmc about 170 uS
XM3 MIRROR_LOW MIRROR VSS VSS sg13_hv_nmos w=2u l=2.5u ng=2    ; 0.33 V overdrive keeps M3C saturated at fast_hot
XM4 AHUJA MIRROR VSS VSS sg13_hv_nmos w=3u l=2.5u ng=3         ; three units of M3's two

* CLASS-AB CONTROL
* The floating pair carries MTOP's current from GATEP to FIRST and holds the two output gates a
* translinear step apart, so the output devices' current follows the replica below.
XMTOP GATEP VBP VDD VDD sg13_hv_pmos w=32u l=8u            ; one finger of M0, a quarter of the tail
XMABN GATEP BIASN FIRST VSS sg13_hv_nmos w=2u l=1u          ; half of MRNC, 0.9 uA
XMABP FIRST BIASP GATEP VDD sg13_hv_pmos w=2u l=1u          ; half of MRPC

* REPLICA
* Each stack copies one output device and its half of the floating pair, so MN and MP carry about
* ten times the stack's 2.5 uA at every corner.
XMBN BIASN VBP VDD VDD sg13_hv_pmos w=4u l=1u               ; one finger, 2.5 uA
XMRNC BIASN BIASN NSTACK VSS sg13_hv_nmos w=4u l=1u          ; as MABN
XMRN NSTACK NSTACK VSS VSS sg13_hv_nmos w=1u l=2u            ; an eighth of MN
XMBP BIASP NSTACK VSS VSS sg13_hv_nmos w=1u l=2u             ; as MRN, 2.5 uA for the PMOS stack
XMRPC BIASP BIASP PSTACK VDD sg13_hv_pmos w=4u l=1u          ; as MABP
XMRP PSTACK PSTACK VDD VDD sg13_hv_pmos w=4u l=1u            ; an eighth of MP

* OUTPUT STAGE
XMN OUT FIRST VSS VSS sg13_hv_nmos w=8u l=2u ng=8            ; 0.35 V overdrive at 25 uA keeps FIRST near 0.9 V, above M4C's saturation
XMP OUT GATEP VDD VDD sg13_hv_pmos w=32u l=1u ng=8           ; moderate inversion, small enough for MTOP to turn it off after a kick
* MCLAMP stays off at rest, since PSTACK sits at GATEP's own level. When a kick pulls GATEP more than
* about 0.9 V lower it feeds GATEP from VDD, which limits MP's current and lets MTOP turn MP off
* again before OUT overshoots.
XMCLAMP VDD PSTACK GATEP VSS sg13_hv_nmos w=32u l=1u ng=8

* COMPENSATION
XCC OUT AHUJA cap_cmim w=21.9u l=21.9u                       ; 0.72 pF, crossover 6.3 to 7.1 MHz in the loop
* CIN brings INN's capacitance to ground up to about R2's 0.6 pF, so the R1 R2 divider is
* compensated. Without it, a kick at OUT leaves a tail on OUT with R2 C2's 60 ns time constant.
XCIN INN VSS cap_cmim w=16u l=16u                            ; 0.38 pF

* WIRE LOADS
XCP1 FIRST VSS cparasitic c=20f
XCP2 AHUJA VSS cparasitic c=20f
XCP3 GATEP VSS cparasitic c=20f
.ends
