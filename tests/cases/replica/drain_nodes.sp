* core nodes around the pair's composites, held by sources
* The pair's drains come from .param draina and drainb, OUT1 and MIRROR from out1 and mirror; both
* gates at 0.9 V, TAIL at 0.38 V.
Vdraina xdut.x1.xcore.draina 0 {draina}
Vdrainb xdut.x1.xcore.drainb 0 {drainb}
Vout1 xdut.x1.xcore.out1 0 {out1}
Vmirror xdut.x1.xcore.mirror 0 {mirror}
Vgatea xdut.x1.xcore.gatea 0 0.9
Vgateb xdut.x1.xcore.gateb 0 0.9
Vtail xdut.x1.xcore.tail 0 0.38
