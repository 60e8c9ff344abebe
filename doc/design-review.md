# Design review

The findings of the design review of the plan, with the test or run that covers each and its figure.
Figures are from the whole run `signoff run signoff/beadriver.toml` of the commit that added them, on the
schematic netlists, at the worst of the four locked corners. Figures marked (sim) come instead from
`signoff sim signoff/beadriver.toml BENCH --corner CORNER` of the named bench at each locked corner.

| finding | fix | test or run | figure |
|---|---|---|---|
| DR1: with pfet_01v8 the class-AB reference stacks do not fit under VDD | PMOS half of the output stage in pfet_01v8_lvt, upper diodes and floating devices in source-tied wells | dc bench, rows class_ab_margin_p and class_ab_margin_n (>= 100 mV), stretch row output_quiescent | 165 mV and 132 mV at ss, -40 C; quiescent 238 to 462 uA |
| DR2: a nulling NMOS beside GP or with a regular threshold turns off with the signal | lvt NMOS between Cm2 and GN, gate at VDD | dc bench, stretch row nulling_resistance, over the 1 Vpp swing | 0.61 kOhm at most, ss, 85 C |
| DR3: the tail is crushed at ss, 1.62 V, -40 C | pair units >= 0.5 um (1.5 um used) in a deep-n-well p-well with the body at the common source | dc bench, row tail_headroom (>= 50 mV) | 66 mV at ss, -40 C |
| DR4: the range switch is off at mid-supply | lvt transmission gates, L = 0.5 um, n halves 2 um wide, bodies at the rails (DR10) | switch bench, row switch_resistance (<= 20 kOhm) | 4.17 kOhm at ss, -40 C (sim) |
| DR5: the composite's offset is set by its heaviest unit | sizing script weights each unit; pair sized for 3 sigma <= 7 mV | tests/test_sizing.py (a uniform channel returns the area law; 0.80 and 0.68 reproduced); dc bench, row offset | 4.99 mV, 3 sigma of 30 samples at tt |
| DR6: the THD budget used the loop gain at 10 kHz for every harmonic | harmonics budgeted at their own frequency | stage3_hd bench, rows stage3_hd2 and stage3_hd3 at ss, 85 C; thd rows | -44.98 and -40.8 dBc, both open; closed-loop THD -92 dBc or lower |
| DR7: one unit at the drain does not give long-channel output conductance | three units at the drain and one at the source, from the composite bench | composite bench, stretch rows composite_early_n and composite_early_p | Early voltage 2.98 to 3.30 times the unit's (n), 3.12 to 3.73 (p) |
| DR8: Cm2 can starve stage2 in a step | Cm2 set on the openloop bench with the real gm2; a fixed sink of half the floating current bypasses the signal mirror | settle bench, both directions, stretch row floating_current | least floating current 6.7 uA at ff, -40 C; settling 1.01 us |
| DR9: a sample-by-sample comparison reads the loop's phase as gain error | gain from fitted amplitudes over whole settled periods | tests/test_measure.py (a sine lagging 0.7 deg with a gain of exactly -4 reads under 0.01%); function bench | 0.052% at ff, -40 C |
| DR10: a switch body at its tap forward-biases the open gate | NMOS bodies at VSS, PMOS wells at VDD | switch bench, row switch_leakage (<= 20 pA), with the fault switch_bodies_at_taps; thd rows at ss, 85 C | 1.25 pA at ss, 85 C (sim), 1.78 nA with the fault; THD -132 dBc (-1) and -123 dBc (-4) at ss, 85 C (sim) |
