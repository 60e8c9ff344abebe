# Crossings

Made by `make crossings` on 2026-12-25 15:52 UTC at commit c32812e.
Each bench ran once at every corner of `crossings/beadriver.toml`. Below each command is what signoff
printed, unedited, failures included.

## composite

```
$ signoff sim crossings/beadriver.toml composite --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/composite
composite ss_high_cold: id_min_ua=9.9956, id_max_ua=10, vgs_pair=0.57399, vsg_load=0.75235, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=1.0196, gds_d1s3_p_us=0.73854, gds_d3s1_p_us=0.31123, va_unit_p=9.8074, va_d1s3_p=13.54, va_d3s1_p=32.13, va_ratio_p=3.2761, gds_unit_p_lvt_us=3.8732, gds_d1s3_p_lvt_us=2.6012, gds_d3s1_p_lvt_us=1.1634, va_unit_p_lvt=2.5818, va_d1s3_p_lvt=3.8443, va_d3s1_p_lvt=8.5953, va_ratio_p_lvt=3.3291
composite ss_high_hot: id_min_ua=9.9978, id_max_ua=10.002, vgs_pair=0.50567, vsg_load=0.53834, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.91085, gds_d1s3_p_us=0.66923, gds_d3s1_p_us=0.26301, va_unit_p=10.979, va_d1s3_p=14.943, va_d3s1_p=38.022, va_ratio_p=3.4632, gds_unit_p_lvt_us=3.2729, gds_d1s3_p_lvt_us=2.2838, gds_d3s1_p_lvt_us=1.0978, va_unit_p_lvt=3.0554, va_d1s3_p_lvt=4.3786, va_d3s1_p_lvt=9.1089, va_ratio_p_lvt=2.9812
composite ff_low_cold: id_min_ua=9.9959, id_max_ua=10.002, vgs_pair=0.53305, vsg_load=0.58374, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1137, gds_d1s3_p_us=0.78594, gds_d3s1_p_us=0.30362, va_unit_p=8.979, va_d1s3_p=12.724, va_d3s1_p=32.935, va_ratio_p=3.6681, gds_unit_p_lvt_us=4.0127, gds_d1s3_p_lvt_us=2.7245, gds_d3s1_p_lvt_us=1.3165, va_unit_p_lvt=2.4921, va_d1s3_p_lvt=3.6705, va_d3s1_p_lvt=7.596, va_ratio_p_lvt=3.048
composite ff_low_hot: id_min_ua=9.9981, id_max_ua=10.004, vgs_pair=0.46402, vsg_load=0.37071, gds_unit_n_us=1.6366, gds_d1s3_n_us=1.217, gds_d3s1_n_us=0.54848, va_unit_n=6.1103, va_d1s3_n=8.2166, va_d3s1_n=18.232, va_ratio_n=2.9839, gds_unit_p_us=1.0135, gds_d1s3_p_us=0.73468, gds_d3s1_p_us=0.27525, va_unit_p=9.8672, va_d1s3_p=13.611, va_d3s1_p=36.331, va_ratio_p=3.682, gds_unit_p_lvt_us=4.2913, gds_d1s3_p_lvt_us=2.9712, gds_d3s1_p_lvt_us=1.5294, va_unit_p_lvt=2.3303, va_d1s3_p_lvt=3.3657, va_d3s1_p_lvt=6.5387, va_ratio_p_lvt=2.8059
composite tt_cold: id_min_ua=9.9957, id_max_ua=10.001, vgs_pair=0.55349, vsg_load=0.66755, gds_unit_n_us=2.2536, gds_d1s3_n_us=1.6854, gds_d3s1_n_us=0.68409, va_unit_n=4.4373, va_d1s3_n=5.9332, va_d3s1_n=14.618, va_ratio_n=3.2943, gds_unit_p_us=1.0508, gds_d1s3_p_us=0.74716, gds_d3s1_p_us=0.29533, va_unit_p=9.5163, va_d1s3_p=13.384, va_d3s1_p=33.861, va_ratio_p=3.5582, gds_unit_p_lvt_us=3.937, gds_d1s3_p_lvt_us=2.6591, gds_d3s1_p_lvt_us=1.2385, va_unit_p_lvt=2.54, va_d1s3_p_lvt=3.7606, va_d3s1_p_lvt=8.0746, va_ratio_p_lvt=3.1789
composite tt_hot: id_min_ua=9.9979, id_max_ua=10.003, vgs_pair=0.48483, vsg_load=0.4541, gds_unit_n_us=1.6284, gds_d1s3_n_us=1.2109, gds_d3s1_n_us=0.54651, va_unit_n=6.141, va_d1s3_n=8.2581, va_d3s1_n=18.298, va_ratio_n=2.9796, gds_unit_p_us=0.9592, gds_d1s3_p_us=0.69986, gds_d3s1_p_us=0.26852, va_unit_p=10.425, va_d1s3_p=14.289, va_d3s1_p=37.242, va_ratio_p=3.5722, gds_unit_p_lvt_us=3.5641, gds_d1s3_p_lvt_us=2.4853, gds_d3s1_p_lvt_us=1.232, va_unit_p_lvt=2.8058, va_d1s3_p_lvt=4.0236, va_d3s1_p_lvt=8.117, va_ratio_p_lvt=2.893
composite ss_cold_low_rc: id_min_ua=9.9956, id_max_ua=10, vgs_pair=0.57399, vsg_load=0.75235, gds_unit_n_us=2.2447, gds_d1s3_n_us=1.6789, gds_d3s1_n_us=0.68214, va_unit_n=4.455, va_d1s3_n=5.9563, va_d3s1_n=14.66, va_ratio_n=3.2906, gds_unit_p_us=1.0196, gds_d1s3_p_us=0.73854, gds_d3s1_p_us=0.31123, va_unit_p=9.8074, va_d1s3_p=13.54, va_d3s1_p=32.13, va_ratio_p=3.2761, gds_unit_p_lvt_us=3.8732, gds_d1s3_p_lvt_us=2.6012, gds_d3s1_p_lvt_us=1.1634, va_unit_p_lvt=2.5818, va_d1s3_p_lvt=3.8443, va_d3s1_p_lvt=8.5953, va_ratio_p_lvt=3.3291
composite ss_hot_low_rc: id_min_ua=9.9978, id_max_ua=10.002, vgs_pair=0.50567, vsg_load=0.53834, gds_unit_n_us=1.6201, gds_d1s3_n_us=1.2047, gds_d3s1_n_us=0.54454, va_unit_n=6.1723, va_d1s3_n=8.3005, va_d3s1_n=18.364, va_ratio_n=2.9752, gds_unit_p_us=0.91085, gds_d1s3_p_us=0.66923, gds_d3s1_p_us=0.26301, va_unit_p=10.979, va_d1s3_p=14.943, va_d3s1_p=38.022, va_ratio_p=3.4632, gds_unit_p_lvt_us=3.2729, gds_d1s3_p_lvt_us=2.2838, gds_d3s1_p_lvt_us=1.0978, va_unit_p_lvt=3.0554, va_d1s3_p_lvt=4.3786, va_d3s1_p_lvt=9.1089, va_ratio_p_lvt=2.9812
composite ff_cold_high_rc: id_min_ua=9.9959, id_max_ua=10.002, vgs_pair=0.53305, vsg_load=0.58374, gds_unit_n_us=2.262, gds_d1s3_n_us=1.6916, gds_d3s1_n_us=0.68602, va_unit_n=4.4208, va_d1s3_n=5.9116, va_d3s1_n=14.577, va_ratio_n=3.2973, gds_unit_p_us=1.1137, gds_d1s3_p_us=0.78594, gds_d3s1_p_us=0.30362, va_unit_p=8.979, va_d1s3_p=12.724, va_d3s1_p=32.935, va_ratio_p=3.6681, gds_unit_p_lvt_us=4.0127, gds_d1s3_p_lvt_us=2.7245, gds_d3s1_p_lvt_us=1.3165, va_unit_p_lvt=2.4921, va_d1s3_p_lvt=3.6705, va_d3s1_p_lvt=7.596, va_ratio_p_lvt=3.048
composite sf_low_cold: id_min_ua=9.9953, id_max_ua=10, vgs_pair=0.52473, vsg_load=0.80638, gds_unit_n_us=2.2507, gds_d1s3_n_us=1.6831, gds_d3s1_n_us=0.68411, va_unit_n=4.443, va_d1s3_n=5.9415, va_d3s1_n=14.618, va_ratio_n=3.29, gds_unit_p_us=1.0381, gds_d1s3_p_us=0.73743, gds_d3s1_p_us=0.29081, va_unit_p=9.6328, va_d1s3_p=13.561, va_d3s1_p=34.387, va_ratio_p=3.5698, gds_unit_p_lvt_us=3.9955, gds_d1s3_p_lvt_us=2.663, gds_d3s1_p_lvt_us=1.1477, va_unit_p_lvt=2.5028, va_d1s3_p_lvt=3.7552, va_d3s1_p_lvt=8.7135, va_ratio_p_lvt=3.4815
composite sf_low_hot: id_min_ua=9.9974, id_max_ua=10.002, vgs_pair=0.45572, vsg_load=0.5909, gds_unit_n_us=1.6292, gds_d1s3_n_us=1.2115, gds_d3s1_n_us=0.5467, va_unit_n=6.1381, va_d1s3_n=8.2542, va_d3s1_n=18.291, va_ratio_n=2.98, gds_unit_p_us=0.93835, gds_d1s3_p_us=0.68413, gds_d3s1_p_us=0.2619, va_unit_p=10.657, va_d1s3_p=14.617, va_d3s1_p=38.182, va_ratio_p=3.5829, gds_unit_p_lvt_us=3.3122, gds_d1s3_p_lvt_us=2.3049, gds_d3s1_p_lvt_us=1.08, va_unit_p_lvt=3.0191, va_d1s3_p_lvt=4.3385, va_d3s1_p_lvt=9.259, va_ratio_p_lvt=3.0667
composite fs_low_cold: id_min_ua=9.9962, id_max_ua=10.003, vgs_pair=0.58235, vsg_load=0.52626, gds_unit_n_us=2.2553, gds_d1s3_n_us=1.6869, gds_d3s1_n_us=0.68399, va_unit_n=4.434, va_d1s3_n=5.9281, va_d3s1_n=14.62, va_ratio_n=3.2973, gds_unit_p_us=1.0642, gds_d1s3_p_us=0.75737, gds_d3s1_p_us=0.30015, va_unit_p=9.3963, va_d1s3_p=13.204, va_d3s1_p=33.317, va_ratio_p=3.5457, gds_unit_p_lvt_us=3.9016, gds_d1s3_p_lvt_us=2.6631, gds_d3s1_p_lvt_us=1.3226, va_unit_p_lvt=2.563, va_d1s3_p_lvt=3.755, va_d3s1_p_lvt=7.561, va_ratio_p_lvt=2.95
composite fs_low_hot: id_min_ua=9.9984, id_max_ua=10.005, vgs_pair=0.51399, vsg_load=0.31454, gds_unit_n_us=1.6273, gds_d1s3_n_us=1.2101, gds_d3s1_n_us=0.54628, va_unit_n=6.1452, va_d1s3_n=8.2638, va_d3s1_n=18.306, va_ratio_n=2.9788, gds_unit_p_us=0.98194, gds_d1s3_p_us=0.71696, gds_d3s1_p_us=0.2758, va_unit_p=10.184, va_d1s3_p=13.948, va_d3s1_p=36.258, va_ratio_p=3.5603, gds_unit_p_lvt_us=5.4232, gds_d1s3_p_lvt_us=3.7061, gds_d3s1_p_lvt_us=2.0124, va_unit_p_lvt=1.8439, va_d1s3_p_lvt=2.6982, va_d3s1_p_lvt=4.9693, va_ratio_p_lvt=2.695
row composite_early_n, met: 2.97523 (at least 2) at ss_high_hot; 13 values from 2.9752 to 3.2973
row composite_early_p, met: 3.2761 (at least 2) at ss_high_cold; 13 values from 3.2761 to 3.682
row composite_early_p_lvt, met: 2.69496 (at least 2) at fs_low_hot; 13 values from 2.695 to 3.4815
Not a sign-off. Configured netlists; runs in build/crossings/composite/spec
exit status 0
```

