* STARTING POINT AT TT
* Written by hand, near the nominal part at code 0, 27 C, VD at 0. From these nodesets Newton
* alone takes about 20 iterations at tt (any code, 27 to 105 C, VD at 0). They help only under the default solver, since an op under
* KLU steps even from the exact solution. NKP sits between two devices that are off once the
* reference has started, so it needs one of its own. The outputs are pinned instead of the
* first-stage outputs, which move with the corner.
.nodeset v(ibias)=0.918 v(xdut.vbp)={vdd-0.833} v(xdut.vcasn)=1.36
.nodeset v(xdut.vbdac)={vdd-0.865} v(xdut.xbias.vpull)={vdd-0.085} v(xdut.xbias.nkp)=1.49 v(xdut.xbias.nkick)=0
.nodeset v(xdut.xbias.nks1)=0.141 v(xdut.xbias.nks2)=0.0795 v(xdut.xbias.nks3)=0.0355
.nodeset v(xdut.xdac.com0)=1.305 v(xdut.xdac.com1)=1.305 v(xdut.xdac.com2)=1.305 v(xdut.xdac.com3)=1.305
.nodeset v(xdut.xdac.com4)=1.305 v(xdut.xdac.com5)=1.305 v(xdut.xdac.com6)=1.305
.nodeset v(xdut.xa1.tail)={vdd/2+0.73} v(xdut.xa1.mir)=0.99 v(xdut.a1trimp)=0.584 v(xdut.a1trimn)=0.586
.nodeset v(xdut.xa2.tail)={vdd/2+0.73} v(xdut.xa2.mir)=0.99 v(xdut.a2trimp)=0.584 v(xdut.a2trimn)=0.586
.nodeset v(xdut.xa3.tail)={vdd/2+0.693} v(xdut.xa3.mirror)=1.021 v(xdut.xa3.mirror_low)=0.574 v(xdut.xa3.ahuja)=0.574
.nodeset v(xdut.a1out)={vdd/2} v(xdut.a2out)={vdd/2} v(out)={vdd/2}
