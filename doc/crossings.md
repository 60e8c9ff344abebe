# Crossings

Made by `make crossings` on 2026-12-25 11:18 UTC at commit 4153b5e.
Each bench ran once at every corner of `crossings/beadriver.toml`. Below each command is what signoff
printed, unedited, failures included.

## composite

```
$ signoff sim crossings/beadriver.toml composite --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/composite
composite ss_high_cold: id_min_ua=9.9956, id_max_ua=9.9999, vgs_pair=0.57399, vsg_load=1.1903, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=0.97255, gds_d1s3_p_us=0.69196, gds_d3s1_p_us=0.27217, va_unit_p=10.282, va_d1s3_p=14.452, va_d3s1_p=36.741, va_ratio_p=3.5733
composite ss_high_hot: id_min_ua=9.9978, id_max_ua=10.001, vgs_pair=0.50567, vsg_load=0.97331, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.89284, gds_d1s3_p_us=0.65138, gds_d3s1_p_us=0.2488, va_unit_p=11.2, va_d1s3_p=15.352, va_d3s1_p=40.193, va_ratio_p=3.5886
composite ff_low_cold: id_min_ua=9.9959, id_max_ua=10, vgs_pair=0.53305, vsg_load=1.1593, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1321, gds_d1s3_p_us=0.80435, gds_d3s1_p_us=0.31899, va_unit_p=8.8335, va_d1s3_p=12.432, va_d3s1_p=31.349, va_ratio_p=3.5489
composite ff_low_hot: id_min_ua=9.9981, id_max_ua=10.001, vgs_pair=0.46402, vsg_load=0.94018, gds_unit_n_us=1.6366, gds_d1s3_n_us=1.217, gds_d3s1_n_us=0.54848, va_unit_n=6.1103, va_d1s3_n=8.2166, va_d3s1_n=18.232, va_ratio_n=2.9839, gds_unit_p_us=1.0283, gds_d1s3_p_us=0.75033, gds_d3s1_p_us=0.28883, va_unit_p=9.7248, va_d1s3_p=13.328, va_d3s1_p=34.623, va_ratio_p=3.5602
composite tt_cold: id_min_ua=9.9957, id_max_ua=10, vgs_pair=0.55349, vsg_load=1.1748, gds_unit_n_us=2.2536, gds_d1s3_n_us=1.6854, gds_d3s1_n_us=0.68409, va_unit_n=4.4373, va_d1s3_n=5.9332, va_d3s1_n=14.618, va_ratio_n=3.2943, gds_unit_p_us=1.0508, gds_d1s3_p_us=0.74716, gds_d3s1_p_us=0.29533, va_unit_p=9.5163, va_d1s3_p=13.384, va_d3s1_p=33.861, va_ratio_p=3.5582
composite tt_hot: id_min_ua=9.9979, id_max_ua=10.001, vgs_pair=0.48483, vsg_load=0.95679, gds_unit_n_us=1.6284, gds_d1s3_n_us=1.2109, gds_d3s1_n_us=0.54651, va_unit_n=6.141, va_d1s3_n=8.2581, va_d3s1_n=18.298, va_ratio_n=2.9796, gds_unit_p_us=0.9592, gds_d1s3_p_us=0.69986, gds_d3s1_p_us=0.26852, va_unit_p=10.425, va_d1s3_p=14.289, va_d3s1_p=37.242, va_ratio_p=3.5722
composite ss_cold_low_rc: id_min_ua=9.9956, id_max_ua=9.9999, vgs_pair=0.57399, vsg_load=1.1903, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=0.97255, gds_d1s3_p_us=0.69196, gds_d3s1_p_us=0.27217, va_unit_p=10.282, va_d1s3_p=14.452, va_d3s1_p=36.741, va_ratio_p=3.5733
composite ss_hot_low_rc: id_min_ua=9.9978, id_max_ua=10.001, vgs_pair=0.50567, vsg_load=0.97331, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.89284, gds_d1s3_p_us=0.65138, gds_d3s1_p_us=0.2488, va_unit_p=11.2, va_d1s3_p=15.352, va_d3s1_p=40.193, va_ratio_p=3.5886
composite ff_cold_high_rc: id_min_ua=9.9959, id_max_ua=10, vgs_pair=0.53305, vsg_load=1.1593, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1321, gds_d1s3_p_us=0.80435, gds_d3s1_p_us=0.31899, va_unit_p=8.8335, va_d1s3_p=12.432, va_d3s1_p=31.349, va_ratio_p=3.5489
row composite_early_n, met: 2.97523 (at least 2) at ss_high_hot; 9 values from 2.9752 to 3.2973
row composite_early_p, met: 3.54889 (at least 2) at ff_low_cold; 9 values from 3.5489 to 3.5886
Not a sign-off. Configured netlists; runs in build/crossings/composite/spec
exit status 0
```

