ACM parameter extraction
* Gate sweeps in saturation at |VDS| = 0.5 V, source at body, tt, 27 C.
* The source current is read apart from the body so that drain junction leakage stays out.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-6 abstol=1e-15
.param length=0.5 width=5

* n-channel: gate -0.3 to 1.8 V
vgn gn 0 0
vdn dn 0 0.5
xnlvt dn gn snlvt 0 sky130_fd_pr__nfet_01v8_lvt w={width} l={length} nf=1
vsnlvt snlvt 0 0
xn dn gn sn 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1
vsn sn 0 0

* p-channel: mirrored, gate 0.3 to -1.8 V
egp gp 0 gn 0 -1
vdp dp 0 -0.5
xplvt dp gp splvt 0 sky130_fd_pr__pfet_01v8_lvt w={width} l={length} nf=1
vsplvt splvt 0 0
xp dp gp sp 0 sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1
vsp sp 0 0

.control
set num_threads=1
set wr_singlescale
foreach length 0.35 0.5 0.6 0.7 0.8 1 1.5 2 4
  alterparam length=$length
  reset
  dc vgn -0.3 1.8 0.002
  let length = 0 * v(gn) + $length
  wrdata extract.dat length v(gn) i(vsnlvt) i(vsn) i(vsplvt) i(vsp)
  set appendwrite
end
.endc
.end
