.subckt ina_opamp_in VDD VSS INP INN OUT VBP VCASN TRIMP TRIMN

* TAIL AND INPUT PAIR
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=32u l=1u ng=8        ; 8 x 2.5 uA = 20 uA
* Wells on the common source, so the pair keeps its threshold at the top of the common-mode range
XM1 MIR INN TAIL TAIL sg13_hv_pmos w=640u l=2u ng=80     ; 1280 um2 for flicker noise, gm near 210 uS
XM2 OUT1 INP TAIL TAIL sg13_hv_pmos w=640u l=2u ng=80    ; as M1

* DEGENERATED LOAD
* Each bottom device stands on 20 kohm of rppd, so its gm is divided by about 3.1 and so is its
* flicker noise at the input. That drop leaves M3 and M4 only about 0.1 V out of triode at
* slow_cold under the shared VCASN.
XM3C MIR VCASN TRIMP VSS sg13_hv_nmos w=40u l=0.5u ng=8  ; near weak inversion, gmc near 280 uS
XM4C OUT1 VCASN TRIMN VSS sg13_hv_nmos w=40u l=0.5u ng=8 ; as M3C
XM3 TRIMP MIR S3 VSS sg13_hv_nmos w=80u l=10u ng=16
XM4 TRIMN MIR S4 VSS sg13_hv_nmos w=80u l=10u ng=16      ; as M3
XR3A S3 R3A VSS rppd w=2u l=38.42u                       ; four units of the gain network
XR3B R3A R3B VSS rppd w=2u l=38.42u
XR3C R3B R3C VSS rppd w=2u l=38.42u
XR3D R3C VSS VSS rppd w=2u l=38.42u
XR4A S4 R4A VSS rppd w=2u l=38.42u                       ; as R3
XR4B R4A R4B VSS rppd w=2u l=38.42u
XR4C R4B R4C VSS rppd w=2u l=38.42u
XR4D R4C VSS VSS rppd w=2u l=38.42u

* SECOND STAGE
XM5 OUT OUT1 VSS VSS sg13_hv_nmos w=6u l=1.5u ng=2       ; holds OUT1 about 0.3 V above TRIMN
XM6 OUT VBP VDD VDD sg13_hv_pmos w=48u l=1u ng=12        ; 12 x 2.5 uA = 30 uA

* COMPENSATION
XCC OUT TRIMN cap_cmim w=36.5u l=36.5u                   ; 2.0 pF
* Holds OUT1 down while VDD ramps without IBIAS. Left to the pair's drain capacitance, OUT1 kept
* about 1 V, M5 pulled OUT to VSS and M6 saw 3.19 V from gate to drain at 3.6 V.
XC1 OUT1 VSS cap_cmim w=14.1u l=14.1u                    ; 0.3 pF
.ends