## switch

```
$ signoff sim crossings/beadriver.toml switch --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/switch
switch ss_high_cold: rsw_m4_low_kohm=1.6381, rsw_m4_high_kohm=2.0081, rsw_m1_low_kohm=1.6381, rsw_m1_high_kohm=2.0081, rsw_m4_kohm=2.0081, rsw_m1_kohm=2.0081, rsw_kohm=2.0081, leak_m4_low_pa=1.3878e-05, leak_m4_high_pa=8.6736e-06, leak_m1_low_pa=1.0408e-05, leak_m1_high_pa=1.0408e-05, leak_pa=1.3878e-05
switch ss_high_hot: rsw_m4_low_kohm=2.1097, rsw_m4_high_kohm=2.0137, rsw_m1_low_kohm=2.1097, rsw_m1_high_kohm=2.0137, rsw_m4_kohm=2.1097, rsw_m1_kohm=2.1097, rsw_kohm=2.1097, leak_m4_low_pa=1.249, leak_m4_high_pa=1.249, leak_m1_low_pa=1.249, leak_m1_high_pa=1.249, leak_pa=1.249
switch ff_low_cold: rsw_m4_low_kohm=1.8467, rsw_m4_high_kohm=2.1866, rsw_m1_low_kohm=1.8467, rsw_m1_high_kohm=2.1866, rsw_m4_kohm=2.1866, rsw_m1_kohm=2.1866, rsw_kohm=2.1866, leak_m4_low_pa=-1.7347e-06, leak_m4_high_pa=-5.2042e-06, leak_m1_low_pa=-5.2042e-06, leak_m1_high_pa=-5.2042e-06, leak_pa=5.2042e-06
switch ff_low_hot: rsw_m4_low_kohm=2.1948, rsw_m4_high_kohm=2.2837, rsw_m1_low_kohm=2.1947, rsw_m1_high_kohm=2.2835, rsw_m4_kohm=2.2837, rsw_m1_kohm=2.2835, rsw_kohm=2.2837, leak_m4_low_pa=1.249, leak_m4_high_pa=1.2386, leak_m1_low_pa=1.249, leak_m1_high_pa=1.2386, leak_pa=1.249
switch tt_cold: rsw_m4_low_kohm=1.7236, rsw_m4_high_kohm=2.0898, rsw_m1_low_kohm=1.7236, rsw_m1_high_kohm=2.0898, rsw_m4_kohm=2.0898, rsw_m1_kohm=2.0898, rsw_kohm=2.0898, leak_m4_low_pa=3.4694e-06, leak_m4_high_pa=-1.7347e-06, leak_m1_low_pa=3.4694e-06, leak_m1_high_pa=1.7347e-06, leak_pa=3.4694e-06
switch tt_hot: rsw_m4_low_kohm=2.1349, rsw_m4_high_kohm=2.1299, rsw_m1_low_kohm=2.1348, rsw_m1_high_kohm=2.1298, rsw_m4_kohm=2.1349, rsw_m1_kohm=2.1348, rsw_kohm=2.1349, leak_m4_low_pa=1.249, leak_m4_high_pa=1.2489, leak_m1_low_pa=1.249, leak_m1_high_pa=1.2489, leak_pa=1.249
switch ss_cold_low_rc: rsw_m4_low_kohm=2.3756, rsw_m4_high_kohm=4.166, rsw_m1_low_kohm=2.3756, rsw_m1_high_kohm=4.166, rsw_m4_kohm=4.166, rsw_m1_kohm=4.166, rsw_kohm=4.166, leak_m4_low_pa=-1.7347e-06, leak_m4_high_pa=-3.4694e-06, leak_m1_low_pa=5.2042e-06, leak_m1_high_pa=3.4694e-06, leak_pa=5.2042e-06
switch ss_hot_low_rc: rsw_m4_low_kohm=3.2451, rsw_m4_high_kohm=3.2645, rsw_m1_low_kohm=3.2451, rsw_m1_high_kohm=3.2644, rsw_m4_kohm=3.2645, rsw_m1_kohm=3.2644, rsw_kohm=3.2645, leak_m4_low_pa=1.249, leak_m4_high_pa=1.2489, leak_m1_low_pa=1.249, leak_m1_high_pa=1.2489, leak_pa=1.249
switch ff_cold_high_rc: rsw_m4_low_kohm=1.2006, rsw_m4_high_kohm=1.251, rsw_m1_low_kohm=1.2006, rsw_m1_high_kohm=1.251, rsw_m4_kohm=1.251, rsw_m1_kohm=1.251, rsw_kohm=1.251, leak_m4_low_pa=1.0408e-05, leak_m4_high_pa=8.6736e-06, leak_m1_low_pa=1.0408e-05, leak_m1_high_pa=8.6736e-06, leak_pa=1.0408e-05
row switch_resistance, met on the schematic: 4.16597 kOhm (at most 20) at ss_cold_low_rc; 9 values from 1.251 to 4.166
row switch_leakage, met on the schematic: 1.249 pA (at most 20) at ff_low_hot; 9 values from 3.4694e-06 to 1.249
Not a sign-off. Schematic of rangesw; runs in build/crossings/switch/spec
exit status 0
```

