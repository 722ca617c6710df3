.subckt ina_opamp_out VDD VSS INP INN OUT VBP VCASN

* INPUT STAGE
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=16u l=1u ng=4
XM1 MIRROR INN TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4
XM2 FIRST INP TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4

* CASCODED LOAD
XM3C MIRROR VCASN MIRROR_LOW VSS sg13_hv_nmos w=10u l=0.5u ng=2
XM4C FIRST VCASN AHUJA VSS sg13_hv_nmos w=40u l=0.5u ng=8
XM3 MIRROR_LOW MIRROR VSS VSS sg13_hv_nmos w=1.5u l=2.5u
XM4 AHUJA MIRROR VSS VSS sg13_hv_nmos w=6u l=2.5u ng=4

* CLASS-AB CONTROL
XMTOP GATEP VBP VDD VDD sg13_hv_pmos w=24u l=1u ng=6
XMABN GATEP BIASN FIRST VSS sg13_hv_nmos w=12u l=1u ng=3
XMABP FIRST BIASP GATEP VDD sg13_hv_pmos w=12u l=1u ng=3

* REPLICA
XMBN BIASN VBP VDD VDD sg13_hv_pmos w=4u l=1u
XMRNC BIASN BIASN NSTACK VSS sg13_hv_nmos w=4u l=1u
XMRN NSTACK NSTACK VSS VSS sg13_hv_nmos w=1u l=2u
XMBP BIASP NSTACK VSS VSS sg13_hv_nmos w=1u l=2u
XMRPC BIASP BIASP PSTACK VDD sg13_hv_pmos w=4u l=1u
XMRP PSTACK PSTACK VDD VDD sg13_hv_pmos w=8u l=1u ng=2

* OUTPUT STAGE
XMN OUT FIRST VSS VSS sg13_hv_nmos w=8u l=2u ng=8
XMP OUT GATEP VDD VDD sg13_hv_pmos w=64u l=1u ng=16
XMCLAMP VDD PSTACK GATEP VSS sg13_hv_nmos w=8u l=1u ng=2

* COMPENSATION
XCC OUT AHUJA cap_cmim w=33.7u l=33.7u
XCIN INN VSS cap_cmim w=16u l=16u

* WIRE LOADS
XCP1 FIRST VSS cparasitic c=20f
XCP2 AHUJA VSS cparasitic c=20f
XCP3 GATEP VSS cparasitic c=20f
.ends
