# Crossings

Made by `make crossings` on 2026-12-25 11:14 UTC at commit 75f37a4.
Each bench ran once at every corner of `crossings/beadriver.toml`. Below each command is what signoff
printed, unedited, failures included.

## composite

```
$ signoff sim crossings/beadriver.toml composite --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/composite
composite ss_high_cold: id_min_ua=9.9956, id_max_ua=9.9999, vgs_pair=0.57399, vsg_load=1.1909, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=0.97255, gds_d1s3_p_us=0.69196, gds_d3s1_p_us=0.31123, va_unit_p=10.282, va_d1s3_p=14.452, va_d3s1_p=32.13, va_ratio_p=3.1248
composite ss_high_hot: id_min_ua=9.9978, id_max_ua=10.001, vgs_pair=0.50567, vsg_load=0.97434, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.89284, gds_d1s3_p_us=0.65138, gds_d3s1_p_us=0.26301, va_unit_p=11.2, va_d1s3_p=15.352, va_d3s1_p=38.022, va_ratio_p=3.3947
composite ff_low_cold: id_min_ua=9.9959, id_max_ua=10, vgs_pair=0.53305, vsg_load=1.1587, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1321, gds_d1s3_p_us=0.80435, gds_d3s1_p_us=0.30362, va_unit_p=8.8335, va_d1s3_p=12.432, va_d3s1_p=32.935, va_ratio_p=3.7285
composite ff_low_hot: id_min_ua=9.9981, id_max_ua=10.001, vgs_pair=0.46402, vsg_load=0.93911, gds_unit_n_us=1.6366, gds_d1s3_n_us=1.217, gds_d3s1_n_us=0.54848, va_unit_n=6.1103, va_d1s3_n=8.2166, va_d3s1_n=18.232, va_ratio_n=2.9839, gds_unit_p_us=1.0283, gds_d1s3_p_us=0.75033, gds_d3s1_p_us=0.27525, va_unit_p=9.7248, va_d1s3_p=13.328, va_d3s1_p=36.331, va_ratio_p=3.7359
composite tt_cold: id_min_ua=9.9957, id_max_ua=10, vgs_pair=0.55349, vsg_load=1.1748, gds_unit_n_us=2.2536, gds_d1s3_n_us=1.6854, gds_d3s1_n_us=0.68409, va_unit_n=4.4373, va_d1s3_n=5.9332, va_d3s1_n=14.618, va_ratio_n=3.2943, gds_unit_p_us=1.0508, gds_d1s3_p_us=0.74716, gds_d3s1_p_us=0.29533, va_unit_p=9.5163, va_d1s3_p=13.384, va_d3s1_p=33.861, va_ratio_p=3.5582
composite tt_hot: id_min_ua=9.9979, id_max_ua=10.001, vgs_pair=0.48483, vsg_load=0.95679, gds_unit_n_us=1.6284, gds_d1s3_n_us=1.2109, gds_d3s1_n_us=0.54651, va_unit_n=6.141, va_d1s3_n=8.2581, va_d3s1_n=18.298, va_ratio_n=2.9796, gds_unit_p_us=0.9592, gds_d1s3_p_us=0.69986, gds_d3s1_p_us=0.26852, va_unit_p=10.425, va_d1s3_p=14.289, va_d3s1_p=37.242, va_ratio_p=3.5722
composite ss_cold_low_rc: id_min_ua=9.9956, id_max_ua=9.9999, vgs_pair=0.57399, vsg_load=1.1909, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=0.97255, gds_d1s3_p_us=0.69196, gds_d3s1_p_us=0.31123, va_unit_p=10.282, va_d1s3_p=14.452, va_d3s1_p=32.13, va_ratio_p=3.1248
composite ss_hot_low_rc: id_min_ua=9.9978, id_max_ua=10.001, vgs_pair=0.50567, vsg_load=0.97434, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.89284, gds_d1s3_p_us=0.65138, gds_d3s1_p_us=0.26301, va_unit_p=11.2, va_d1s3_p=15.352, va_d3s1_p=38.022, va_ratio_p=3.3947
composite ff_cold_high_rc: id_min_ua=9.9959, id_max_ua=10, vgs_pair=0.53305, vsg_load=1.1587, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1321, gds_d1s3_p_us=0.80435, gds_d3s1_p_us=0.30362, va_unit_p=8.8335, va_d1s3_p=12.432, va_d3s1_p=32.935, va_ratio_p=3.7285
row composite_early_n, met on the schematic: 2.97523 (at least 2) at ss_high_hot; 9 values from 2.9752 to 3.2973
row composite_early_p, met on the schematic: 3.12482 (at least 2) at ss_high_cold; 9 values from 3.1248 to 3.7359
Not a sign-off. Schematic of comp_n, comp_p; runs in build/crossings/composite/spec
exit status 0
```

