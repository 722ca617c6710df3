.subckt inner A B VDD
XMP A B VDD VDD sg13_hv_pmos w=1u l=1u
XMN A B 0 0 sg13_hv_nmos w=1u l=1u
.ends
.subckt outer IN OUT VDD
XI1 IN MID VDD inner
XI2 MID OUT VDD inner
XC1 OUT 0 cap_cmim w=5u l=5u
.ends
XTOP in out vdd outer
