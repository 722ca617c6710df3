.subckt ina_opamp_in VDD VSS INP INN OUT VBP VCASN TRIMP TRIMN

* TAIL AND INPUT PAIR
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=24u l=1u ng=6        ; 6 x 2.5 uA = 15 uA
* Wells on the common source, so the pair keeps its threshold at the top of the common-mode range
XM1 MIR INN TAIL TAIL sg13_hv_pmos w=56u l=1.4u ng=8     ; 78 um2 for offset, gm near 100 uS at 7.5 uA
XM2 OUT1 INP TAIL TAIL sg13_hv_pmos w=56u l=1.4u ng=8    ; as M1

* CASCODED LOAD
XM3 TRIMP MIR VSS VSS sg13_hv_nmos w=5.6u l=5u           ; 28 um2 at 0.4 V overdrive, keeps the load's offset below the pair's
XM4 TRIMN MIR VSS VSS sg13_hv_nmos w=5.6u l=5u           ; as M3
XM3C MIR VCASN TRIMP VSS sg13_hv_nmos w=20u l=0.5u ng=4  ; wide for gmc, near weak inversion
XM4C OUT1 VCASN TRIMN VSS sg13_hv_nmos w=20u l=0.5u ng=4 ; as M3C

* SECOND STAGE
XM5 OUT OUT1 VSS VSS sg13_hv_nmos w=10u l=1u ng=2        ; 0.48 mS, holds OUT1 about 0.3 V above TRIMN
XM6 OUT VBP VDD VDD sg13_hv_pmos w=160u l=1u ng=40       ; 40 x 2.5 uA = 100 uA

* COMPENSATION
XCC OUT TRIMN cap_cmim w=25.8u l=25.8u                   ; 1.0 pF, crossover near 12 MHz in the follower loop
* Damps the pole pair of the current buffer, which alone would sit near zeta = 0.3
XC1 OUT1 VSS cap_cmim w=23u l=23u                        ; 0.8 pF
.ends