## dc

```
$ signoff sim crossings/beadriver.toml dc --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/dc
dc ss_high_cold: vos_mv=0.12242, margin_refp_mv=519.3, margin_refn_mv=481.55, iq_out_ua=308.99, headroom_tail_mv=244.66, err_m4_pct=0.022327, rz_max_kohm=0.21117, err_m1_pct=0.0096054
dc ss_high_hot: vos_mv=0.090151, margin_refp_mv=843.08, margin_refn_mv=555.25, iq_out_ua=385.58, headroom_tail_mv=246.74, err_m4_pct=0.035184, rz_max_kohm=0.34579, err_m1_pct=0.015085
dc ff_low_cold: vos_mv=0.09575, margin_refp_mv=544.95, margin_refn_mv=232.1, iq_out_ua=299.86, headroom_tail_mv=116.36, err_m4_pct=-0.052436, rz_max_kohm=0.32272, err_m1_pct=-0.020819
dc ff_low_hot: vos_mv=0.04097, margin_refp_mv=851.39, margin_refn_mv=306.14, iq_out_ua=413.16, headroom_tail_mv=120.88, err_m4_pct=-0.036225, rz_max_kohm=0.48013, err_m1_pct=-0.013605
dc tt_cold: vos_mv=0.10053, margin_refp_mv=533.57, margin_refn_mv=354.84, iq_out_ua=305.2, headroom_tail_mv=180.61, err_m4_pct=-0.0082549, rz_max_kohm=0.2484, err_m1_pct=-0.0038481
dc tt_hot: vos_mv=0.064784, margin_refp_mv=850.59, margin_refn_mv=429.6, iq_out_ua=394.74, headroom_tail_mv=184.06, err_m4_pct=0.0063179, rz_max_kohm=0.39452, err_m1_pct=0.003343
dc ss_cold_low_rc: vos_mv=0.13937, margin_refp_mv=165.15, margin_refn_mv=131.58, iq_out_ua=209.34, headroom_tail_mv=65.743, err_m4_pct=-0.05264, rz_max_kohm=0.43653, err_m1_pct=-0.020462
dc ss_hot_low_rc: vos_mv=0.072575, margin_refp_mv=484.86, margin_refn_mv=202.26, iq_out_ua=295.72, headroom_tail_mv=67.157, err_m4_pct=-0.035988, rz_max_kohm=0.59842, err_m1_pct=-0.014259
dc ff_cold_high_rc: vos_mv=0.08509, margin_refp_mv=901.71, margin_refn_mv=586.05, iq_out_ua=417.22, headroom_tail_mv=295.94, err_m4_pct=0.023517, rz_max_kohm=0.17728, err_m1_pct=0.0086884
row class_ab_margin_p, met on the schematic: 165.151 mV (at least 100) at ss_cold_low_rc; 9 values from 165.15 to 901.71
row class_ab_margin_n, met on the schematic: 131.582 mV (at least 100) at ss_cold_low_rc; 9 values from 131.58 to 586.05
row output_quiescent, met on the schematic: 209.335 uA (at least 185) at ss_cold_low_rc; 9 values from 209.34 to 417.22
row nulling_resistance, met on the schematic: 0.598424 kOhm (at most 2) at ss_hot_low_rc; 9 values from 0.17728 to 0.59842
row tail_headroom, met on the schematic: 65.743 mV (at least 50) at ss_cold_low_rc; 9 values from 65.743 to 295.94
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/dc/spec
exit status 0
```