## switch

```
$ signoff sim crossings/beadriver.toml switch --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/switch
switch ss_high_cold: rsw_m4_low_kohm=2.5184, rsw_m4_high_kohm=2.7107, rsw_m1_low_kohm=2.5184, rsw_m1_high_kohm=2.7107, rsw_m4_kohm=2.7107, rsw_m1_kohm=2.7107, rsw_kohm=2.7107
switch ss_high_hot: rsw_m4_low_kohm=3.176, rsw_m4_high_kohm=3.1307, rsw_m1_low_kohm=3.176, rsw_m1_high_kohm=3.1307, rsw_m4_kohm=3.176, rsw_m1_kohm=3.176, rsw_kohm=3.176
switch ff_low_cold: rsw_m4_low_kohm=2.7233, rsw_m4_high_kohm=3.4845, rsw_m1_low_kohm=2.7233, rsw_m1_high_kohm=3.4845, rsw_m4_kohm=3.4845, rsw_m1_kohm=3.4845, rsw_kohm=3.4845
switch ff_low_hot: rsw_m4_low_kohm=3.3529, rsw_m4_high_kohm=3.6961, rsw_m1_low_kohm=3.3527, rsw_m1_high_kohm=3.6958, rsw_m4_kohm=3.6961, rsw_m1_kohm=3.6958, rsw_kohm=3.6961
switch tt_cold: rsw_m4_low_kohm=2.5916, rsw_m4_high_kohm=3.018, rsw_m1_low_kohm=2.5916, rsw_m1_high_kohm=3.018, rsw_m4_kohm=3.018, rsw_m1_kohm=3.018, rsw_kohm=3.018
switch tt_hot: rsw_m4_low_kohm=3.2406, rsw_m4_high_kohm=3.354, rsw_m1_low_kohm=3.2405, rsw_m1_high_kohm=3.3539, rsw_m4_kohm=3.354, rsw_m1_kohm=3.3539, rsw_kohm=3.354
switch ss_cold_low_rc: rsw_m4_low_kohm=3.9799, rsw_m4_high_kohm=5.6063, rsw_m1_low_kohm=3.9799, rsw_m1_high_kohm=5.6063, rsw_m4_kohm=5.6063, rsw_m1_kohm=5.6063, rsw_kohm=5.6063
switch ss_hot_low_rc: rsw_m4_low_kohm=4.7384, rsw_m4_high_kohm=5.035, rsw_m1_low_kohm=4.7384, rsw_m1_high_kohm=5.0349, rsw_m4_kohm=5.035, rsw_m1_kohm=5.0349, rsw_kohm=5.035
switch ff_cold_high_rc: rsw_m4_low_kohm=1.8165, rsw_m4_high_kohm=1.9518, rsw_m1_low_kohm=1.8165, rsw_m1_high_kohm=1.9518, rsw_m4_kohm=1.9518, rsw_m1_kohm=1.9518, rsw_kohm=1.9518
row switch_resistance, met on the schematic: 5.60631 kOhm (at most 20) at ss_cold_low_rc; 9 values from 1.9518 to 5.6063
Not a sign-off. Schematic of rangesw; runs in build/crossings/switch/spec
exit status 0
```

## dc

