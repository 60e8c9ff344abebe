# Crossings

Made by `make crossings` on 2026-12-25 11:44 UTC at commit 64895e6.
Each bench ran once at every corner of `crossings/beadriver.toml`. Below each command is what signoff
printed, unedited, failures included.

## composite

```
$ signoff sim crossings/beadriver.toml composite --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/composite
composite ss_high_cold: id_min_ua=9.9956, id_max_ua=9.9999, vgs_pair=0.57399, vsg_load=1.1909, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=1.0196, gds_d1s3_p_us=0.73854, gds_d3s1_p_us=0.31123, va_unit_p=9.8074, va_d1s3_p=13.54, va_d3s1_p=32.13, va_ratio_p=3.2761
composite ss_high_hot: id_min_ua=9.9978, id_max_ua=10.001, vgs_pair=0.50567, vsg_load=0.97434, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.91085, gds_d1s3_p_us=0.66923, gds_d3s1_p_us=0.26301, va_unit_p=10.979, va_d1s3_p=14.943, va_d3s1_p=38.022, va_ratio_p=3.4632
composite ff_low_cold: id_min_ua=9.9959, id_max_ua=10, vgs_pair=0.53305, vsg_load=1.1587, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1137, gds_d1s3_p_us=0.78594, gds_d3s1_p_us=0.30362, va_unit_p=8.979, va_d1s3_p=12.724, va_d3s1_p=32.935, va_ratio_p=3.6681
composite ff_low_hot: id_min_ua=9.9981, id_max_ua=10.001, vgs_pair=0.46402, vsg_load=0.93911, gds_unit_n_us=1.6366, gds_d1s3_n_us=1.217, gds_d3s1_n_us=0.54848, va_unit_n=6.1103, va_d1s3_n=8.2166, va_d3s1_n=18.232, va_ratio_n=2.9839, gds_unit_p_us=1.0135, gds_d1s3_p_us=0.73468, gds_d3s1_p_us=0.27525, va_unit_p=9.8672, va_d1s3_p=13.611, va_d3s1_p=36.331, va_ratio_p=3.682
composite tt_cold: id_min_ua=9.9957, id_max_ua=10, vgs_pair=0.55349, vsg_load=1.1748, gds_unit_n_us=2.2536, gds_d1s3_n_us=1.6854, gds_d3s1_n_us=0.68409, va_unit_n=4.4373, va_d1s3_n=5.9332, va_d3s1_n=14.618, va_ratio_n=3.2943, gds_unit_p_us=1.0508, gds_d1s3_p_us=0.74716, gds_d3s1_p_us=0.29533, va_unit_p=9.5163, va_d1s3_p=13.384, va_d3s1_p=33.861, va_ratio_p=3.5582
composite tt_hot: id_min_ua=9.9979, id_max_ua=10.001, vgs_pair=0.48483, vsg_load=0.95679, gds_unit_n_us=1.6284, gds_d1s3_n_us=1.2109, gds_d3s1_n_us=0.54651, va_unit_n=6.141, va_d1s3_n=8.2581, va_d3s1_n=18.298, va_ratio_n=2.9796, gds_unit_p_us=0.9592, gds_d1s3_p_us=0.69986, gds_d3s1_p_us=0.26852, va_unit_p=10.425, va_d1s3_p=14.289, va_d3s1_p=37.242, va_ratio_p=3.5722
composite ss_cold_low_rc: id_min_ua=9.9956, id_max_ua=9.9999, vgs_pair=0.57399, vsg_load=1.1909, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=1.0196, gds_d1s3_p_us=0.73854, gds_d3s1_p_us=0.31123, va_unit_p=9.8074, va_d1s3_p=13.54, va_d3s1_p=32.13, va_ratio_p=3.2761
composite ss_hot_low_rc: id_min_ua=9.9978, id_max_ua=10.001, vgs_pair=0.50567, vsg_load=0.97434, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.91085, gds_d1s3_p_us=0.66923, gds_d3s1_p_us=0.26301, va_unit_p=10.979, va_d1s3_p=14.943, va_d3s1_p=38.022, va_ratio_p=3.4632
composite ff_cold_high_rc: id_min_ua=9.9959, id_max_ua=10, vgs_pair=0.53305, vsg_load=1.1587, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1137, gds_d1s3_p_us=0.78594, gds_d3s1_p_us=0.30362, va_unit_p=8.979, va_d1s3_p=12.724, va_d3s1_p=32.935, va_ratio_p=3.6681
composite sf_low_cold: id_min_ua=9.9953, id_max_ua=10, vgs_pair=0.52473, vsg_load=1.2237, gds_unit_n_us=2.2507, gds_d1s3_n_us=1.6831, gds_d3s1_n_us=0.68411, va_unit_n=4.443, va_d1s3_n=5.9415, va_d3s1_n=14.618, va_ratio_n=3.29, gds_unit_p_us=1.0381, gds_d1s3_p_us=0.73743, gds_d3s1_p_us=0.29081, va_unit_p=9.6328, va_d1s3_p=13.561, va_d3s1_p=34.387, va_ratio_p=3.5698
composite sf_low_hot: id_min_ua=9.9974, id_max_ua=10.001, vgs_pair=0.45572, vsg_load=1.0059, gds_unit_n_us=1.6292, gds_d1s3_n_us=1.2115, gds_d3s1_n_us=0.5467, va_unit_n=6.1381, va_d1s3_n=8.2542, va_d3s1_n=18.291, va_ratio_n=2.98, gds_unit_p_us=0.93835, gds_d1s3_p_us=0.68413, gds_d3s1_p_us=0.2619, va_unit_p=10.657, va_d1s3_p=14.617, va_d3s1_p=38.182, va_ratio_p=3.5829
composite fs_low_cold: id_min_ua=9.9962, id_max_ua=9.9998, vgs_pair=0.58235, vsg_load=1.1261, gds_unit_n_us=2.2553, gds_d1s3_n_us=1.6869, gds_d3s1_n_us=0.68399, va_unit_n=4.434, va_d1s3_n=5.9281, va_d3s1_n=14.62, va_ratio_n=3.2973, gds_unit_p_us=1.0642, gds_d1s3_p_us=0.75737, gds_d3s1_p_us=0.30015, va_unit_p=9.3963, va_d1s3_p=13.204, va_d3s1_p=33.317, va_ratio_p=3.5457
composite fs_low_hot: id_min_ua=9.9984, id_max_ua=10.001, vgs_pair=0.51399, vsg_load=0.90788, gds_unit_n_us=1.6273, gds_d1s3_n_us=1.2101, gds_d3s1_n_us=0.54628, va_unit_n=6.1452, va_d1s3_n=8.2638, va_d3s1_n=18.306, va_ratio_n=2.9788, gds_unit_p_us=0.98194, gds_d1s3_p_us=0.71696, gds_d3s1_p_us=0.2758, va_unit_p=10.184, va_d1s3_p=13.948, va_d3s1_p=36.258, va_ratio_p=3.5603
row composite_early_n, met: 2.97523 (at least 2) at ss_high_hot; 13 values from 2.9752 to 3.2973
row composite_early_p, met: 3.2761 (at least 2) at ss_high_cold; 13 values from 3.2761 to 3.682
Not a sign-off. Configured netlists; runs in build/crossings/composite/spec
exit status 0
```