## openloop

```
$ signoff sim crossings/beadriver.toml openloop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/openloop
openloop ss_high_cold: pm_m1_deg=68.418, gm_m1_db=17.741, ugf_m1_mhz=3.1686, pm_m4_deg=79.574, gm_m4_db=22.652, ugf_m4_mhz=1.3609, a0_db=118.46, a1_db=45.656, a2_db=44.008, a3_db=28.744, sum_err_db=0.048739
openloop ss_high_hot: pm_m1_deg=71.535, gm_m1_db=18.137, ugf_m1_mhz=2.3556, pm_m4_deg=81.556, gm_m4_db=23.356, ugf_m4_mhz=0.9845, a0_db=112.15, a1_db=45.667, a2_db=39.831, a3_db=26.605, sum_err_db=0.045259
openloop ff_low_cold: pm_m1_deg=65.456, gm_m1_db=17.463, ugf_m1_mhz=3.8148, pm_m4_deg=79.635, gm_m4_db=22.285, ugf_m4_mhz=1.6266, a0_db=112.51, a1_db=42.559, a2_db=42.789, a3_db=27.098, sum_err_db=0.065577
openloop ff_low_hot: pm_m1_deg=70.392, gm_m1_db=17.02, ugf_m1_mhz=2.9092, pm_m4_deg=81.962, gm_m4_db=22.59, ugf_m4_mhz=1.2022, a0_db=105.51, a1_db=44.486, a2_db=35.792, a3_db=25.17, sum_err_db=0.058053
openloop tt_cold: pm_m1_deg=67.555, gm_m1_db=17.428, ugf_m1_mhz=3.4841, pm_m4_deg=79.864, gm_m4_db=22.547, ugf_m4_mhz=1.4875, a0_db=116.58, a1_db=45.026, a2_db=43.488, a3_db=28.015, sum_err_db=0.055591
openloop tt_hot: pm_m1_deg=71.026, gm_m1_db=17.645, ugf_m1_mhz=2.6087, pm_m4_deg=81.787, gm_m4_db=23.071, ugf_m4_mhz=1.0846, a0_db=109.71, a1_db=45.248, a2_db=38.448, a3_db=25.968, sum_err_db=0.050753
openloop ss_cold_low_rc: pm_m1_deg=62.941, gm_m1_db=16.615, ugf_m1_mhz=3.878, pm_m4_deg=78.284, gm_m4_db=21.406, ugf_m4_mhz=1.665, a0_db=114.09, a1_db=43.109, a2_db=42.541, a3_db=28.362, sum_err_db=0.080742
openloop ss_hot_low_rc: pm_m1_deg=69.507, gm_m1_db=16.144, ugf_m1_mhz=2.9542, pm_m4_deg=81.545, gm_m4_db=21.936, ugf_m4_mhz=1.2216, a0_db=109.92, a1_db=44.664, a2_db=38.989, a3_db=26.2, sum_err_db=0.071136
openloop ff_cold_high_rc: pm_m1_deg=69.142, gm_m1_db=18.759, ugf_m1_mhz=3.0642, pm_m4_deg=80.028, gm_m4_db=23.407, ugf_m4_mhz=1.3149, a0_db=117.43, a1_db=45.675, a2_db=44.334, a3_db=27.381, sum_err_db=0.039813
row dc_gain, met on the schematic: 105.506 dB (at least 85) at ff_low_hot; 9 values from 105.51 to 118.46
row phase_margin_m1, met on the schematic: 62.9409 deg (at least 45) at ss_cold_low_rc; 9 values from 62.941 to 71.535
row phase_margin_m4, met on the schematic: 78.2836 deg (at least 45) at ss_cold_low_rc; 9 values from 78.284 to 81.962
row gain_margin_m1, met on the schematic: 16.1444 dB (at least 10) at ss_hot_low_rc; 9 values from 16.144 to 18.759
row stage2_gain, met on the schematic: 35.7918 dB (at least 35) at ff_low_hot; 9 values from 35.792 to 44.334
row stage_gain_sum, met on the schematic: 0.080742 dB (at most 0.5) at ss_cold_low_rc; 9 values from 0.039813 to 0.080742
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/openloop/spec
exit status 0
```

