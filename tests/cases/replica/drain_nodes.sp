* core nodes around the pair's composites, held by sources
* OUT1 and MIRROR come from .param out1 and mirror; both gates at 0.9 V, TAIL at 0.38 V.
Vout1 xdut.x1.xcore.out1 0 {out1}
Vmirror xdut.x1.xcore.mirror 0 {mirror}
Vinp vcm 0 0.9
Vinn xdut.x1.inn 0 0.9
Vtail xdut.x1.xcore.tail 0 0.38