## switch

```
$ signoff sim crossings/beadriver.toml switch --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/switch
switch ss_high_cold: rsw_m4_low_kohm=1.6381, rsw_m4_high_kohm=2.0081, rsw_m1_low_kohm=1.6381, rsw_m1_high_kohm=2.0081, rsw_m4_kohm=2.0081, rsw_m1_kohm=2.0081, rsw_kohm=2.0081, leak_m4_low_pa=1.3878e-05, leak_m4_high_pa=8.6736e-06, leak_m1_low_pa=1.0408e-05, leak_m1_high_pa=1.0408e-05, leak_pa=1.3878e-05
switch ss_high_hot: rsw_m4_low_kohm=2.1097, rsw_m4_high_kohm=2.0137, rsw_m1_low_kohm=2.1097, rsw_m1_high_kohm=2.0137, rsw_m4_kohm=2.1097, rsw_m1_kohm=2.1097, rsw_kohm=2.1097, leak_m4_low_pa=1.249, leak_m4_high_pa=1.249, leak_m1_low_pa=1.249, leak_m1_high_pa=1.249, leak_pa=1.249
switch ff_low_cold: rsw_m4_low_kohm=1.8467, rsw_m4_high_kohm=2.1866, rsw_m1_low_kohm=1.8467, rsw_m1_high_kohm=2.1866, rsw_m4_kohm=2.1866, rsw_m1_kohm=2.1866, rsw_kohm=2.1866, leak_m4_low_pa=-1.7347e-06, leak_m4_high_pa=-5.2042e-06, leak_m1_low_pa=-5.2042e-06, leak_m1_high_pa=-5.2042e-06, leak_pa=5.2042e-06
switch ff_low_hot: rsw_m4_low_kohm=2.1948, rsw_m4_high_kohm=2.2837, rsw_m1_low_kohm=2.1947, rsw_m1_high_kohm=2.2835, rsw_m4_kohm=2.2837, rsw_m1_kohm=2.2835, rsw_kohm=2.2837, leak_m4_low_pa=1.249, leak_m4_high_pa=1.2386, leak_m1_low_pa=1.249, leak_m1_high_pa=1.2386, leak_pa=1.249
switch tt_cold: rsw_m4_low_kohm=1.7236, rsw_m4_high_kohm=2.0898, rsw_m1_low_kohm=1.7236, rsw_m1_high_kohm=2.0898, rsw_m4_kohm=2.0898, rsw_m1_kohm=2.0898, rsw_kohm=2.0898, leak_m4_low_pa=3.4694e-06, leak_m4_high_pa=-1.7347e-06, leak_m1_low_pa=3.4694e-06, leak_m1_high_pa=1.7347e-06, leak_pa=3.4694e-06
switch tt_hot: rsw_m4_low_kohm=2.1349, rsw_m4_high_kohm=2.1299, rsw_m1_low_kohm=2.1348, rsw_m1_high_kohm=2.1298, rsw_m4_kohm=2.1349, rsw_m1_kohm=2.1348, rsw_kohm=2.1349, leak_m4_low_pa=1.249, leak_m4_high_pa=1.2489, leak_m1_low_pa=1.249, leak_m1_high_pa=1.2489, leak_pa=1.249
switch ss_cold_low_rc: rsw_m4_low_kohm=2.3756, rsw_m4_high_kohm=4.166, rsw_m1_low_kohm=2.3756, rsw_m1_high_kohm=4.166, rsw_m4_kohm=4.166, rsw_m1_kohm=4.166, rsw_kohm=4.166, leak_m4_low_pa=-1.7347e-06, leak_m4_high_pa=-3.4694e-06, leak_m1_low_pa=5.2042e-06, leak_m1_high_pa=3.4694e-06, leak_pa=5.2042e-06
switch ss_hot_low_rc: rsw_m4_low_kohm=3.2451, rsw_m4_high_kohm=3.2645, rsw_m1_low_kohm=3.2451, rsw_m1_high_kohm=3.2644, rsw_m4_kohm=3.2645, rsw_m1_kohm=3.2644, rsw_kohm=3.2645, leak_m4_low_pa=1.249, leak_m4_high_pa=1.2489, leak_m1_low_pa=1.249, leak_m1_high_pa=1.2489, leak_pa=1.249
switch ff_cold_high_rc: rsw_m4_low_kohm=1.2006, rsw_m4_high_kohm=1.251, rsw_m1_low_kohm=1.2006, rsw_m1_high_kohm=1.251, rsw_m4_kohm=1.251, rsw_m1_kohm=1.251, rsw_kohm=1.251, leak_m4_low_pa=1.0408e-05, leak_m4_high_pa=8.6736e-06, leak_m1_low_pa=1.0408e-05, leak_m1_high_pa=8.6736e-06, leak_pa=1.0408e-05
switch sf_low_cold: rsw_m4_low_kohm=1.8948, rsw_m4_high_kohm=5.4169, rsw_m1_low_kohm=1.8948, rsw_m1_high_kohm=5.4169, rsw_m4_kohm=5.4169, rsw_m1_kohm=5.4169, rsw_kohm=5.4169, leak_m4_low_pa=-3.4694e-06, leak_m4_high_pa=-3.4694e-06, leak_m1_low_pa=3.4694e-06, leak_m1_high_pa=3.4694e-06, leak_pa=3.4694e-06
switch sf_low_hot: rsw_m4_low_kohm=2.7755, rsw_m4_high_kohm=3.3544, rsw_m1_low_kohm=2.7755, rsw_m1_high_kohm=3.3544, rsw_m4_kohm=3.3544, rsw_m1_kohm=3.3544, rsw_kohm=3.3544, leak_m4_low_pa=1.249, leak_m4_high_pa=1.249, leak_m1_low_pa=1.249, leak_m1_high_pa=1.249, leak_pa=1.249
switch fs_low_cold: rsw_m4_low_kohm=2.2229, rsw_m4_high_kohm=2.0466, rsw_m1_low_kohm=2.2229, rsw_m1_high_kohm=2.0466, rsw_m4_kohm=2.2229, rsw_m1_kohm=2.2229, rsw_kohm=2.2229, leak_m4_low_pa=-3.4694e-06, leak_m4_high_pa=-3.4694e-06, leak_m1_low_pa=5.2042e-06, leak_m1_high_pa=3.4694e-06, leak_pa=5.2042e-06
switch fs_low_hot: rsw_m4_low_kohm=2.3972, rsw_m4_high_kohm=2.2963, rsw_m1_low_kohm=2.397, rsw_m1_high_kohm=2.2961, rsw_m4_kohm=2.3972, rsw_m1_kohm=2.397, rsw_kohm=2.3972, leak_m4_low_pa=1.249, leak_m4_high_pa=1.2014, leak_m1_low_pa=1.249, leak_m1_high_pa=1.2014, leak_pa=1.249
row switch_resistance, met on the schematic: 5.41688 kOhm (at most 20) at sf_low_cold; 13 values from 1.251 to 5.4169
row switch_leakage, met on the schematic: 1.249 pA (at most 20) at ff_low_hot; 13 values from 3.4694e-06 to 1.249
Not a sign-off. Schematic of rangesw; runs in build/crossings/switch/spec
exit status 0
```

