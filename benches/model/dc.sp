* beadriver model bench: DC transfer, range -4, output within VCM -/+ 0.6 V
Vdeviation vin vcm 0
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

* The sweep runs through VIN = VCM exactly, where offset and supply current are read. Each point of a DC
* sweep of the driver takes a gmin-stepping search, so the sweep keeps to the 51 points that the fit needs.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vdeviation -0.15 0.15 6m
let supply = -i(vdd)
wrdata dc.dat v(vcm) v(vout) v(xdut.x1.inn) supply
.endc
