Range switch on-resistance and leakage

.param vcm={vdd/2} swing=0.2 probe=1m offset=0.3

* supply and pin levels
vsupply vdd 0 {vdd}
vhigh pin_high 0 {vdd}
vlow pin_low 0 0

* Each case is its own copy of the cell, so one operating point serves all of them. The selected
* tap sits at VCM -/+ 0.2 V with INN 1 mV above or below it, the other taps at VCM.

* gain -4: RANGE high, X16 low selects TAPA
xm4_low_up vdd 0 pin_high pin_low tapa_m4_low_up tapb_m4_low_up tapc_m4_low_up inn_m4_low_up rangesw
vtapa_m4_low_up tapa_m4_low_up 0 {vcm-swing}
vtapb_m4_low_up tapb_m4_low_up 0 {vcm}
vtapc_m4_low_up tapc_m4_low_up 0 {vcm}
vinn_m4_low_up inn_m4_low_up 0 {vcm-swing+probe}

xm4_low_down vdd 0 pin_high pin_low tapa_m4_low_down tapb_m4_low_down tapc_m4_low_down inn_m4_low_down rangesw
vtapa_m4_low_down tapa_m4_low_down 0 {vcm-swing}
vtapb_m4_low_down tapb_m4_low_down 0 {vcm}
vtapc_m4_low_down tapc_m4_low_down 0 {vcm}
vinn_m4_low_down inn_m4_low_down 0 {vcm-swing-probe}

xm4_high_up vdd 0 pin_high pin_low tapa_m4_high_up tapb_m4_high_up tapc_m4_high_up inn_m4_high_up rangesw
vtapa_m4_high_up tapa_m4_high_up 0 {vcm+swing}
vtapb_m4_high_up tapb_m4_high_up 0 {vcm}
vtapc_m4_high_up tapc_m4_high_up 0 {vcm}
vinn_m4_high_up inn_m4_high_up 0 {vcm+swing+probe}

xm4_high_down vdd 0 pin_high pin_low tapa_m4_high_down tapb_m4_high_down tapc_m4_high_down inn_m4_high_down rangesw
vtapa_m4_high_down tapa_m4_high_down 0 {vcm+swing}
vtapb_m4_high_down tapb_m4_high_down 0 {vcm}
vtapc_m4_high_down tapc_m4_high_down 0 {vcm}
vinn_m4_high_down inn_m4_high_down 0 {vcm+swing-probe}

* gain -1: RANGE low, X16 low selects TAPB
xm1_low_up vdd 0 pin_low pin_low tapa_m1_low_up tapb_m1_low_up tapc_m1_low_up inn_m1_low_up rangesw
vtapa_m1_low_up tapa_m1_low_up 0 {vcm}
vtapb_m1_low_up tapb_m1_low_up 0 {vcm-swing}
vtapc_m1_low_up tapc_m1_low_up 0 {vcm}
vinn_m1_low_up inn_m1_low_up 0 {vcm-swing+probe}

xm1_low_down vdd 0 pin_low pin_low tapa_m1_low_down tapb_m1_low_down tapc_m1_low_down inn_m1_low_down rangesw
vtapa_m1_low_down tapa_m1_low_down 0 {vcm}
vtapb_m1_low_down tapb_m1_low_down 0 {vcm-swing}
vtapc_m1_low_down tapc_m1_low_down 0 {vcm}
vinn_m1_low_down inn_m1_low_down 0 {vcm-swing-probe}

xm1_high_up vdd 0 pin_low pin_low tapa_m1_high_up tapb_m1_high_up tapc_m1_high_up inn_m1_high_up rangesw
vtapa_m1_high_up tapa_m1_high_up 0 {vcm}
vtapb_m1_high_up tapb_m1_high_up 0 {vcm+swing}
vtapc_m1_high_up tapc_m1_high_up 0 {vcm}
vinn_m1_high_up inn_m1_high_up 0 {vcm+swing+probe}

xm1_high_down vdd 0 pin_low pin_low tapa_m1_high_down tapb_m1_high_down tapc_m1_high_down inn_m1_high_down rangesw
vtapa_m1_high_down tapa_m1_high_down 0 {vcm}
vtapb_m1_high_down tapb_m1_high_down 0 {vcm+swing}
vtapc_m1_high_down tapc_m1_high_down 0 {vcm}
vinn_m1_high_down inn_m1_high_down 0 {vcm+swing-probe}

