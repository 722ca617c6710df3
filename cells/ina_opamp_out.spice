.subckt ina_opamp_out VDD VSS INP INN OUT VBP VCASN

* INPUT STAGE
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=16u l=1u ng=4          ; 4 fingers, 10 uA
XM1 MIRROR INN TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4      ; 5 uA at the density of the old 80u pair at 10 uA, so the same headroom
XM2 FIRST INP TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4       ; matches M1

* CASCODED LOAD
* M4 is four copies of M3. It sinks the output-side half of the tail and the class-AB control's
* 15 uA, which M1 steers, so the whole 20 uA is free to lift FIRST when OUT must fall.
XM3C MIRROR VCASN MIRROR_LOW VSS sg13_hv_nmos w=10u l=0.5u ng=2 ; 5 uA
XM4C FIRST VCASN AHUJA VSS sg13_hv_nmos w=40u l=0.5u ng=8       ; four copies of M3C, gmc about 410 uS
XM3 MIRROR_LOW MIRROR VSS VSS sg13_hv_nmos w=1.5u l=2.5u       ; 0.34 V overdrive, short so the mirror pole stays near 50 MHz
XM4 AHUJA MIRROR VSS VSS sg13_hv_nmos w=6u l=2.5u ng=4         ; four copies of M3

* CLASS-AB CONTROL
* The floating pair carries MTOP's current from GATEP to FIRST and holds the two output gates a
* translinear step apart, so the output devices' current follows the replica below.
XMTOP GATEP VBP VDD VDD sg13_hv_pmos w=24u l=1u ng=6         ; 6 fingers, 15 uA, three times the replica's current
XMABN GATEP BIASN FIRST VSS sg13_hv_nmos w=12u l=1u ng=3     ; three copies of MRNC at half of MTOP's current
XMABP FIRST BIASP GATEP VDD sg13_hv_pmos w=12u l=1u ng=3     ; three copies of MRPC

* REPLICA
* Each stack copies one output device and its half of the floating pair at an eighth and a third of
* their current, so MN and MP carry eight times the stack's 2.5 uA at every corner.
XMBN BIASN VBP VDD VDD sg13_hv_pmos w=4u l=1u               ; one finger, 2.5 uA
XMRNC BIASN BIASN NSTACK VSS sg13_hv_nmos w=4u l=1u          ; as MABN
XMRN NSTACK NSTACK VSS VSS sg13_hv_nmos w=1u l=2u            ; an eighth of MN
XMBP BIASP NSTACK VSS VSS sg13_hv_nmos w=1u l=2u             ; as MRN, 2.5 uA for the PMOS stack
XMRPC BIASP BIASP PSTACK VDD sg13_hv_pmos w=4u l=1u          ; as MABP
XMRP PSTACK PSTACK VDD VDD sg13_hv_pmos w=8u l=1u ng=2       ; an eighth of MP

* OUTPUT STAGE
XMN OUT FIRST VSS VSS sg13_hv_nmos w=8u l=2u ng=8            ; 0.33 V overdrive at 20 uA keeps FIRST near 0.9 V, above M4C's saturation
XMP OUT GATEP VDD VDD sg13_hv_pmos w=64u l=1u ng=16          ; moderate inversion at 20 uA for gm, short for a small GATEP
* MCLAMP stays off at rest, since PSTACK sits at GATEP's own level. When the kick pulls GATEP more than
* about 0.9 V lower it feeds GATEP from VDD, which limits MP to a few hundred uA and lets it turn
* off again before OUT overshoots.
XMCLAMP VDD PSTACK GATEP VSS sg13_hv_nmos w=8u l=1u ng=2

* FLOOR
* Before IBIAS arrives every gate of A3 drifts on leakage, and at fast_hot GATEP sinks far enough
* for MP to lift OUT to VDD while FIRST sits near 0.2 V, which puts 3.4 V across MN's gate and drain.
* The divider holds FLOOR at VDD/4 from VDD alone, and MFLOOR keeps FIRST near 0.4 V until the bias
* arrives. Biased, FIRST rests above FLOOR at every corner, so MFLOOR is off.
XMD1 DIVIDE1 DIVIDE1 VDD VDD sg13_hv_pmos w=0.5u l=20u            ; tens of nA at most
XMD2 DIVIDE2 DIVIDE2 DIVIDE1 DIVIDE1 sg13_hv_pmos w=0.5u l=20u
XMD3 FLOOR FLOOR DIVIDE2 DIVIDE2 sg13_hv_pmos w=0.5u l=20u
XMD4 VSS VSS FLOOR FLOOR sg13_hv_pmos w=0.5u l=20u
XMFLOOR VDD FLOOR FIRST VSS sg13_hv_nmos w=2u l=1u

* COMPENSATION
XCC OUT AHUJA cap_cmim w=33.7u l=33.7u                       ; 1.7 pF, crossover 6.4 to 7.2 MHz in the loop
* CIN brings INN's capacitance to ground up to about R2's 0.6 pF, so the R1 R2 divider is
* compensated. Without it, a kick at OUT leaves a tail on OUT with R2 C2's 60 ns time constant.
XCIN INN VSS cap_cmim w=16u l=16u                            ; 0.38 pF

* WIRE LOADS
XCP1 FIRST VSS cparasitic c=20f
XCP2 AHUJA VSS cparasitic c=20f
XCP3 GATEP VSS cparasitic c=20f
.ends
