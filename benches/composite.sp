* composite transistor output conductance
* Each device carries 10 uA, set at its gate by a servo that an inductor opens at 1 Hz and a
* capacitor grounds, so the AC current of the drain source is g_ds at a fixed gate.
* The n-channel devices sit at VDS 0.5 V with the body at the source, the p-channel devices
* at VSD = VSG, where the load sits. Unit sizes follow sizing/cells/comp_n.py and comp_p.py: the
* pfet_01v8 group is the specification's device, the pfet_01v8_lvt group the mirror load's.
* Sizes are typed as numbers, as the cells give them: the kit bins pfet_01v8 at L = 0.5 um, and a
* length given as an expression can fall in the other bin, whose ss corner differs.
.param current = 10u
Vdd vdd 0 {vdd}

* n unit
Bsn_unit sgn_unit 0 v = 0.55 + 1e8 * ({current} - i(Vmn_unit))
Lsn_unit sgn_unit gn_unit 1e12
Cgn_unit gn_unit 0 1
Vdn_unit dsn_unit 0 dc 0.5 ac 1
Vmn_unit dsn_unit dn_unit 0
Xn_unit dn_unit gn_unit 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad=7.2355 as=7.2355 pd=50.48 ps=50.48
+ nrd=0.011623 nrs=0.011623 sa=0 sb=0 sd=0

* n composite, one unit at the drain and three at the source
Bsn_d1s3 sgn_d1s3 0 v = 0.55 + 1e8 * ({current} - i(Vmn_d1s3))
Lsn_d1s3 sgn_d1s3 gn_d1s3 1e12
Cgn_d1s3 gn_d1s3 0 1
Vdn_d1s3 dsn_d1s3 0 dc 0.5 ac 1
Vmn_d1s3 dsn_d1s3 dn_d1s3 0
Xn_d1s3_1 dn_d1s3 gn_d1s3 in_d1s3 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad=7.2355 as=7.2355 pd=50.48 ps=50.48
+ nrd=0.011623 nrs=0.011623 sa=0 sb=0 sd=0
Xn_d1s3_2 in_d1s3 gn_d1s3 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad=7.2355 as=7.2355 pd=50.48 ps=50.48
+ nrd=0.011623 nrs=0.011623 sa=0 sb=0 sd=0
Xn_d1s3_3 in_d1s3 gn_d1s3 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad=7.2355 as=7.2355 pd=50.48 ps=50.48
+ nrd=0.011623 nrs=0.011623 sa=0 sb=0 sd=0
Xn_d1s3_4 in_d1s3 gn_d1s3 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad=7.2355 as=7.2355 pd=50.48 ps=50.48
+ nrd=0.011623 nrs=0.011623 sa=0 sb=0 sd=0

* n composite cell, three units at the drain and one at the source
Bsn_d3s1 sgn_d3s1 0 v = 0.55 + 1e8 * ({current} - i(Vmn_d3s1))
Lsn_d3s1 sgn_d3s1 gn_d3s1 1e12
Cgn_d3s1 gn_d3s1 0 1
Vdn_d3s1 dsn_d3s1 0 dc 0.5 ac 1
Vmn_d3s1 dsn_d3s1 dn_d3s1 0
Xcn dn_d3s1 gn_d3s1 0 0 comp_n

* pfet_01v8 unit, drain follows the gate at DC
Bsp_punit sgp_punit 0 v = v(vdd) - 0.75 - 1e8 * ({current} - i(Vmp_punit))
Lsp_punit sgp_punit gp_punit 1e12
Cgp_punit gp_punit 0 1
Edp_punit dfp_punit 0 gp_punit 0 1
Vdp_punit dfp_punit dsp_punit 0 ac 1
Vmp_punit dp_punit dsp_punit 0
Xp_unit dp_punit gp_punit vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0

* pfet_01v8 composite, one unit at the drain and three at the source
Bsp_pd1s3 sgp_pd1s3 0 v = v(vdd) - 0.75 - 1e8 * ({current} - i(Vmp_pd1s3))
Lsp_pd1s3 sgp_pd1s3 gp_pd1s3 1e12
Cgp_pd1s3 gp_pd1s3 0 1
Edp_pd1s3 dfp_pd1s3 0 gp_pd1s3 0 1
Vdp_pd1s3 dfp_pd1s3 dsp_pd1s3 0 ac 1
Vmp_pd1s3 dp_pd1s3 dsp_pd1s3 0
Xp_d1s3_1 dp_pd1s3 gp_pd1s3 ip_pd1s3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0
Xp_d1s3_2 ip_pd1s3 gp_pd1s3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0
Xp_d1s3_3 ip_pd1s3 gp_pd1s3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0
Xp_d1s3_4 ip_pd1s3 gp_pd1s3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0

