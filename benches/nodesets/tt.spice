* STARTING POINT AT TT
* Written by hand, near the nominal part at code 0, 27 C, VD at 0. From these nodesets Newton
* alone takes about 20 iterations at tt (any code, 27 to 105 C, VD at 0). They help only under the default solver, since an op under
* KLU steps even from the exact solution. NKP sits between two devices that are off once the
* reference has started, so it needs one of its own. A1 and A2 need their first-stage outputs
* as well: without them the degenerated loads start far from their point and the op steps.
.nodeset v(ibias)=0.918 v(xdut.vbp)={vdd-0.833} v(xdut.vcasn)=1.36
.nodeset v(xdut.vbdac)={vdd-0.910} v(xdut.xbias.vpull)={vdd-0.165} v(xdut.xbias.nkp)=1.315 v(xdut.xbias.nkick)=0
.nodeset v(xdut.xbias.nkn)=0 v(xdut.xbias.nks0)=0.749 v(xdut.xbias.nks1)=0.164 v(xdut.xbias.nks2)=0.093 v(xdut.xbias.nks3)=0.042
.nodeset v(xdut.xbias.vh)={vdd-0.778} v(xdut.xbias.vm)=1.512 v(xdut.xbias.vl)=0.671 v(xdut.xbias.nb1)=1.38
.nodeset v(xdut.xbias.npc)=2.011 v(xdut.xbias.nrp)=2.011 v(xdut.xbias.nrt)=1.994 v(xdut.xbias.rtail)=1.972
.nodeset v(xdut.xbias.rg1)=1.338 v(xdut.xbias.rgh)=1.351 v(xdut.xbias.rg2)=1.352 v(xdut.xbias.rd1)=1.008 v(xdut.xbias.rd2)=0.996
.nodeset v(xdut.xbias.nb)=0.493 v(xdut.xbias.nbm)=0.495 v(xdut.xbias.nc)=0.508 v(xdut.xbias.nd1)=0.512 v(xdut.xbias.nd2)=1.493
.nodeset v(xdut.xdac.com0)=1.314 v(xdut.xdac.com1)=1.314 v(xdut.xdac.com2)=1.313 v(xdut.xdac.com3)=1.312
.nodeset v(xdut.xdac.com4)=1.312 v(xdut.xdac.com5)=1.312 v(xdut.xdac.com6)=1.312
.nodeset v(xdut.xa1.tail)={vdd/2+0.627} v(xdut.xa1.mir)=1.026 v(xdut.a1trimp)=0.591 v(xdut.a1trimn)=0.586
.nodeset v(xdut.xa1.s3)=0.221 v(xdut.xa1.s4)=0.221 v(xdut.xa1.out1)=0.822
.nodeset v(xdut.xa2.tail)={vdd/2+0.627} v(xdut.xa2.mir)=0.995 v(xdut.a2trimp)=0.590 v(xdut.a2trimn)=0.586
.nodeset v(xdut.xa2.s3)=0.204 v(xdut.xa2.s4)=0.204 v(xdut.xa2.out1)=0.822
.nodeset v(xdut.xa3.tail)={vdd/2+0.714} v(xdut.xa3.mirror)=1.028 v(xdut.xa3.mirror_low)=0.586 v(xdut.xa3.ahuja)=0.584
.nodeset v(xdut.xa3.s3)=0.220 v(xdut.xa3.s4)=0.220 v(xdut.xa3.r3a)=0.147 v(xdut.xa3.r3b)=0.073 v(xdut.xa3.r4a)=0.110
.nodeset v(xdut.xa3.gatep)={vdd-0.853} v(xdut.xa3.biasn)=1.836 v(xdut.xa3.nstack)=0.911 v(xdut.xa3.biasp)={vdd-2.012} v(xdut.xa3.pstack)={vdd-0.832}
.nodeset v(xdut.a1out)={vdd/2} v(xdut.a2out)={vdd/2} v(out)={vdd/2}