```
$ signoff sim crossings/beadriver.toml dc --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/dc
dc ss_high_cold: vos_mv=0.20115, margin_refp_mv=519.3, margin_refn_mv=481.55, iq_out_ua=338.92, headroom_tail_mv=244.72, err_m4_pct=0.022998, rz_max_kohm=0.21274, err_m1_pct=0.0080511
dc ss_high_hot: vos_mv=0.18032, margin_refp_mv=843.08, margin_refn_mv=555.25, iq_out_ua=416.71, headroom_tail_mv=246.81, err_m4_pct=0.03429, rz_max_kohm=0.34844, err_m1_pct=0.012894
dc ff_low_cold: vos_mv=0.2403, margin_refp_mv=544.95, margin_refn_mv=232.1, iq_out_ua=340.28, headroom_tail_mv=116.48, err_m4_pct=-0.052376, rz_max_kohm=0.32968, err_m1_pct=-0.020529
dc ff_low_hot: vos_mv=0.20722, margin_refp_mv=851.39, margin_refn_mv=306.14, iq_out_ua=465.77, headroom_tail_mv=121.02, err_m4_pct=-0.0481, rz_max_kohm=0.49114, err_m1_pct=-0.018266
dc tt_cold: vos_mv=0.1921, margin_refp_mv=533.57, margin_refn_mv=354.84, iq_out_ua=338.07, headroom_tail_mv=180.69, err_m4_pct=-0.0078759, rz_max_kohm=0.25128, err_m1_pct=-0.0024511
dc tt_hot: vos_mv=0.17637, margin_refp_mv=850.59, margin_refn_mv=429.6, iq_out_ua=432.3, headroom_tail_mv=184.15, err_m4_pct=0.0022984, rz_max_kohm=0.39923, err_m1_pct=0.0021412
dc ss_cold_low_rc: vos_mv=0.27667, margin_refp_mv=165.15, margin_refn_mv=131.58, iq_out_ua=238.17, headroom_tail_mv=65.86, err_m4_pct=-0.053474, rz_max_kohm=0.44726, err_m1_pct=-0.021438
dc ss_hot_low_rc: vos_mv=0.19255, margin_refp_mv=484.86, margin_refn_mv=202.26, iq_out_ua=325.66, headroom_tail_mv=67.256, err_m4_pct=-0.038363, rz_max_kohm=0.60937, err_m1_pct=-0.014565
dc ff_cold_high_rc: vos_mv=0.17625, margin_refp_mv=901.71, margin_refn_mv=586.05, iq_out_ua=462.23, headroom_tail_mv=296.02, err_m4_pct=0.024277, rz_max_kohm=0.17871, err_m1_pct=0.010304
row class_ab_margin_p, met on the schematic: 165.151 mV (at least 100) at ss_cold_low_rc; 9 values from 165.15 to 901.71
row class_ab_margin_n, met on the schematic: 131.582 mV (at least 100) at ss_cold_low_rc; 9 values from 131.58 to 586.05
row output_quiescent, met on the schematic: 238.167 uA (at least 185) at ss_cold_low_rc; 9 values from 238.17 to 465.77
row nulling_resistance, met on the schematic: 0.609365 kOhm (at most 2) at ss_hot_low_rc; 9 values from 0.17871 to 0.60937
row tail_headroom, met on the schematic: 65.8603 mV (at least 50) at ss_cold_low_rc; 9 values from 65.86 to 296.02
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/dc/spec
exit status 0
```

## openloop

```
$ signoff sim crossings/beadriver.toml openloop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/openloop
openloop ss_high_cold: pm_m1_deg=60.475, gm_m1_db=14.454, ugf_m1_mhz=3.2455, pm_m4_deg=78.615, gm_m4_db=20.924, ugf_m4_mhz=1.3638, a0_db=118.58, a1_db=45.746, a2_db=43.935, a3_db=28.848, sum_err_db=0.046217
openloop ss_high_hot: pm_m1_deg=65.812, gm_m1_db=15.41, ugf_m1_mhz=2.3933, pm_m4_deg=80.843, gm_m4_db=22.194, ugf_m4_mhz=0.98485, a0_db=106.07, a1_db=45.7, a2_db=33.694, a3_db=26.628, sum_err_db=0.04339
openloop ff_low_cold: pm_m1_deg=59.825, gm_m1_db=13.851, ugf_m1_mhz=3.8731, pm_m4_deg=78.709, gm_m4_db=20.846, ugf_m4_mhz=1.6273, a0_db=111.56, a1_db=43.422, a2_db=40.891, a3_db=27.181, sum_err_db=0.061007
openloop ff_low_hot: pm_m1_deg=65.614, gm_m1_db=14.411, ugf_m1_mhz=2.9197, pm_m4_deg=80.986, gm_m4_db=21.717, ugf_m4_mhz=1.1963, a0_db=90.378, a1_db=44.724, a2_db=20.59, a3_db=25.01, sum_err_db=0.054272
openloop tt_cold: pm_m1_deg=60.929, gm_m1_db=14.344, ugf_m1_mhz=3.5553, pm_m4_deg=78.981, gm_m4_db=21.048, ugf_m4_mhz=1.4895, a0_db=116.55, a1_db=45.189, a2_db=43.203, a3_db=28.109, sum_err_db=0.052397
openloop tt_hot: pm_m1_deg=65.965, gm_m1_db=15.024, ugf_m1_mhz=2.6389, pm_m4_deg=81.026, gm_m4_db=22.045, ugf_m4_mhz=1.0833, a0_db=99.209, a1_db=45.318, a2_db=27.904, a3_db=25.939, sum_err_db=0.048235
openloop ss_cold_low_rc: pm_m1_deg=58.006, gm_m1_db=13.197, ugf_m1_mhz=3.9487, pm_m4_deg=77.794, gm_m4_db=20.208, ugf_m4_mhz=1.6671, a0_db=115.93, a1_db=43.795, a2_db=43.413, a3_db=28.65, sum_err_db=0.0756
openloop ss_hot_low_rc: pm_m1_deg=65.255, gm_m1_db=14.318, ugf_m1_mhz=2.9746, pm_m4_deg=80.802, gm_m4_db=21.545, ugf_m4_mhz=1.2203, a0_db=103.11, a1_db=44.835, a2_db=31.922, a3_db=26.289, sum_err_db=0.067869
openloop ff_cold_high_rc: pm_m1_deg=61.496, gm_m1_db=14.923, ugf_m1_mhz=3.1431, pm_m4_deg=79.099, gm_m4_db=21.38, ugf_m4_mhz=1.3177, a0_db=115.36, a1_db=45.76, a2_db=42.183, a3_db=27.374, sum_err_db=0.037214
row dc_gain, met on the schematic: 90.3776 dB (at least 85) at ff_low_hot; 9 values from 90.378 to 118.58
row phase_margin_m1, met on the schematic: 58.0059 deg (at least 45) at ss_cold_low_rc; 9 values from 58.006 to 65.965
row phase_margin_m4, met on the schematic: 77.7938 deg (at least 45) at ss_cold_low_rc; 9 values from 77.794 to 81.026
row gain_margin_m1, met on the schematic: 13.1968 dB (at least 10) at ss_cold_low_rc; 9 values from 13.197 to 15.41
row stage2_gain, missed on the schematic: 20.5898 dB (at least 35) at ff_low_hot; 9 values from 20.59 to 43.935, 4 outside
row stage_gain_sum, met on the schematic: 0.0756003 dB (at most 0.5) at ss_cold_low_rc; 9 values from 0.037214 to 0.0756
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/openloop/spec
exit status 1
```