## switch

```
$ signoff sim crossings/beadriver.toml switch --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/switch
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
$ signoff sim crossings/beadriver.toml dc --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/dc
dc ss_high_cold: vos_mv=0.035307, margin_refp_mv=530.22, margin_refn_mv=499.19, iq_out_ua=325.26, headroom_tail_mv=245.27, headroom_bias_mv=418.57, headroom_drain_mv=710.91, out1_level_mv=4.1183, err_m4_pct=0.022743, rz_max_kohm=0.71483, err_m1_pct=0.008355
dc ss_high_hot: vos_mv=0.023455, margin_refp_mv=878.43, margin_refn_mv=553.66, iq_out_ua=381.51, headroom_tail_mv=247.32, headroom_bias_mv=206.86, headroom_drain_mv=820.46, out1_level_mv=2.3425, err_m4_pct=0.035019, rz_max_kohm=1.1313, err_m1_pct=0.013523
dc ff_low_cold: vos_mv=0.020739, margin_refp_mv=565.42, margin_refn_mv=216.14, iq_out_ua=327.68, headroom_tail_mv=118.09, headroom_bias_mv=333.7, headroom_drain_mv=663.71, out1_level_mv=2.2374, err_m4_pct=-0.053311, rz_max_kohm=1.0958, err_m1_pct=-0.020889
dc ff_low_hot: vos_mv=0.0036582, margin_refp_mv=896.92, margin_refn_mv=269.97, iq_out_ua=419.5, headroom_tail_mv=122.56, headroom_bias_mv=39.616, headroom_drain_mv=772.26, out1_level_mv=0.28498, err_m4_pct=-0.039248, rz_max_kohm=1.5336, err_m1_pct=-0.015235
dc tt_cold: vos_mv=0.026814, margin_refp_mv=548.95, margin_refn_mv=358.49, iq_out_ua=324.91, headroom_tail_mv=181.74, headroom_bias_mv=413.59, headroom_drain_mv=687.67, out1_level_mv=3.011, err_m4_pct=-0.0087345, rz_max_kohm=0.84522, err_m1_pct=-0.0024621
dc tt_hot: vos_mv=0.012545, margin_refp_mv=890.75, margin_refn_mv=412.58, iq_out_ua=394.13, headroom_tail_mv=185.17, headroom_bias_mv=124.22, headroom_drain_mv=796.7, out1_level_mv=1.1552, err_m4_pct=0.004409, rz_max_kohm=1.2762, err_m1_pct=0.0019115
dc ss_cold_low_rc: vos_mv=0.031071, margin_refp_mv=175.53, margin_refn_mv=145.77, iq_out_ua=249.34, headroom_tail_mv=66.597, headroom_bias_mv=292.65, headroom_drain_mv=533.77, out1_level_mv=3.5285, err_m4_pct=-0.053931, rz_max_kohm=1.5665, err_m1_pct=-0.021189
dc ss_hot_low_rc: vos_mv=0.0035757, margin_refp_mv=520.04, margin_refn_mv=199.67, iq_out_ua=318.02, headroom_tail_mv=67.956, headroom_bias_mv=212.5, headroom_drain_mv=643.22, out1_level_mv=0.34896, err_m4_pct=-0.037167, rz_max_kohm=1.9911, err_m1_pct=-0.014866
dc ff_cold_high_rc: vos_mv=0.017204, margin_refp_mv=922.44, margin_refn_mv=571.2, iq_out_ua=402.81, headroom_tail_mv=297.37, headroom_bias_mv=328.2, headroom_drain_mv=841.27, out1_level_mv=1.9039, err_m4_pct=0.023083, rz_max_kohm=0.5815, err_m1_pct=0.0097092
dc sf_low_cold: vos_mv=0.012764, margin_refp_mv=91.07, margin_refn_mv=269.63, iq_out_ua=254.83, headroom_tail_mv=122.93, headroom_bias_mv=256.21, headroom_drain_mv=431.92, out1_level_mv=1.4348, err_m4_pct=-0.0087266, rz_max_kohm=1.0078, err_m1_pct=-0.0028478
dc sf_low_hot: vos_mv=-0.018091, margin_refp_mv=440.21, margin_refn_mv=327.12, iq_out_ua=322.61, headroom_tail_mv=126.79, headroom_bias_mv=227.93, headroom_drain_mv=540.66, out1_level_mv=-1.7866, err_m4_pct=0.0047915, rz_max_kohm=1.4448, err_m1_pct=0.0021669
dc fs_low_cold: vos_mv=0.042213, margin_refp_mv=655.85, margin_refn_mv=88.525, iq_out_ua=320.7, headroom_tail_mv=61.685, headroom_bias_mv=255.7, headroom_drain_mv=768.85, out1_level_mv=4.6063, err_m4_pct=-0.0084968, rz_max_kohm=1.8137, err_m1_pct=-0.0026864
dc fs_low_hot: vos_mv=0.050049, margin_refp_mv=975.5, margin_refn_mv=137.95, iq_out_ua=430.46, headroom_tail_mv=63.71, headroom_bias_mv=-39.89, headroom_drain_mv=876.51, out1_level_mv=3.1511, err_m4_pct=3.705e-05, rz_max_kohm=2.2094, err_m1_pct=-2.9396e-06
row class_ab_margin_p, missed on the schematic: 91.0698 mV (at least 100) at sf_low_cold; 13 values from 91.07 to 975.5, 1 outside
row class_ab_margin_n, missed on the schematic: 88.5246 mV (at least 100) at fs_low_cold; 13 values from 88.525 to 571.2, 1 outside
row output_quiescent, met on the schematic: 249.338 uA (at least 185) at ss_cold_low_rc; 13 values from 249.34 to 430.46
row nulling_resistance, missed on the schematic: 2.20943 kOhm (at most 2) at fs_low_hot; 13 values from 0.5815 to 2.2094, 1 outside
row tail_headroom, met on the schematic: 61.6846 mV (at least 50) at fs_low_cold; 13 values from 61.685 to 297.37
row drain_headroom, met on the schematic: 431.922 mV (at least 100) at sf_low_cold; 13 values from 431.92 to 876.51
row bias_headroom, missed on the schematic: -39.8901 mV (at least 50) at fs_low_hot; 13 values from -39.89 to 418.57, 2 outside
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/dc/spec
exit status 1
```