## dc

```
$ signoff sim crossings/beadriver.toml dc --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/dc
dc ss_high_cold: vos_mv=0.096246, margin_refp_mv=564, margin_refn_mv=481.24, iq_out_ua=280.16, headroom_tail_mv=243.92, err_m4_pct=0.022408, rz_max_kohm=0.21151, err_m1_pct=0.01007
dc ss_high_hot: vos_mv=0.054741, margin_refp_mv=901.3, margin_refn_mv=554.9, iq_out_ua=369.32, headroom_tail_mv=245.95, err_m4_pct=0.036073, rz_max_kohm=0.34723, err_m1_pct=0.015258
dc ff_low_cold: vos_mv=0.086441, margin_refp_mv=591.7, margin_refn_mv=231.78, iq_out_ua=291.54, headroom_tail_mv=116.07, err_m4_pct=-0.052827, rz_max_kohm=0.32748, err_m1_pct=-0.021075
dc ff_low_hot: vos_mv=0.017114, margin_refp_mv=910.83, margin_refn_mv=305.8, iq_out_ua=418.46, headroom_tail_mv=120.58, err_m4_pct=-0.034731, rz_max_kohm=0.48784, err_m1_pct=-0.013919
dc tt_cold: vos_mv=0.083053, margin_refp_mv=579.18, margin_refn_mv=354.52, iq_out_ua=285.59, headroom_tail_mv=180.09, err_m4_pct=-0.0085889, rz_max_kohm=0.24987, err_m1_pct=-0.0028535
dc tt_hot: vos_mv=0.036011, margin_refp_mv=909.6, margin_refn_mv=429.25, iq_out_ua=387.72, headroom_tail_mv=183.52, err_m4_pct=0.0068827, rz_max_kohm=0.39783, err_m1_pct=0.0028928
dc ss_cold_low_rc: vos_mv=0.12876, margin_refp_mv=208.71, margin_refn_mv=131.28, iq_out_ua=191.68, headroom_tail_mv=65.04, err_m4_pct=-0.053519, rz_max_kohm=0.44035, err_m1_pct=-0.02222
dc ss_hot_low_rc: vos_mv=0.048857, margin_refp_mv=542.59, margin_refn_mv=201.92, iq_out_ua=284.86, headroom_tail_mv=66.397, err_m4_pct=-0.036128, rz_max_kohm=0.60452, err_m1_pct=-0.014749
dc ff_cold_high_rc: vos_mv=0.059599, margin_refp_mv=948.9, margin_refn_mv=585.73, iq_out_ua=399.63, headroom_tail_mv=295.62, err_m4_pct=0.023189, rz_max_kohm=0.17812, err_m1_pct=0.0088878
dc sf_low_cold: vos_mv=0.33247, margin_refp_mv=127.21, margin_refn_mv=253.88, iq_out_ua=188.03, headroom_tail_mv=120.9, err_m4_pct=-0.010304, rz_max_kohm=0.29101, err_m1_pct=-0.0050646
dc sf_low_hot: vos_mv=0.019426, margin_refp_mv=465.62, margin_refn_mv=324.19, iq_out_ua=284.09, headroom_tail_mv=125.18, err_m4_pct=0.0056379, rz_max_kohm=0.44586, err_m1_pct=0.0013759
dc fs_low_cold: vos_mv=0.098074, margin_refp_mv=678.84, margin_refn_mv=111.15, iq_out_ua=294.68, headroom_tail_mv=59.77, err_m4_pct=-0.0080154, rz_max_kohm=0.53368, err_m1_pct=-0.0028842
dc fs_low_hot: vos_mv=0.046362, margin_refp_mv=986.24, margin_refn_mv=184.38, iq_out_ua=432.11, headroom_tail_mv=61.726, err_m4_pct=0.0064308, rz_max_kohm=0.69565, err_m1_pct=0.002655
row class_ab_margin_p, met on the schematic: 127.206 mV (at least 100) at sf_low_cold; 13 values from 127.21 to 986.24
row class_ab_margin_n, met on the schematic: 111.146 mV (at least 100) at fs_low_cold; 13 values from 111.15 to 585.73
row output_quiescent, met on the schematic: 188.032 uA (at least 185) at sf_low_cold; 13 values from 188.03 to 432.11
row nulling_resistance, met on the schematic: 0.695647 kOhm (at most 2) at fs_low_hot; 13 values from 0.17812 to 0.69565
row tail_headroom, met on the schematic: 59.7703 mV (at least 50) at fs_low_cold; 13 values from 59.77 to 295.62
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/dc/spec
exit status 0
```

