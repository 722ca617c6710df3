.subckt ina_opamp_out VDD VSS INP INN OUT VBP VCASN

* INPUT STAGE
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=32u l=1u ng=8             ; 8 fingers, 20 uA
XM1 MIRROR INN TAIL TAIL sg13_hv_pmos w=80u l=1u ng=8         ; W/L 80, near weak inversion for input headroom
XM2 FIRST INP TAIL TAIL sg13_hv_pmos w=80u l=1u ng=8          ; matches M1

* CASCODED LOAD
* The cascodes are wide so that gmc stays above twice gm1 and the current buffer keeps its pole pair high.
XM3C MIRROR VCASN MIRROR_LOW VSS sg13_hv_nmos w=20u l=0.5u ng=4 ; gmc about 250 uS at 10 uA
XM4C FIRST VCASN AHUJA VSS sg13_hv_nmos w=20u l=0.5u ng=4       ; matches M3C
XM3 MIRROR_LOW MIRROR VSS VSS sg13_hv_nmos w=6u l=5u           ; 30 um2, 0.35 V overdrive keeps the cascodes saturated
XM4 AHUJA MIRROR VSS VSS sg13_hv_nmos w=6u l=5u                ; matches M3

* OUTPUT STAGE
XM5 OUT FIRST VSS VSS sg13_hv_nmos w=60u l=5u ng=10            ; ten copies of M4 for 10x its current
XM6 OUT VBP VDD VDD sg13_hv_pmos w=160u l=1u ng=40             ; 40 fingers, 100 uA

* COMPENSATION
XCC OUT AHUJA cap_cmim w=44u l=44u                             ; 2.9 pF, crossover 4 to 5 MHz in the loop
* C1 brings the current buffer's pole pair to a damping of about 0.55. Without it the pair sits near 0.44.
XC1 FIRST VSS cap_cmim w=20u l=20u                             ; 0.6 pF

* WIRE LOADS
XCP1 FIRST VSS cparasitic c=20f
XCP2 AHUJA VSS cparasitic c=20f
.ends