## openloop

```
$ signoff sim crossings/beadriver.toml openloop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/openloop
openloop ss_high_cold: pm_m1_deg=62.602, gm_m1_db=16.533, ugf_m1_mhz=3.0535, pm_m4_deg=77.213, gm_m4_db=20.137, ugf_m4_mhz=1.3143, a0_db=114.14, a1_db=41.299, a2_db=44.67, a3_db=28.12, sum_err_db=0.047721, inner_gm_db=12.829, inner_f180_mhz=27.842, inner_conditional=1, inner_lower_gm_db=12.829, inner_upper_gm_db=48.233
openloop ss_high_hot: pm_m1_deg=65.254, gm_m1_db=16.599, ugf_m1_mhz=2.2568, pm_m4_deg=79.025, gm_m4_db=20.89, ugf_m4_mhz=0.94627, a0_db=106.37, a1_db=39.957, a2_db=40.049, a3_db=26.321, sum_err_db=0.045515, inner_gm_db=15.257, inner_f180_mhz=20.652, inner_conditional=1, inner_lower_gm_db=15.257, inner_upper_gm_db=52.996
openloop ff_low_cold: pm_m1_deg=59.428, gm_m1_db=13.735, ugf_m1_mhz=3.6957, pm_m4_deg=77.162, gm_m4_db=19.108, ugf_m4_mhz=1.5637, a0_db=110.15, a1_db=40.61, a2_db=42.74, a3_db=26.738, sum_err_db=0.06107, inner_gm_db=13.855, inner_f180_mhz=26.452, inner_conditional=1, inner_lower_gm_db=13.855, inner_upper_gm_db=50.498
openloop ff_low_hot: pm_m1_deg=62.654, gm_m1_db=13.886, ugf_m1_mhz=2.7563, pm_m4_deg=78.815, gm_m4_db=19.874, ugf_m4_mhz=1.1424, a0_db=99.032, a1_db=37.83, a2_db=36.086, a3_db=25.06, sum_err_db=0.056225, inner_gm_db=17.117, inner_f180_mhz=21.857, inner_conditional=1, inner_lower_gm_db=17.117, inner_upper_gm_db=64.658
openloop tt_cold: pm_m1_deg=61.104, gm_m1_db=15.302, ugf_m1_mhz=3.3518, pm_m4_deg=77.234, gm_m4_db=19.679, ugf_m4_mhz=1.4315, a0_db=112.31, a1_db=40.964, a2_db=43.818, a3_db=27.475, sum_err_db=0.053204, inner_gm_db=12.988, inner_f180_mhz=27.307, inner_conditional=1, inner_lower_gm_db=12.988, inner_upper_gm_db=49.305
openloop tt_hot: pm_m1_deg=64.006, gm_m1_db=15.306, ugf_m1_mhz=2.4878, pm_m4_deg=78.95, gm_m4_db=20.403, ugf_m4_mhz=1.0375, a0_db=103.57, a1_db=39.254, a2_db=38.514, a3_db=25.748, sum_err_db=0.050135, inner_gm_db=15.611, inner_f180_mhz=20.524, inner_conditional=1, inner_lower_gm_db=15.611, inner_upper_gm_db=55.683
openloop ss_cold_low_rc: pm_m1_deg=57.946, gm_m1_db=13.502, ugf_m1_mhz=3.7513, pm_m4_deg=76.286, gm_m4_db=18.834, ugf_m4_mhz=1.5982, a0_db=112.38, a1_db=41.061, a2_db=43.784, a3_db=27.459, sum_err_db=0.074501, inner_gm_db=12.136, inner_f180_mhz=27.358, inner_conditional=1, inner_lower_gm_db=12.136, inner_upper_gm_db=46.001
openloop ss_hot_low_rc: pm_m1_deg=62.644, gm_m1_db=13.877, ugf_m1_mhz=2.8028, pm_m4_deg=78.765, gm_m4_db=19.793, ugf_m4_mhz=1.1623, a0_db=105.5, a1_db=39.812, a2_db=39.936, a3_db=25.683, sum_err_db=0.068618, inner_gm_db=15.155, inner_f180_mhz=20.311, inner_conditional=1, inner_lower_gm_db=15.155, inner_upper_gm_db=44.088
openloop ff_cold_high_rc: pm_m1_deg=62.454, gm_m1_db=16.744, ugf_m1_mhz=2.9555, pm_m4_deg=77.278, gm_m4_db=20.281, ugf_m4_mhz=1.2715, a0_db=111.75, a1_db=40.837, a2_db=43.502, a3_db=27.372, sum_err_db=0.039628, inner_gm_db=14.412, inner_f180_mhz=27.285, inner_conditional=1, inner_lower_gm_db=14.412, inner_upper_gm_db=51.913
openloop sf_low_cold: pm_m1_deg=61.237, gm_m1_db=15.237, ugf_m1_mhz=3.2602, pm_m4_deg=77.282, gm_m4_db=19.709, ugf_m4_mhz=1.3894, a0_db=112.25, a1_db=40.978, a2_db=43.204, a3_db=28.005, sum_err_db=0.059344, inner_gm_db=11.44, inner_f180_mhz=27.986, inner_conditional=1, inner_lower_gm_db=11.44, inner_upper_gm_db=47.297
openloop sf_low_hot: pm_m1_deg=64.43, gm_m1_db=15.376, ugf_m1_mhz=2.4445, pm_m4_deg=79.124, gm_m4_db=20.492, ugf_m4_mhz=1.0179, a0_db=103.63, a1_db=39.838, a2_db=37.915, a3_db=25.825, sum_err_db=0.053895, inner_gm_db=14.793, inner_f180_mhz=20.45, inner_conditional=1, inner_lower_gm_db=14.793, inner_upper_gm_db=52.426
openloop fs_low_cold: pm_m1_deg=59.461, gm_m1_db=15.603, ugf_m1_mhz=3.2846, pm_m4_deg=76.469, gm_m4_db=19.782, ugf_m4_mhz=1.4126, a0_db=110.01, a1_db=40.704, a2_db=42.704, a3_db=26.546, sum_err_db=0.052035, inner_gm_db=18.841, inner_f180_mhz=25.169, inner_conditional=1, inner_lower_gm_db=18.841, inner_upper_gm_db=49.463
openloop fs_low_hot: pm_m1_deg=62.987, gm_m1_db=15.751, ugf_m1_mhz=2.4372, pm_m4_deg=78.488, gm_m4_db=20.715, ugf_m4_mhz=1.0212, a0_db=95.867, a1_db=35.824, a2_db=34.902, a3_db=25.095, sum_err_db=0.04698, inner_gm_db=24.249, inner_f180_mhz=21.664, inner_conditional=1, inner_lower_gm_db=24.249
row dc_gain, met on the schematic: 95.8674 dB (at least 85) at fs_low_hot; 13 values from 95.867 to 114.14
row phase_margin_m1, met on the schematic: 57.946 deg (at least 45) at ss_cold_low_rc; 13 values from 57.946 to 65.254
row phase_margin_m4, met on the schematic: 76.2864 deg (at least 45) at ss_cold_low_rc; 13 values from 76.286 to 79.124
row gain_margin_m1, met on the schematic: 13.5015 dB (at least 10) at ss_cold_low_rc; 13 values from 13.502 to 16.744
row stage2_gain, missed on the schematic: 34.902 dB (at least 35) at fs_low_hot; 13 values from 34.902 to 44.67, 1 outside
row stage_gain_sum, met on the schematic: 0.0745006 dB (at most 0.5) at ss_cold_low_rc; 13 values from 0.039628 to 0.074501
row inner_loop_margin, met on the schematic: 11.4397 dB (at least 10) at sf_low_cold; 13 values from 11.44 to 24.249
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/openloop/spec
exit status 1
```