## openloop

```
$ signoff sim crossings/beadriver.toml openloop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/openloop
openloop ss_high_cold: pm_m1_deg=68.291, gm_m1_db=17.147, ugf_m1_mhz=3.0665, pm_m4_deg=79.695, gm_m4_db=22.409, ugf_m4_mhz=1.3153, a0_db=118.43, a1_db=45.642, a2_db=45.304, a3_db=27.428, sum_err_db=0.053147
openloop ss_high_hot: pm_m1_deg=71.469, gm_m1_db=17.872, ugf_m1_mhz=2.2756, pm_m4_deg=81.666, gm_m4_db=23.187, ugf_m4_mhz=0.9499, a0_db=112.8, a1_db=45.656, a2_db=41.522, a3_db=25.573, sum_err_db=0.047435
openloop ff_low_cold: pm_m1_deg=65.443, gm_m1_db=17.123, ugf_m1_mhz=3.6675, pm_m4_deg=79.787, gm_m4_db=21.951, ugf_m4_mhz=1.5578, a0_db=113.29, a1_db=42.692, a2_db=44.517, a3_db=26.017, sum_err_db=0.066474
openloop ff_low_hot: pm_m1_deg=70.372, gm_m1_db=17.116, ugf_m1_mhz=2.7865, pm_m4_deg=82.067, gm_m4_db=22.522, ugf_m4_mhz=1.1493, a0_db=108.27, a1_db=44.484, a2_db=39.353, a3_db=24.375, sum_err_db=0.057687
openloop tt_cold: pm_m1_deg=67.4, gm_m1_db=17.046, ugf_m1_mhz=3.3606, pm_m4_deg=79.964, gm_m4_db=22.243, ugf_m4_mhz=1.4315, a0_db=116.84, a1_db=45.03, a2_db=44.948, a3_db=26.805, sum_err_db=0.058439
openloop tt_hot: pm_m1_deg=70.957, gm_m1_db=17.578, ugf_m1_mhz=2.5106, pm_m4_deg=81.886, gm_m4_db=22.921, ugf_m4_mhz=1.042, a0_db=111.03, a1_db=45.24, a2_db=40.698, a3_db=25.038, sum_err_db=0.051802
openloop ss_cold_low_rc: pm_m1_deg=62.767, gm_m1_db=15.632, ugf_m1_mhz=3.7305, pm_m4_deg=78.397, gm_m4_db=20.732, ugf_m4_mhz=1.5934, a0_db=113.99, a1_db=43.188, a2_db=43.825, a3_db=26.892, sum_err_db=0.086936
openloop ss_hot_low_rc: pm_m1_deg=69.393, gm_m1_db=15.743, ugf_m1_mhz=2.8293, pm_m4_deg=81.628, gm_m4_db=21.52, ugf_m4_mhz=1.1665, a0_db=110.54, a1_db=44.654, a2_db=40.739, a3_db=25.078, sum_err_db=0.074114
openloop ff_cold_high_rc: pm_m1_deg=69.064, gm_m1_db=18.783, ugf_m1_mhz=2.9658, pm_m4_deg=80.153, gm_m4_db=23.401, ugf_m4_mhz=1.2717, a0_db=118.05, a1_db=45.669, a2_db=45.917, a3_db=26.421, sum_err_db=0.040734
openloop sf_low_cold: pm_m1_deg=60.651, gm_m1_db=18.848, ugf_m1_mhz=2.987, pm_m4_deg=76.991, gm_m4_db=22.386, ugf_m4_mhz=1.3279, a0_db=103.7, a1_db=32.884, a2_db=43.533, a3_db=27.212, sum_err_db=0.071584
openloop sf_low_hot: pm_m1_deg=70.117, gm_m1_db=17.277, ugf_m1_mhz=2.4508, pm_m4_deg=81.566, gm_m4_db=22.658, ugf_m4_mhz=1.0191, a0_db=107.15, a1_db=43.081, a2_db=38.902, a3_db=25.109, sum_err_db=0.059053
openloop fs_low_cold: pm_m1_deg=66.554, gm_m1_db=17.228, ugf_m1_mhz=3.3108, pm_m4_deg=79.624, gm_m4_db=22.053, ugf_m4_mhz=1.4137, a0_db=115.3, a1_db=44.896, a2_db=44.317, a3_db=26.035, sum_err_db=0.05584
openloop fs_low_hot: pm_m1_deg=70.535, gm_m1_db=17.901, ugf_m1_mhz=2.4856, pm_m4_deg=81.726, gm_m4_db=22.926, ugf_m4_mhz=1.0327, a0_db=108.35, a1_db=45.114, a2_db=38.661, a3_db=24.523, sum_err_db=0.048175
row dc_gain, met on the schematic: 103.7 dB (at least 85) at sf_low_cold; 13 values from 103.7 to 118.43
row phase_margin_m1, met on the schematic: 60.6506 deg (at least 45) at sf_low_cold; 13 values from 60.651 to 71.469
row phase_margin_m4, met on the schematic: 76.9914 deg (at least 45) at sf_low_cold; 13 values from 76.991 to 82.067
row gain_margin_m1, met on the schematic: 15.6319 dB (at least 10) at ss_cold_low_rc; 13 values from 15.632 to 18.848
row stage2_gain, met on the schematic: 38.6613 dB (at least 35) at fs_low_hot; 13 values from 38.661 to 45.917
row stage_gain_sum, met on the schematic: 0.0869361 dB (at most 0.5) at ss_cold_low_rc; 13 values from 0.040734 to 0.086936
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/openloop/spec
exit status 0
```