* pfet_01v8 composite, three units at the drain and one at the source
Bsp_pd3s1 sgp_pd3s1 0 v = v(vdd) - 0.75 - 1e8 * ({current} - i(Vmp_pd3s1))
Lsp_pd3s1 sgp_pd3s1 gp_pd3s1 1e12
Cgp_pd3s1 gp_pd3s1 0 1
Edp_pd3s1 dfp_pd3s1 0 gp_pd3s1 0 1
Vdp_pd3s1 dfp_pd3s1 dsp_pd3s1 0 ac 1
Vmp_pd3s1 dp_pd3s1 dsp_pd3s1 0
Xp_d3s1_1 dp_pd3s1 gp_pd3s1 ip_pd3s1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0
Xp_d3s1_2 dp_pd3s1 gp_pd3s1 ip_pd3s1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0
Xp_d3s1_3 dp_pd3s1 gp_pd3s1 ip_pd3s1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0
Xp_d3s1_4 ip_pd3s1 gp_pd3s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.59 nf=1
+ ad=5.1011 as=5.1011 pd=35.76 ps=35.76
+ nrd=0.016487 nrs=0.016487 sa=0 sb=0 sd=0

* pfet_01v8_lvt unit, drain follows the gate at DC
Bsp_plvtunit sgp_plvtunit 0 v = v(vdd) - 0.75 - 1e8 * ({current} - i(Vmp_plvtunit))
Lsp_plvtunit sgp_plvtunit gp_plvtunit 1e12
Cgp_plvtunit gp_plvtunit 0 1
Edp_plvtunit dfp_plvtunit 0 gp_plvtunit 0 1
Vdp_plvtunit dfp_plvtunit dsp_plvtunit 0 ac 1
Vmp_plvtunit dp_plvtunit dsp_plvtunit 0
Xplvt_unit dp_plvtunit gp_plvtunit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=33.44 nf=1
+ ad=9.6976 as=9.6976 pd=67.46 ps=67.46
+ nrd=0.008672 nrs=0.008672 sa=0 sb=0 sd=0

* pfet_01v8_lvt composite, one unit at the drain and three at the source
Bsp_plvtd1s3 sgp_plvtd1s3 0 v = v(vdd) - 0.75 - 1e8 * ({current} - i(Vmp_plvtd1s3))
Lsp_plvtd1s3 sgp_plvtd1s3 gp_plvtd1s3 1e12
Cgp_plvtd1s3 gp_plvtd1s3 0 1
Edp_plvtd1s3 dfp_plvtd1s3 0 gp_plvtd1s3 0 1
Vdp_plvtd1s3 dfp_plvtd1s3 dsp_plvtd1s3 0 ac 1
Vmp_plvtd1s3 dp_plvtd1s3 dsp_plvtd1s3 0
Xplvt_d1s3_1 dp_plvtd1s3 gp_plvtd1s3 ip_plvtd1s3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=33.44 nf=1
+ ad=9.6976 as=9.6976 pd=67.46 ps=67.46
+ nrd=0.008672 nrs=0.008672 sa=0 sb=0 sd=0
Xplvt_d1s3_2 ip_plvtd1s3 gp_plvtd1s3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=33.44 nf=1
+ ad=9.6976 as=9.6976 pd=67.46 ps=67.46
+ nrd=0.008672 nrs=0.008672 sa=0 sb=0 sd=0
Xplvt_d1s3_3 ip_plvtd1s3 gp_plvtd1s3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=33.44 nf=1
+ ad=9.6976 as=9.6976 pd=67.46 ps=67.46
+ nrd=0.008672 nrs=0.008672 sa=0 sb=0 sd=0
Xplvt_d1s3_4 ip_plvtd1s3 gp_plvtd1s3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=33.44 nf=1
+ ad=9.6976 as=9.6976 pd=67.46 ps=67.46
+ nrd=0.008672 nrs=0.008672 sa=0 sb=0 sd=0

* pfet_01v8_lvt composite cell, three units at the drain and one at the source
Bsp_plvtd3s1 sgp_plvtd3s1 0 v = v(vdd) - 0.75 - 1e8 * ({current} - i(Vmp_plvtd3s1))
Lsp_plvtd3s1 sgp_plvtd3s1 gp_plvtd3s1 1e12
Cgp_plvtd3s1 gp_plvtd3s1 0 1
Edp_plvtd3s1 dfp_plvtd3s1 0 gp_plvtd3s1 0 1
Vdp_plvtd3s1 dfp_plvtd3s1 dsp_plvtd3s1 0 ac 1
Vmp_plvtd3s1 dp_plvtd3s1 dsp_plvtd3s1 0
Xcplvt dp_plvtd3s1 gp_plvtd3s1 vdd vdd comp_p