## settle

```
$ signoff sim crossings/beadriver.toml settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/settle
settle ss_high_cold: t_settle_rise_us=0.70123, t_settle_fall_us=0.71754, t_settle_us=0.71754, ifloat_min_ua=14.477
settle ss_high_hot: t_settle_rise_us=0.99144, t_settle_fall_us=1.0024, t_settle_us=1.0024, ifloat_min_ua=11.858
settle ff_low_cold: t_settle_rise_us=0.60138, t_settle_fall_us=0.6115, t_settle_us=0.6115, ifloat_min_ua=10.567
settle ff_low_hot: t_settle_rise_us=0.8257, t_settle_fall_us=0.83363, t_settle_us=0.83363, ifloat_min_ua=8.3493
settle tt_cold: t_settle_rise_us=0.65082, t_settle_fall_us=0.66454, t_settle_us=0.66454, ifloat_min_ua=12.615
settle tt_hot: t_settle_rise_us=0.90735, t_settle_fall_us=0.91693, t_settle_us=0.91693, ifloat_min_ua=10.259
settle ss_cold_low_rc: t_settle_rise_us=0.57406, t_settle_fall_us=0.57957, t_settle_us=0.57957, ifloat_min_ua=11.398
settle ss_hot_low_rc: t_settle_rise_us=0.81175, t_settle_fall_us=0.81416, t_settle_us=0.81416, ifloat_min_ua=11.821
settle ff_cold_high_rc: t_settle_rise_us=0.72935, t_settle_fall_us=0.7467, t_settle_us=0.7467, ifloat_min_ua=10.63
settle sf_low_cold: t_settle_rise_us=0.67417, t_settle_fall_us=0.68465, t_settle_us=0.68465, ifloat_min_ua=9.6091
settle sf_low_hot: t_settle_rise_us=0.93072, t_settle_fall_us=0.93758, t_settle_us=0.93758, ifloat_min_ua=12.462
settle fs_low_cold: t_settle_rise_us=0.64872, t_settle_fall_us=0.65442, t_settle_us=0.65442, ifloat_min_ua=9.5557
settle fs_low_hot: t_settle_rise_us=0.91224, t_settle_fall_us=0.91761, t_settle_us=0.91761, ifloat_min_ua=7.5185
row settling_m4, met on the schematic: 0.579568 us (at least 0, at most 2.5) at ss_cold_low_rc; 13 values from 0.57957 to 1.0024
row floating_current, met on the schematic: 7.51852 uA (at least 1) at fs_low_hot; 13 values from 7.5185 to 14.477
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/settle/spec
exit status 0
```