## settle

```
$ signoff sim crossings/beadriver.toml settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/settle
settle ss_high_cold: t_settle_rise_us=0.70626, t_settle_fall_us=0.71702, t_settle_us=0.71702, ifloat_min_ua=11.039
settle ss_high_hot: t_settle_rise_us=0.99484, t_settle_fall_us=1.0013, t_settle_us=1.0013, ifloat_min_ua=8.2879
settle ff_low_cold: t_settle_rise_us=0.60102, t_settle_fall_us=0.60401, t_settle_us=0.60401, ifloat_min_ua=7.8807
settle ff_low_hot: t_settle_rise_us=0.82956, t_settle_fall_us=0.82842, t_settle_us=0.82956, ifloat_min_ua=5.3894
settle tt_cold: t_settle_rise_us=0.65559, t_settle_fall_us=0.66273, t_settle_us=0.66273, ifloat_min_ua=9.7409
settle tt_hot: t_settle_rise_us=0.91135, t_settle_fall_us=0.91561, t_settle_us=0.91561, ifloat_min_ua=7.0725
settle ss_cold_low_rc: t_settle_rise_us=0.57379, t_settle_fall_us=0.57119, t_settle_us=0.57379, ifloat_min_ua=7.6228
settle ss_hot_low_rc: t_settle_rise_us=0.80897, t_settle_fall_us=0.80675, t_settle_us=0.80897, ifloat_min_ua=9.1718
settle ff_cold_high_rc: t_settle_rise_us=0.74211, t_settle_fall_us=0.75251, t_settle_us=0.75251, ifloat_min_ua=6.7313
row settling_m4, met on the schematic: 0.573786 us (at least 0, at most 2.5) at ss_cold_low_rc; 9 values from 0.57379 to 1.0013
row floating_current, met on the schematic: 5.38943 uA (at least 1) at ff_low_hot; 9 values from 5.3894 to 11.039
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/settle/spec
exit status 0
```

## thd

```
$ signoff sim crossings/beadriver.toml thd --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 2 --out build/crossings/thd
thd ss_high_cold: thd_m1_dbc=-124.79, thd_m4_dbc=-125.48, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
thd ss_high_hot: thd_m1_dbc=-92.794, thd_m4_dbc=-111.44, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
thd ff_low_cold: thd_m1_dbc=-124.63, thd_m4_dbc=-122.99, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ff_low_hot: thd_m1_dbc=-93.862, thd_m4_dbc=-99.272, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd tt_cold: thd_m1_dbc=-121.53, thd_m4_dbc=-120.07, thd_floor_m1_dbc=-241.42, thd_floor_m4_dbc=-241.44
thd tt_hot: thd_m1_dbc=-93.507, thd_m4_dbc=-108.03, thd_floor_m1_dbc=-241.42, thd_floor_m4_dbc=-241.44
thd ss_cold_low_rc: thd_m1_dbc=-123.7, thd_m4_dbc=-122.06, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ss_hot_low_rc: thd_m1_dbc=-94.008, thd_m4_dbc=-113.16, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ff_cold_high_rc: thd_m1_dbc=-119.77, thd_m4_dbc=-118.17, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
row thd_m1, met on the schematic: -92.7937 dBc (at most -70) at ss_high_hot; 9 values from -124.79 to -92.794
row thd_m4, met on the schematic: -99.2718 dBc (at most -70) at ff_low_hot; 9 values from -125.48 to -99.272
Not a sign-off. Schematic of bias, chain, rangesw, stage1, stage2 and 1 more; runs in build/crossings/thd/spec
exit status 0
```