## settle

```
$ signoff sim crossings/beadriver.toml settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/settle
settle ss_high_cold: t_settle_rise_us=0.74214, t_settle_fall_us=0.75593, t_settle_us=0.75593, ifloat_min_ua=12.199
settle ss_high_hot: t_settle_rise_us=1.0451, t_settle_fall_us=1.0544, t_settle_us=1.0544, ifloat_min_ua=8.7816
settle ff_low_cold: t_settle_rise_us=0.6396, t_settle_fall_us=0.64496, t_settle_us=0.64496, ifloat_min_ua=8.3949
settle ff_low_hot: t_settle_rise_us=0.87943, t_settle_fall_us=0.88291, t_settle_us=0.88291, ifloat_min_ua=5.7573
settle tt_cold: t_settle_rise_us=0.69177, t_settle_fall_us=0.70159, t_settle_us=0.70159, ifloat_min_ua=10.488
settle tt_hot: t_settle_rise_us=0.96135, t_settle_fall_us=0.96846, t_settle_us=0.96846, ifloat_min_ua=7.42
settle ss_cold_low_rc: t_settle_rise_us=0.6068, t_settle_fall_us=0.60335, t_settle_us=0.6068, ifloat_min_ua=10.673
settle ss_hot_low_rc: t_settle_rise_us=0.86035, t_settle_fall_us=0.86014, t_settle_us=0.86035, ifloat_min_ua=9.7605
settle ff_cold_high_rc: t_settle_rise_us=0.77767, t_settle_fall_us=0.79164, t_settle_us=0.79164, ifloat_min_ua=7.2514
settle sf_low_cold: t_settle_rise_us=0.68655, t_settle_fall_us=0.74627, t_settle_us=0.74627, ifloat_min_ua=9.3707
settle sf_low_hot: t_settle_rise_us=0.97897, t_settle_fall_us=0.98285, t_settle_us=0.98285, ifloat_min_ua=10.153
settle fs_low_cold: t_settle_rise_us=0.69978, t_settle_fall_us=0.70093, t_settle_us=0.70093, ifloat_min_ua=7.8995
settle fs_low_hot: t_settle_rise_us=0.97093, t_settle_fall_us=0.96997, t_settle_us=0.97093, ifloat_min_ua=5.2707
row settling_m4, met on the schematic: 0.606796 us (at least 0, at most 2.5) at ss_cold_low_rc; 13 values from 0.6068 to 1.0544
row floating_current, met on the schematic: 5.2707 uA (at least 1) at fs_low_hot; 13 values from 5.2707 to 12.199
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/settle/spec
exit status 0
```