## thd

```
$ signoff sim crossings/beadriver.toml thd --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/thd
thd ss_high_cold: thd_m1_dbc=-132.28, thd_m4_dbc=-124.34, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-98.876, thd_m4_100k_dbc=-91.585, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ss_high_hot: thd_m1_dbc=-122.2, thd_m4_dbc=-114.36, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-95.404, thd_m4_100k_dbc=-88.019, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ff_low_cold: thd_m1_dbc=-125.55, thd_m4_dbc=-117.79, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-100.02, thd_m4_100k_dbc=-92.264, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_low_hot: thd_m1_dbc=-113.06, thd_m4_dbc=-105.39, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-98.504, thd_m4_100k_dbc=-90.451, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd tt_cold: thd_m1_dbc=-129.18, thd_m4_dbc=-121.32, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-100.24, thd_m4_100k_dbc=-92.763, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd tt_hot: thd_m1_dbc=-118.41, thd_m4_dbc=-110.66, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-97.285, thd_m4_100k_dbc=-89.601, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd ss_cold_low_rc: thd_m1_dbc=-131.78, thd_m4_dbc=-123.95, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-96.291, thd_m4_100k_dbc=-88.454, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ss_hot_low_rc: thd_m1_dbc=-121.62, thd_m4_dbc=-113.94, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-92.764, thd_m4_100k_dbc=-84.951, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_cold_high_rc: thd_m1_dbc=-128, thd_m4_dbc=-120.09, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-98.024, thd_m4_100k_dbc=-90.706, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd sf_low_cold: thd_m1_dbc=-130.78, thd_m4_dbc=-122.84, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-97.639, thd_m4_100k_dbc=-90.027, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd sf_low_hot: thd_m1_dbc=-118.29, thd_m4_dbc=-110.5, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-94.291, thd_m4_100k_dbc=-86.539, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_cold: thd_m1_dbc=-126.88, thd_m4_dbc=-119.11, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-93.41, thd_m4_100k_dbc=-85.609, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_hot: thd_m1_dbc=-111.86, thd_m4_dbc=-104.15, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-93.453, thd_m4_100k_dbc=-85.643, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
row thd_m1, met on the schematic: -111.855 dBc (at most -70) at fs_low_hot; 13 values from -132.28 to -111.86
row thd_m4, met on the schematic: -104.148 dBc (at most -70) at fs_low_hot; 13 values from -124.34 to -104.15
row thd_m1_100k, met on the schematic: -92.7641 dBc (at most -80) at ss_hot_low_rc; 13 values from -100.24 to -92.764
row thd_m4_100k, met on the schematic: -84.9512 dBc (at most -80) at ss_hot_low_rc; 13 values from -92.763 to -84.951
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/thd/spec
exit status 0
```