* The composites are not listed cells since the core is drawn, so their netlists come in here.
.include build/netlist/comp_n.spice
.include build/netlist/comp_p.spice

.control
op
let currents = vector(9)
let currents[0] = i(Vmn_unit)
let currents[1] = i(Vmn_d1s3)
let currents[2] = i(Vmn_d3s1)
let currents[3] = i(Vmp_punit)
let currents[4] = i(Vmp_pd1s3)
let currents[5] = i(Vmp_pd3s1)
let currents[6] = i(Vmp_plvtunit)
let currents[7] = i(Vmp_plvtd1s3)
let currents[8] = i(Vmp_plvtd3s1)
let id_min_ua = 1e6 * vecmin(currents)
let id_max_ua = 1e6 * vecmax(currents)
let vsg_load = v(vdd) - v(gp_plvtd3s1)
let vgs_pair = v(gn_d3s1)
echo "id_min_ua = $&id_min_ua"
echo "id_max_ua = $&id_max_ua"
echo "vgs_pair = $&vgs_pair"
echo "vsg_load = $&vsg_load"

* drain conductance at 1 Hz; VA is 10 uA over g_ds in uS
ac lin 1 1 1
let gds_unit_n_us = 1e6 * abs(real(i(Vmn_unit)))
let gds_d1s3_n_us = 1e6 * abs(real(i(Vmn_d1s3)))
let gds_d3s1_n_us = 1e6 * abs(real(i(Vmn_d3s1)))
let va_unit_n = 10 / gds_unit_n_us
let va_d1s3_n = 10 / gds_d1s3_n_us
let va_d3s1_n = 10 / gds_d3s1_n_us
let va_ratio_n = va_d3s1_n / va_unit_n
echo "gds_unit_n_us = $&gds_unit_n_us"
echo "gds_d1s3_n_us = $&gds_d1s3_n_us"
echo "gds_d3s1_n_us = $&gds_d3s1_n_us"
echo "va_unit_n = $&va_unit_n"
echo "va_d1s3_n = $&va_d1s3_n"
echo "va_d3s1_n = $&va_d3s1_n"
echo "va_ratio_n = $&va_ratio_n"

* pfet_01v8, the specification's device
let gds_unit_p_us = 1e6 * abs(real(i(Vmp_punit)))
let gds_d1s3_p_us = 1e6 * abs(real(i(Vmp_pd1s3)))
let gds_d3s1_p_us = 1e6 * abs(real(i(Vmp_pd3s1)))
let va_unit_p = 10 / gds_unit_p_us
let va_d1s3_p = 10 / gds_d1s3_p_us
let va_d3s1_p = 10 / gds_d3s1_p_us
let va_ratio_p = va_d3s1_p / va_unit_p
echo "gds_unit_p_us = $&gds_unit_p_us"
echo "gds_d1s3_p_us = $&gds_d1s3_p_us"
echo "gds_d3s1_p_us = $&gds_d3s1_p_us"
echo "va_unit_p = $&va_unit_p"
echo "va_d1s3_p = $&va_d1s3_p"
echo "va_d3s1_p = $&va_d3s1_p"
echo "va_ratio_p = $&va_ratio_p"

* pfet_01v8_lvt, the mirror load's device
let gds_unit_p_lvt_us = 1e6 * abs(real(i(Vmp_plvtunit)))
let gds_d1s3_p_lvt_us = 1e6 * abs(real(i(Vmp_plvtd1s3)))
let gds_d3s1_p_lvt_us = 1e6 * abs(real(i(Vmp_plvtd3s1)))
let va_unit_p_lvt = 10 / gds_unit_p_lvt_us
let va_d1s3_p_lvt = 10 / gds_d1s3_p_lvt_us
let va_d3s1_p_lvt = 10 / gds_d3s1_p_lvt_us
let va_ratio_p_lvt = va_d3s1_p_lvt / va_unit_p_lvt
echo "gds_unit_p_lvt_us = $&gds_unit_p_lvt_us"
echo "gds_d1s3_p_lvt_us = $&gds_d1s3_p_lvt_us"
echo "gds_d3s1_p_lvt_us = $&gds_d3s1_p_lvt_us"
echo "va_unit_p_lvt = $&va_unit_p_lvt"
echo "va_d1s3_p_lvt = $&va_d1s3_p_lvt"
echo "va_d3s1_p_lvt = $&va_d3s1_p_lvt"
echo "va_ratio_p_lvt = $&va_ratio_p_lvt"
.endc
.end