* gain -16: X16 high selects TAPC with RANGE high (m16h) and low (m16l)
xm16h_low_up vdd 0 pin_high pin_high tapa_m16h_low_up tapb_m16h_low_up tapc_m16h_low_up inn_m16h_low_up rangesw
vtapa_m16h_low_up tapa_m16h_low_up 0 {vcm}
vtapb_m16h_low_up tapb_m16h_low_up 0 {vcm}
vtapc_m16h_low_up tapc_m16h_low_up 0 {vcm-swing}
vinn_m16h_low_up inn_m16h_low_up 0 {vcm-swing+probe}

xm16h_low_down vdd 0 pin_high pin_high tapa_m16h_low_down tapb_m16h_low_down tapc_m16h_low_down inn_m16h_low_down rangesw
vtapa_m16h_low_down tapa_m16h_low_down 0 {vcm}
vtapb_m16h_low_down tapb_m16h_low_down 0 {vcm}
vtapc_m16h_low_down tapc_m16h_low_down 0 {vcm-swing}
vinn_m16h_low_down inn_m16h_low_down 0 {vcm-swing-probe}

xm16h_high_up vdd 0 pin_high pin_high tapa_m16h_high_up tapb_m16h_high_up tapc_m16h_high_up inn_m16h_high_up rangesw
vtapa_m16h_high_up tapa_m16h_high_up 0 {vcm}
vtapb_m16h_high_up tapb_m16h_high_up 0 {vcm}
vtapc_m16h_high_up tapc_m16h_high_up 0 {vcm+swing}
vinn_m16h_high_up inn_m16h_high_up 0 {vcm+swing+probe}

xm16h_high_down vdd 0 pin_high pin_high tapa_m16h_high_down tapb_m16h_high_down tapc_m16h_high_down inn_m16h_high_down rangesw
vtapa_m16h_high_down tapa_m16h_high_down 0 {vcm}
vtapb_m16h_high_down tapb_m16h_high_down 0 {vcm}
vtapc_m16h_high_down tapc_m16h_high_down 0 {vcm+swing}
vinn_m16h_high_down inn_m16h_high_down 0 {vcm+swing-probe}

xm16l_low_up vdd 0 pin_low pin_high tapa_m16l_low_up tapb_m16l_low_up tapc_m16l_low_up inn_m16l_low_up rangesw
vtapa_m16l_low_up tapa_m16l_low_up 0 {vcm}
vtapb_m16l_low_up tapb_m16l_low_up 0 {vcm}
vtapc_m16l_low_up tapc_m16l_low_up 0 {vcm-swing}
vinn_m16l_low_up inn_m16l_low_up 0 {vcm-swing+probe}

xm16l_low_down vdd 0 pin_low pin_high tapa_m16l_low_down tapb_m16l_low_down tapc_m16l_low_down inn_m16l_low_down rangesw
vtapa_m16l_low_down tapa_m16l_low_down 0 {vcm}
vtapb_m16l_low_down tapb_m16l_low_down 0 {vcm}
vtapc_m16l_low_down tapc_m16l_low_down 0 {vcm-swing}
vinn_m16l_low_down inn_m16l_low_down 0 {vcm-swing-probe}

xm16l_high_up vdd 0 pin_low pin_high tapa_m16l_high_up tapb_m16l_high_up tapc_m16l_high_up inn_m16l_high_up rangesw
vtapa_m16l_high_up tapa_m16l_high_up 0 {vcm}
vtapb_m16l_high_up tapb_m16l_high_up 0 {vcm}
vtapc_m16l_high_up tapc_m16l_high_up 0 {vcm+swing}
vinn_m16l_high_up inn_m16l_high_up 0 {vcm+swing+probe}

xm16l_high_down vdd 0 pin_low pin_high tapa_m16l_high_down tapb_m16l_high_down tapc_m16l_high_down inn_m16l_high_down rangesw
vtapa_m16l_high_down tapa_m16l_high_down 0 {vcm}
vtapb_m16l_high_down tapb_m16l_high_down 0 {vcm}
vtapc_m16l_high_down tapc_m16l_high_down 0 {vcm+swing}
vinn_m16l_high_down inn_m16l_high_down 0 {vcm+swing-probe}