## psrr

```
$ signoff sim crossings/beadriver.toml psrr --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/psrr
psrr ss_high_cold: psrr_m1_1k_db=70.484, psrr_m1_100k_db=30.953, psrr_m4_1k_db=74.412, psrr_m4_100k_db=34.862
psrr ss_high_hot: psrr_m1_1k_db=67.747, psrr_m1_100k_db=27.938, psrr_m4_1k_db=71.704, psrr_m4_100k_db=31.89
psrr ff_low_cold: psrr_m1_1k_db=69.101, psrr_m1_100k_db=32.489, psrr_m4_1k_db=73.12, psrr_m4_100k_db=36.415
psrr ff_low_hot: psrr_m1_1k_db=68.4, psrr_m1_100k_db=29.553, psrr_m4_1k_db=72.393, psrr_m4_100k_db=33.515
psrr tt_cold: psrr_m1_1k_db=70.607, psrr_m1_100k_db=31.694, psrr_m4_1k_db=74.562, psrr_m4_100k_db=35.609
psrr tt_hot: psrr_m1_1k_db=68.327, psrr_m1_100k_db=28.728, psrr_m4_1k_db=72.295, psrr_m4_100k_db=32.683
psrr ss_cold_low_rc: psrr_m1_1k_db=69.303, psrr_m1_100k_db=32.764, psrr_m4_1k_db=73.325, psrr_m4_100k_db=36.692
psrr ss_hot_low_rc: psrr_m1_1k_db=69.032, psrr_m1_100k_db=29.703, psrr_m4_1k_db=73.014, psrr_m4_100k_db=33.666
psrr ff_cold_high_rc: psrr_m1_1k_db=70.182, psrr_m1_100k_db=30.657, psrr_m4_1k_db=74.11, psrr_m4_100k_db=34.566
psrr sf_low_cold: psrr_m1_1k_db=67.915, psrr_m1_100k_db=31.553, psrr_m4_1k_db=71.933, psrr_m4_100k_db=35.471
psrr sf_low_hot: psrr_m1_1k_db=67.689, psrr_m1_100k_db=28.605, psrr_m4_1k_db=71.67, psrr_m4_100k_db=32.56
psrr fs_low_cold: psrr_m1_1k_db=69.345, psrr_m1_100k_db=31.633, psrr_m4_1k_db=73.334, psrr_m4_100k_db=35.548
psrr fs_low_hot: psrr_m1_1k_db=67.846, psrr_m1_100k_db=28.592, psrr_m4_1k_db=71.824, psrr_m4_100k_db=32.547
row supply_rejection, met on the schematic: 67.6885 dB (at least 60) at sf_low_hot; 13 values from 67.689 to 70.607
row supply_rejection_m4, met on the schematic: 71.6696 dB (at least 60) at sf_low_hot; 13 values from 71.67 to 74.562
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/psrr/spec
exit status 0
```