## thd

```
$ signoff sim crossings/beadriver.toml thd --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/thd
thd ss_high_cold: thd_m1_dbc=-138.22, thd_m4_dbc=-129.69, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
thd ss_high_hot: thd_m1_dbc=-128.23, thd_m4_dbc=-120.06, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
thd ff_low_cold: thd_m1_dbc=-128.05, thd_m4_dbc=-120.28, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ff_low_hot: thd_m1_dbc=-121.29, thd_m4_dbc=-113.56, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd tt_cold: thd_m1_dbc=-134.59, thd_m4_dbc=-126.45, thd_floor_m1_dbc=-241.42, thd_floor_m4_dbc=-241.44
thd tt_hot: thd_m1_dbc=-125.4, thd_m4_dbc=-117.48, thd_floor_m1_dbc=-241.42, thd_floor_m4_dbc=-241.44
thd ss_cold_low_rc: thd_m1_dbc=-132.87, thd_m4_dbc=-124.94, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ss_hot_low_rc: thd_m1_dbc=-126.76, thd_m4_dbc=-118.94, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd ff_cold_high_rc: thd_m1_dbc=-135.95, thd_m4_dbc=-127.55, thd_floor_m1_dbc=-241.41, thd_floor_m4_dbc=-241.43
thd sf_low_cold: thd_m1_dbc=-112.92, thd_m4_dbc=-105.05, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd sf_low_hot: thd_m1_dbc=-120.77, thd_m4_dbc=-112.94, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd fs_low_cold: thd_m1_dbc=-134.39, thd_m4_dbc=-126.2, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
thd fs_low_hot: thd_m1_dbc=-123.2, thd_m4_dbc=-115.38, thd_floor_m1_dbc=-241.4, thd_floor_m4_dbc=-241.5
row thd_m1, met on the schematic: -112.921 dBc (at most -70) at sf_low_cold; 13 values from -138.22 to -112.92
row thd_m4, met on the schematic: -105.05 dBc (at most -70) at sf_low_cold; 13 values from -129.69 to -105.05
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/thd/spec
exit status 0
```