* open gates' leakage: INN and the selected tap at VCM, both open taps 0.3 V below or above
* Both open taps move the same way, as they do in every range. The closed gate then carries no
* channel current, so the current into INN is the open gates' leakage plus the constant reverse
* current of the closed gate's INN junctions.
xleak_m4_low vdd 0 pin_high pin_low tapa_leak_m4_low tapb_leak_m4_low tapc_leak_m4_low inn_leak_m4_low rangesw
vtapa_leak_m4_low tapa_leak_m4_low 0 {vcm}
vtapb_leak_m4_low tapb_leak_m4_low 0 {vcm-offset}
vtapc_leak_m4_low tapc_leak_m4_low 0 {vcm-offset}
vinn_leak_m4_low inn_leak_m4_low 0 {vcm}

xleak_m4_high vdd 0 pin_high pin_low tapa_leak_m4_high tapb_leak_m4_high tapc_leak_m4_high inn_leak_m4_high rangesw
vtapa_leak_m4_high tapa_leak_m4_high 0 {vcm}
vtapb_leak_m4_high tapb_leak_m4_high 0 {vcm+offset}
vtapc_leak_m4_high tapc_leak_m4_high 0 {vcm+offset}
vinn_leak_m4_high inn_leak_m4_high 0 {vcm}

xleak_m1_low vdd 0 pin_low pin_low tapa_leak_m1_low tapb_leak_m1_low tapc_leak_m1_low inn_leak_m1_low rangesw
vtapa_leak_m1_low tapa_leak_m1_low 0 {vcm-offset}
vtapb_leak_m1_low tapb_leak_m1_low 0 {vcm}
vtapc_leak_m1_low tapc_leak_m1_low 0 {vcm-offset}
vinn_leak_m1_low inn_leak_m1_low 0 {vcm}

xleak_m1_high vdd 0 pin_low pin_low tapa_leak_m1_high tapb_leak_m1_high tapc_leak_m1_high inn_leak_m1_high rangesw
vtapa_leak_m1_high tapa_leak_m1_high 0 {vcm+offset}
vtapb_leak_m1_high tapb_leak_m1_high 0 {vcm}
vtapc_leak_m1_high tapc_leak_m1_high 0 {vcm+offset}
vinn_leak_m1_high inn_leak_m1_high 0 {vcm}

xleak_m16h_low vdd 0 pin_high pin_high tapa_leak_m16h_low tapb_leak_m16h_low tapc_leak_m16h_low inn_leak_m16h_low rangesw
vtapa_leak_m16h_low tapa_leak_m16h_low 0 {vcm-offset}
vtapb_leak_m16h_low tapb_leak_m16h_low 0 {vcm-offset}
vtapc_leak_m16h_low tapc_leak_m16h_low 0 {vcm}
vinn_leak_m16h_low inn_leak_m16h_low 0 {vcm}

xleak_m16h_high vdd 0 pin_high pin_high tapa_leak_m16h_high tapb_leak_m16h_high tapc_leak_m16h_high inn_leak_m16h_high rangesw
vtapa_leak_m16h_high tapa_leak_m16h_high 0 {vcm+offset}
vtapb_leak_m16h_high tapb_leak_m16h_high 0 {vcm+offset}
vtapc_leak_m16h_high tapc_leak_m16h_high 0 {vcm}
vinn_leak_m16h_high inn_leak_m16h_high 0 {vcm}

xleak_m16l_low vdd 0 pin_low pin_high tapa_leak_m16l_low tapb_leak_m16l_low tapc_leak_m16l_low inn_leak_m16l_low rangesw
vtapa_leak_m16l_low tapa_leak_m16l_low 0 {vcm-offset}
vtapb_leak_m16l_low tapb_leak_m16l_low 0 {vcm-offset}
vtapc_leak_m16l_low tapc_leak_m16l_low 0 {vcm}
vinn_leak_m16l_low inn_leak_m16l_low 0 {vcm}

xleak_m16l_high vdd 0 pin_low pin_high tapa_leak_m16l_high tapb_leak_m16l_high tapc_leak_m16l_high inn_leak_m16l_high rangesw
vtapa_leak_m16l_high tapa_leak_m16l_high 0 {vcm+offset}
vtapb_leak_m16l_high tapb_leak_m16l_high 0 {vcm+offset}
vtapc_leak_m16l_high tapc_leak_m16l_high 0 {vcm}
vinn_leak_m16l_high inn_leak_m16l_high 0 {vcm}