## step

```
$ signoff sim crossings/beadriver.toml step --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/step
step ss_high_cold: t_settle_20p_us=0.23902, overshoot_20p_pct=4.6708, ringing_20p_pct=6.2969e-08, t_settle_100p_us=0.22437, overshoot_100p_pct=4.0682, ringing_100p_pct=1.2522e-07
step ss_high_hot: t_settle_20p_us=0.2935, overshoot_20p_pct=2.7252, ringing_20p_pct=4.8593e-08, t_settle_100p_us=0.26294, overshoot_100p_pct=1.9925, ringing_100p_pct=8.4151e-08
step ff_low_cold: t_settle_20p_us=0.18303, overshoot_20p_pct=7.2297, ringing_20p_pct=4.8733e-08, t_settle_100p_us=0.18363, overshoot_100p_pct=11.403, ringing_100p_pct=1.4136e-07
step ff_low_hot: t_settle_20p_us=0.228, overshoot_20p_pct=4.2582, ringing_20p_pct=8.2957e-08, t_settle_100p_us=0.15485, overshoot_100p_pct=6.6248, ringing_100p_pct=1.5265e-07
step tt_cold: t_settle_20p_us=0.21005, overshoot_20p_pct=5.7588, ringing_20p_pct=2.6205e-08, t_settle_100p_us=0.19498, overshoot_100p_pct=3.6479, ringing_100p_pct=1.1271e-07
step tt_hot: t_settle_20p_us=0.2598, overshoot_20p_pct=3.3721, ringing_20p_pct=8.4313e-08, t_settle_100p_us=0.2397, overshoot_100p_pct=1.6812, ringing_100p_pct=1.1144e-07
step ss_cold_low_rc: t_settle_20p_us=0.18276, overshoot_20p_pct=8.5898, ringing_20p_pct=2.7304e-08, t_settle_100p_us=0.22801, overshoot_100p_pct=16.571, ringing_100p_pct=4.4702e-08
step ss_hot_low_rc: t_settle_20p_us=0.22521, overshoot_20p_pct=4.2396, ringing_20p_pct=5.1567e-08, t_settle_100p_us=0.24511, overshoot_100p_pct=9.4913, ringing_100p_pct=8.9683e-08
step ff_cold_high_rc: t_settle_20p_us=0.24548, overshoot_20p_pct=4.8314, ringing_20p_pct=9.0894e-08, t_settle_100p_us=0.23386, overshoot_100p_pct=4.2344, ringing_100p_pct=9.0234e-08
step sf_low_cold: t_settle_20p_us=0.21487, overshoot_20p_pct=5.6349, ringing_20p_pct=2.4856e-08, t_settle_100p_us=0.2007, overshoot_100p_pct=3.792, ringing_100p_pct=2.1108e-08
step sf_low_hot: t_settle_20p_us=0.2622, overshoot_20p_pct=3.0629, ringing_20p_pct=2.6891e-08, t_settle_100p_us=0.24519, overshoot_100p_pct=1.6753, ringing_100p_pct=2.1727e-08
step fs_low_cold: t_settle_20p_us=0.21527, overshoot_20p_pct=7.295, ringing_20p_pct=8.0449e-08, t_settle_100p_us=0.19839, overshoot_100p_pct=6.865, ringing_100p_pct=1.125e-07
step fs_low_hot: t_settle_20p_us=0.2692, overshoot_20p_pct=4.3082, ringing_20p_pct=9.2278e-08, t_settle_100p_us=0.23919, overshoot_100p_pct=3.2479, ringing_100p_pct=9.4216e-08
row step_settling_100p, met on the schematic: 0.262938 us (at most 0.5) at ss_high_hot; 13 values from 0.15485 to 0.26294
row step_overshoot_100p, missed on the schematic: 16.5711 % (at most 10) at ss_cold_low_rc; 13 values from 1.6753 to 16.571, 2 outside
row step_ringing_20p, met on the schematic: 9.22784e-08 % (at most 1) at fs_low_hot; 13 values from 2.4856e-08 to 9.2278e-08
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/step/spec
exit status 1
```