## settle

```
$ signoff sim crossings/beadriver.toml settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/settle
settle ss_high_cold: t_settle_rise_us=0.71521, t_settle_fall_us=0.72727, t_settle_us=0.72727, ifloat_min_ua=12.405
settle ss_high_hot: t_settle_rise_us=1.0063, t_settle_fall_us=1.0138, t_settle_us=1.0138, ifloat_min_ua=9.2523
settle ff_low_cold: t_settle_rise_us=0.61014, t_settle_fall_us=0.61396, t_settle_us=0.61396, ifloat_min_ua=9.3487
settle ff_low_hot: t_settle_rise_us=0.83905, t_settle_fall_us=0.8409, t_settle_us=0.8409, ifloat_min_ua=6.5507
settle tt_cold: t_settle_rise_us=0.66394, t_settle_fall_us=0.6721, t_settle_us=0.6721, ifloat_min_ua=11.121
settle tt_hot: t_settle_rise_us=0.92189, t_settle_fall_us=0.92734, t_settle_us=0.92734, ifloat_min_ua=8.0983
settle ss_cold_low_rc: t_settle_rise_us=0.57803, t_settle_fall_us=0.57274, t_settle_us=0.57803, ifloat_min_ua=9.0598
settle ss_hot_low_rc: t_settle_rise_us=0.81982, t_settle_fall_us=0.81826, t_settle_us=0.81982, ifloat_min_ua=10.387
settle ff_cold_high_rc: t_settle_rise_us=0.75028, t_settle_fall_us=0.76252, t_settle_us=0.76252, ifloat_min_ua=7.8772
row settling_m4, met on the schematic: 0.578032 us (at least 0, at most 2.5) at ss_cold_low_rc; 9 values from 0.57803 to 1.0138
row floating_current, met on the schematic: 6.55067 uA (at least 1) at ff_low_hot; 9 values from 6.5507 to 12.405
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/settle/spec
exit status 0
```

## thd

```
$ signoff sim crossings/beadriver.toml thd --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/thd
thd ss_high_cold: thd_m1_dbc=-139.56, thd_m4_dbc=-130.76, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
thd ss_high_hot: thd_m1_dbc=-129.07, thd_m4_dbc=-120.82, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
thd ff_low_cold: thd_m1_dbc=-128.34, thd_m4_dbc=-120.51, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ff_low_hot: thd_m1_dbc=-121.05, thd_m4_dbc=-113.28, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd tt_cold: thd_m1_dbc=-135.5, thd_m4_dbc=-127.2, thd_floor_m1_dbc=-241.42, thd_floor_m4_dbc=-241.44
thd tt_hot: thd_m1_dbc=-125.72, thd_m4_dbc=-117.76, thd_floor_m1_dbc=-241.42, thd_floor_m4_dbc=-241.44
thd ss_cold_low_rc: thd_m1_dbc=-134.78, thd_m4_dbc=-126.63, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ss_hot_low_rc: thd_m1_dbc=-127.91, thd_m4_dbc=-119.99, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ff_cold_high_rc: thd_m1_dbc=-135.74, thd_m4_dbc=-127.28, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
row thd_m1, met on the schematic: -121.046 dBc (at most -70) at ff_low_hot; 9 values from -139.56 to -121.05
row thd_m4, met on the schematic: -113.283 dBc (at most -70) at ff_low_hot; 9 values from -130.76 to -113.28
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/thd/spec
exit status 0
```
