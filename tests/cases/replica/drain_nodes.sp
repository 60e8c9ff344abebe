* core nodes around the pair's drain units, held by sources
* OUT1 and MIRROR come from .param out1 and mirror; each composite's inner node sits at 0.42 V.
Vout1 xdut.x1.xcore.out1 0 {out1}
Vmirror xdut.x1.xcore.x1.mirror 0 {mirror}
Vinp vcm 0 0.9
Vinn xdut.x1.inn 0 0.9
Vtail xdut.x1.xcore.tail 0 0.38
Vinner1 xdut.x1.xcore.x1.xn1.inner 0 0.42
Vinner2 xdut.x1.xcore.x1.xn2.inner 0 0.42