## iq

```
$ signoff sim crossings/beadriver.toml iq --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/iq
iq ss_high_cold: iq_162_ua=249.34, iq_180_ua=290.04, iq_198_ua=325.26, iq_spread_pct=14.034
iq ss_high_hot: iq_162_ua=318.02, iq_180_ua=350.89, iq_198_ua=381.51, iq_spread_pct=9.3688
iq ff_low_cold: iq_162_ua=327.68, iq_180_ua=366.13, iq_198_ua=402.81, iq_spread_pct=10.502
iq ff_low_hot: iq_162_ua=419.5, iq_180_ua=455.64, iq_198_ua=490.79, iq_spread_pct=7.9298
iq tt_cold: iq_162_ua=286.5, iq_180_ua=324.91, iq_198_ua=360.35, iq_spread_pct=11.822
iq tt_hot: iq_162_ua=360.4, iq_180_ua=394.13, iq_198_ua=426.38, iq_spread_pct=8.5588
iq ss_cold_low_rc: iq_162_ua=249.34, iq_180_ua=290.04, iq_198_ua=325.26, iq_spread_pct=14.034
iq ss_hot_low_rc: iq_162_ua=318.02, iq_180_ua=350.89, iq_198_ua=381.51, iq_spread_pct=9.3688
iq ff_cold_high_rc: iq_162_ua=327.68, iq_180_ua=366.13, iq_198_ua=402.81, iq_spread_pct=10.502
iq sf_low_cold: iq_162_ua=254.83, iq_180_ua=295.25, iq_198_ua=330.88, iq_spread_pct=13.688
iq sf_low_hot: iq_162_ua=322.61, iq_180_ua=354.75, iq_198_ua=385.73, iq_spread_pct=9.0592
iq fs_low_cold: iq_162_ua=320.7, iq_180_ua=362.95, iq_198_ua=399.82, iq_spread_pct=11.642
iq fs_low_hot: iq_162_ua=430.46, iq_180_ua=468.65, iq_198_ua=504.2, iq_spread_pct=8.1493
row output_quiescent_spread, met on the schematic: 14.0338 % (at most 25) at ss_high_cold; 13 values from 7.9298 to 14.034
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/iq/spec
exit status 0
```

## powerdown

```
$ signoff sim crossings/beadriver.toml powerdown --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/powerdown
powerdown ss_high_cold: idd_pd_ua=0.0012669, t_wake_us=0.83108, vout_awake_v=0.50029
powerdown ss_high_hot: idd_pd_ua=0.26725, t_wake_us=1.0018, vout_awake_v=0.50029
powerdown ff_low_cold: idd_pd_ua=0.0099077, t_wake_us=0.73429, vout_awake_v=0.49984
powerdown ff_low_hot: idd_pd_ua=18.033, t_wake_us=0.7983, vout_awake_v=0.49982
powerdown tt_cold: idd_pd_ua=0.00075213, t_wake_us=0.78068, vout_awake_v=0.50009
powerdown tt_hot: idd_pd_ua=2.4988, t_wake_us=0.89356, vout_awake_v=0.50008
powerdown ss_cold_low_rc: idd_pd_ua=0.00074809, t_wake_us=0.75532, vout_awake_v=0.49989
powerdown ss_hot_low_rc: idd_pd_ua=0.2302, t_wake_us=0.87504, vout_awake_v=0.49983
powerdown ff_cold_high_rc: idd_pd_ua=0.011849, t_wake_us=0.7874, vout_awake_v=0.5002
powerdown sf_low_cold: idd_pd_ua=0.0001982, t_wake_us=0.85912, vout_awake_v=0.50002
powerdown sf_low_hot: idd_pd_ua=0.075307, t_wake_us=0.99362, vout_awake_v=0.49993
powerdown fs_low_cold: idd_pd_ua=0.099348, t_wake_us=0.7542, vout_awake_v=0.50016
powerdown fs_low_hot: idd_pd_ua=65.113, t_wake_us=0.81773, vout_awake_v=0.50024
row powerdown_current, missed on the schematic: 65.113 uA (at most 1) at fs_low_hot; 13 values from 0.0001982 to 65.113, 3 outside
row wake_time, met on the schematic: 1.0018 us (at most 5) at ss_high_hot; 13 values from 0.73429 to 1.0018
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/powerdown/spec
exit status 1
```