.control
op

* resistance from the selected tap's current, 2 mV apart
let r_m4_low = 2m / (i(vtapa_m4_low_up) - i(vtapa_m4_low_down)) / 1k
let r_m4_high = 2m / (i(vtapa_m4_high_up) - i(vtapa_m4_high_down)) / 1k
let r_m1_low = 2m / (i(vtapb_m1_low_up) - i(vtapb_m1_low_down)) / 1k
let r_m1_high = 2m / (i(vtapb_m1_high_up) - i(vtapb_m1_high_down)) / 1k
let r_m16h_low = 2m / (i(vtapc_m16h_low_up) - i(vtapc_m16h_low_down)) / 1k
let r_m16h_high = 2m / (i(vtapc_m16h_high_up) - i(vtapc_m16h_high_down)) / 1k
let r_m16l_low = 2m / (i(vtapc_m16l_low_up) - i(vtapc_m16l_low_down)) / 1k
let r_m16l_high = 2m / (i(vtapc_m16l_high_up) - i(vtapc_m16l_high_down)) / 1k

* worst of each range, then of all three
let pair = vector(2)
let pair[0] = r_m16h_low
let pair[1] = r_m16l_low
let r_m16_low = vecmax(pair)
let pair[0] = r_m16h_high
let pair[1] = r_m16l_high
let r_m16_high = vecmax(pair)
let pair[0] = r_m4_low
let pair[1] = r_m4_high
let rsw_m4_kohm = vecmax(pair)
let pair[0] = r_m1_low
let pair[1] = r_m1_high
let rsw_m1_kohm = vecmax(pair)
let pair[0] = r_m16_low
let pair[1] = r_m16_high
let rsw_m16_kohm = vecmax(pair)
let three = vector(3)
let three[0] = rsw_m4_kohm
let three[1] = rsw_m1_kohm
let three[2] = rsw_m16_kohm
let rsw_kohm = vecmax(three)

* leakage into INN in pA, the largest magnitude of both signs and every range
let leak_m4_low = -i(vinn_leak_m4_low) / 1p
let leak_m4_high = -i(vinn_leak_m4_high) / 1p
let leak_m1_low = -i(vinn_leak_m1_low) / 1p
let leak_m1_high = -i(vinn_leak_m1_high) / 1p
let leak_m16h_low = -i(vinn_leak_m16h_low) / 1p
let leak_m16h_high = -i(vinn_leak_m16h_high) / 1p
let leak_m16l_low = -i(vinn_leak_m16l_low) / 1p
let leak_m16l_high = -i(vinn_leak_m16l_high) / 1p
let leak = vector(8)
let leak[0] = abs(leak_m4_low)
let leak[1] = abs(leak_m4_high)
let leak[2] = abs(leak_m1_low)
let leak[3] = abs(leak_m1_high)
let leak[4] = abs(leak_m16h_low)
let leak[5] = abs(leak_m16h_high)
let leak[6] = abs(leak_m16l_low)
let leak[7] = abs(leak_m16l_high)
let leak_pa = vecmax(leak)

echo rsw_m4_low_kohm = $&r_m4_low
echo rsw_m4_high_kohm = $&r_m4_high
echo rsw_m1_low_kohm = $&r_m1_low
echo rsw_m1_high_kohm = $&r_m1_high
echo rsw_m16_low_kohm = $&r_m16_low
echo rsw_m16_high_kohm = $&r_m16_high
echo rsw_m4_kohm = $&rsw_m4_kohm
echo rsw_m1_kohm = $&rsw_m1_kohm
echo rsw_m16_kohm = $&rsw_m16_kohm
echo rsw_kohm = $&rsw_kohm
echo leak_m4_low_pa = $&leak_m4_low
echo leak_m4_high_pa = $&leak_m4_high
echo leak_m1_low_pa = $&leak_m1_low
echo leak_m1_high_pa = $&leak_m1_high
echo leak_m16h_low_pa = $&leak_m16h_low
echo leak_m16h_high_pa = $&leak_m16h_high
echo leak_m16l_low_pa = $&leak_m16l_low
echo leak_m16l_high_pa = $&leak_m16l_high
echo leak_pa = $&leak_pa
.endc
.end
