* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u

* REFERENCE AND SOURCE IMPEDANCES
VREF ref_src 0 {vdd/2}
RREF ref_src ref 50
RINP inp_src inp 1k
RINN inn_src inn 1k

* AMPLIFIER FROM ITS BLOCKS
XBIAS vdd 0 ibias vbp vcasn vbdac ina_bias
XA1 vdd 0 inp a1inn_amp a1out vbp vcasn a1trimp a1trimn ina_opamp_in
XA2 vdd 0 inn a2inn_amp a2out vbp vcasn a2trimp a2trimn ina_opamp_in
XA3 vdd 0 a3inp a3inn_amp out vbp vcasn ina_opamp_out
XNET a1out a1inn a2inn a2out a3inn a3inp out ref 0 ina_resistors
XDAC vdd vddd 0 vbdac 0 0 0 0 0 0 0 a1trimp a1trimn ina_trim_dac
XCA2P a2trimp 0 cap_cmim w=5.66u l=5.66u
XCA2N a2trimn 0 cap_cmim w=5.66u l=5.66u
XCP1 a1trimp 0 cparasitic c=60f
XCP2 a1trimn 0 cparasitic c=60f
XCP5 a2trimp 0 cparasitic c=60f
XCP6 a2trimn 0 cparasitic c=60f
XCP3 vbp 0 cparasitic c=80f
XCP4 vcasn 0 cparasitic c=80f
XLOAD out 0 cap_cmim w=57.7u l=57.7u  ; 5 pF

* STARTING POINT
* the fixture's nodesets at each corner, on the blocks' nodes here (see benches/fixture.spice)
.include benches/loop_nodesets.spice

* BREAKS
* VBREAKn sets v(amplifier side) - v(network side); IBREAKn injects into the network side
VBREAK1 a1inn_amp a1inn dc 0 ac 0
VBREAK2 a2inn_amp a2inn dc 0 ac 0
VBREAK3 a3inn_amp a3inn dc 0 ac 0
IBREAK1 0 a1inn dc 0 ac 0
IBREAK2 0 a2inn dc 0 ac 0
IBREAK3 0 a3inn dc 0 ac 0
