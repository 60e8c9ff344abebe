# Crossings

Made by `make crossings` on 2026-12-25 16:19 UTC at commit dad0175.
Each bench ran once at every corner of `crossings/beadriver.toml`. Below each command is what signoff
printed, unedited, failures included.

## composite

```
$ signoff sim crossings/beadriver.toml composite --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/composite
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
$ signoff sim crossings/beadriver.toml switch --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/switch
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
$ signoff sim crossings/beadriver.toml dc --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/dc
dc ss_high_cold: vos_mv=0.036287, margin_refp_mv=530.57, margin_refn_mv=522.1, iq_out_ua=323.89, headroom_tail_mv=245.47, headroom_bias_mv=411.76, headroom_drain_mv=710.97, out1_level_mv=4.2333, err_m4_pct=0.022139, rz_max_kohm=0.71065, err_m1_pct=0.0099682
dc ss_high_hot: vos_mv=0.025665, margin_refp_mv=879.19, margin_refn_mv=570.81, iq_out_ua=398.03, headroom_tail_mv=247.78, headroom_bias_mv=215.06, headroom_drain_mv=820.59, out1_level_mv=2.5638, err_m4_pct=0.034857, rz_max_kohm=1.1274, err_m1_pct=0.014626
dc ff_low_cold: vos_mv=0.023042, margin_refp_mv=566.1, margin_refn_mv=236.97, iq_out_ua=333.3, headroom_tail_mv=118.46, headroom_bias_mv=400.92, headroom_drain_mv=663.83, out1_level_mv=2.4861, err_m4_pct=-0.052222, rz_max_kohm=1.0865, err_m1_pct=-0.021802
dc ff_low_hot: vos_mv=0.012723, margin_refp_mv=898.99, margin_refn_mv=284.66, iq_out_ua=443.11, headroom_tail_mv=123.77, headroom_bias_mv=214.21, headroom_drain_mv=772.64, out1_level_mv=0.99526, err_m4_pct=-0.038741, rz_max_kohm=1.5267, err_m1_pct=-0.014901
dc tt_cold: vos_mv=0.028107, margin_refp_mv=549.37, margin_refn_mv=380.44, iq_out_ua=326.75, headroom_tail_mv=181.97, headroom_bias_mv=406.27, headroom_drain_mv=687.74, out1_level_mv=3.1565, err_m4_pct=-0.0082755, rz_max_kohm=0.83937, err_m1_pct=-0.0029737
dc tt_hot: vos_mv=0.016397, margin_refp_mv=891.88, margin_refn_mv=428.66, iq_out_ua=413.6, headroom_tail_mv=185.84, headroom_bias_mv=213.62, headroom_drain_mv=796.91, out1_level_mv=1.5107, err_m4_pct=0.0044575, rz_max_kohm=1.2713, err_m1_pct=0.0023497
dc ss_cold_low_rc: vos_mv=0.033071, margin_refp_mv=176.16, margin_refn_mv=168.94, iq_out_ua=245.59, headroom_tail_mv=66.958, headroom_bias_mv=297.32, headroom_drain_mv=533.87, out1_level_mv=3.7566, err_m4_pct=-0.053919, rz_max_kohm=1.5421, err_m1_pct=-0.021986
dc ss_hot_low_rc: vos_mv=0.011026, margin_refp_mv=522.27, margin_refn_mv=217.17, iq_out_ua=330.04, headroom_tail_mv=69.283, headroom_bias_mv=240, headroom_drain_mv=643.59, out1_level_mv=1.0823, err_m4_pct=-0.036882, rz_max_kohm=1.9755, err_m1_pct=-0.015878
dc ff_cold_high_rc: vos_mv=0.018629, margin_refp_mv=922.9, margin_refn_mv=591.53, iq_out_ua=413.08, headroom_tail_mv=297.62, headroom_bias_mv=386.35, headroom_drain_mv=841.36, out1_level_mv=2.0618, err_m4_pct=0.023464, rz_max_kohm=0.57944, err_m1_pct=0.009147
dc sf_low_cold: vos_mv=0.014188, margin_refp_mv=91.518, margin_refn_mv=295.59, iq_out_ua=244.84, headroom_tail_mv=123.2, headroom_bias_mv=265.7, headroom_drain_mv=432, out1_level_mv=1.5952, err_m4_pct=-0.0083605, rz_max_kohm=0.99526, err_m1_pct=-0.003417
dc sf_low_hot: vos_mv=-0.013447, margin_refp_mv=441.81, margin_refn_mv=347.45, iq_out_ua=331.06, headroom_tail_mv=127.77, headroom_bias_mv=202.59, headroom_drain_mv=541.39, out1_level_mv=-1.3293, err_m4_pct=0.0042354, rz_max_kohm=1.4351, err_m1_pct=0.0022419
dc fs_low_cold: vos_mv=0.045656, margin_refp_mv=656.84, margin_refn_mv=105.99, iq_out_ua=332.09, headroom_tail_mv=62.205, headroom_bias_mv=439.06, headroom_drain_mv=769.02, out1_level_mv=4.9821, err_m4_pct=-0.0093706, rz_max_kohm=1.7942, err_m1_pct=-0.0040533
dc fs_low_hot: vos_mv=0.06731, margin_refp_mv=978.34, margin_refn_mv=149.57, iq_out_ua=458.33, headroom_tail_mv=65.332, headroom_bias_mv=253.41, headroom_drain_mv=877.01, out1_level_mv=4.2184, err_m4_pct=-0.00073667, rz_max_kohm=2.1976, err_m1_pct=-0.00090945
row class_ab_margin_p, missed on the schematic: 91.518 mV (at least 100) at sf_low_cold; 13 values from 91.518 to 978.34, 1 outside
row class_ab_margin_n, met on the schematic: 105.989 mV (at least 100) at fs_low_cold; 13 values from 105.99 to 591.53
row output_quiescent, met on the schematic: 244.844 uA (at least 185) at sf_low_cold; 13 values from 244.84 to 458.33
row nulling_resistance, missed on the schematic: 2.19765 kOhm (at most 2) at fs_low_hot; 13 values from 0.57944 to 2.1976, 1 outside
row tail_headroom, met on the schematic: 62.2052 mV (at least 50) at fs_low_cold; 13 values from 62.205 to 297.62
row drain_headroom, met on the schematic: 432 mV (at least 100) at sf_low_cold; 13 values from 432 to 877.01
row bias_headroom, met on the schematic: 202.589 mV (at least 50) at sf_low_hot; 13 values from 202.59 to 439.06
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/dc/spec
exit status 1
```

## openloop

```
$ signoff sim crossings/beadriver.toml openloop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/openloop
openloop ss_high_cold: pm_m1_deg=62.544, gm_m1_db=16.362, ugf_m1_mhz=3.0513, pm_m4_deg=77.196, gm_m4_db=20.047, ugf_m4_mhz=1.3127, a0_db=114.26, a1_db=41.3, a2_db=45.364, a3_db=27.544, sum_err_db=0.047359, inner_gm_db=13.22, inner_f180_mhz=26.558, inner_conditional=1, inner_lower_gm_db=13.22, inner_upper_gm_db=47.523
openloop ss_high_hot: pm_m1_deg=65.232, gm_m1_db=16.628, ugf_m1_mhz=2.2518, pm_m4_deg=79.018, gm_m4_db=20.91, ugf_m4_mhz=0.94426, a0_db=106.05, a1_db=39.957, a2_db=39.891, a3_db=26.154, sum_err_db=0.043784, inner_gm_db=15.598, inner_f180_mhz=20.494, inner_conditional=1, inner_lower_gm_db=15.598, inner_upper_gm_db=53.532
openloop ff_low_cold: pm_m1_deg=59.376, gm_m1_db=13.662, ugf_m1_mhz=3.688, pm_m4_deg=77.146, gm_m4_db=19.062, ugf_m4_mhz=1.56, a0_db=110.39, a1_db=40.61, a2_db=43.38, a3_db=26.343, sum_err_db=0.059765, inner_gm_db=14.288, inner_f180_mhz=25.636, inner_conditional=1, inner_lower_gm_db=14.288, inner_upper_gm_db=50.103
openloop ff_low_hot: pm_m1_deg=62.642, gm_m1_db=13.931, ugf_m1_mhz=2.7398, pm_m4_deg=78.808, gm_m4_db=19.925, ugf_m4_mhz=1.1358, a0_db=98.625, a1_db=37.81, a2_db=35.763, a3_db=24.999, sum_err_db=0.053762, inner_gm_db=17.337, inner_f180_mhz=22.011, inner_conditional=1, inner_lower_gm_db=17.337, inner_upper_gm_db=67.591
openloop tt_cold: pm_m1_deg=61.047, gm_m1_db=15.182, ugf_m1_mhz=3.3483, pm_m4_deg=77.217, gm_m4_db=19.607, ugf_m4_mhz=1.4294, a0_db=112.49, a1_db=40.965, a2_db=44.491, a3_db=26.982, sum_err_db=0.052438, inner_gm_db=13.388, inner_f180_mhz=26.248, inner_conditional=1, inner_lower_gm_db=13.388, inner_upper_gm_db=48.552
openloop tt_hot: pm_m1_deg=63.988, gm_m1_db=15.345, ugf_m1_mhz=2.4796, pm_m4_deg=78.942, gm_m4_db=20.438, ugf_m4_mhz=1.0342, a0_db=103.21, a1_db=39.251, a2_db=38.284, a3_db=25.628, sum_err_db=0.04808, inner_gm_db=15.953, inner_f180_mhz=20.446, inner_conditional=1, inner_lower_gm_db=15.953, inner_upper_gm_db=56.651
openloop ss_cold_low_rc: pm_m1_deg=57.848, gm_m1_db=13.275, ugf_m1_mhz=3.7477, pm_m4_deg=76.263, gm_m4_db=18.677, ugf_m4_mhz=1.595, a0_db=112.46, a1_db=41.063, a2_db=44.517, a3_db=26.807, sum_err_db=0.074447, inner_gm_db=12.731, inner_f180_mhz=25.799, inner_conditional=1, inner_lower_gm_db=12.731, inner_upper_gm_db=45.246
openloop ss_hot_low_rc: pm_m1_deg=62.613, gm_m1_db=13.855, ugf_m1_mhz=2.7867, pm_m4_deg=78.754, gm_m4_db=19.793, ugf_m4_mhz=1.1554, a0_db=104.89, a1_db=39.812, a2_db=39.499, a3_db=25.511, sum_err_db=0.066469, inner_gm_db=15.556, inner_f180_mhz=19.985, inner_conditional=1, inner_lower_gm_db=15.556, inner_upper_gm_db=43.787
openloop ff_cold_high_rc: pm_m1_deg=62.42, gm_m1_db=16.71, ugf_m1_mhz=2.951, pm_m4_deg=77.267, gm_m4_db=20.263, ugf_m4_mhz=1.2694, a0_db=112.01, a1_db=40.837, a2_db=44.108, a3_db=27.026, sum_err_db=0.038477, inner_gm_db=14.772, inner_f180_mhz=26.669, inner_conditional=1, inner_lower_gm_db=14.772, inner_upper_gm_db=51.722
openloop sf_low_cold: pm_m1_deg=61.132, gm_m1_db=14.897, ugf_m1_mhz=3.2589, pm_m4_deg=77.255, gm_m4_db=19.502, ugf_m4_mhz=1.3873, a0_db=112.21, a1_db=40.98, a2_db=44.053, a3_db=27.113, sum_err_db=0.06027, inner_gm_db=11.983, inner_f180_mhz=25.988, inner_conditional=1, inner_lower_gm_db=11.983, inner_upper_gm_db=46.55
openloop sf_low_hot: pm_m1_deg=64.393, gm_m1_db=15.319, ugf_m1_mhz=2.4338, pm_m4_deg=79.115, gm_m4_db=20.464, ugf_m4_mhz=1.0132, a0_db=102.68, a1_db=39.84, a2_db=37.259, a3_db=25.531, sum_err_db=0.05247, inner_gm_db=15.279, inner_f180_mhz=19.961, inner_conditional=1, inner_lower_gm_db=15.279, inner_upper_gm_db=52.439
openloop fs_low_cold: pm_m1_deg=59.427, gm_m1_db=15.572, ugf_m1_mhz=3.2746, pm_m4_deg=76.461, gm_m4_db=19.772, ugf_m4_mhz=1.408, a0_db=110.3, a1_db=40.703, a2_db=43.225, a3_db=26.317, sum_err_db=0.050299, inner_gm_db=19.439, inner_f180_mhz=24.722, inner_conditional=1, inner_lower_gm_db=19.439, inner_upper_gm_db=49.761
openloop fs_low_hot: pm_m1_deg=62.981, gm_m1_db=15.812, ugf_m1_mhz=2.419, pm_m4_deg=78.488, gm_m4_db=20.779, ugf_m4_mhz=1.0136, a0_db=95.791, a1_db=35.754, a2_db=34.876, a3_db=25.118, sum_err_db=0.044596, inner_gm_db=24.194, inner_f180_mhz=21.902, inner_conditional=1, inner_lower_gm_db=24.194
row dc_gain, met on the schematic: 95.7915 dB (at least 85) at fs_low_hot; 13 values from 95.791 to 114.26
row phase_margin_m1, met on the schematic: 57.8479 deg (at least 45) at ss_cold_low_rc; 13 values from 57.848 to 65.232
row phase_margin_m4, met on the schematic: 76.2625 deg (at least 45) at ss_cold_low_rc; 13 values from 76.263 to 79.115
row gain_margin_m1, met on the schematic: 13.2749 dB (at least 10) at ss_cold_low_rc; 13 values from 13.275 to 16.71
row stage2_gain, missed on the schematic: 34.8755 dB (at least 35) at fs_low_hot; 13 values from 34.876 to 45.364, 1 outside
row stage_gain_sum, met on the schematic: 0.0744467 dB (at most 0.5) at ss_cold_low_rc; 13 values from 0.038477 to 0.074447
row inner_loop_margin, met on the schematic: 11.9826 dB (at least 10) at sf_low_cold; 13 values from 11.983 to 24.194
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/openloop/spec
exit status 1
```

## settle

```
$ signoff sim crossings/beadriver.toml settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/settle
settle ss_high_cold: t_settle_rise_us=0.7021, t_settle_fall_us=0.71837, t_settle_us=0.71837, ifloat_min_ua=12.098
settle ss_high_hot: t_settle_rise_us=0.99343, t_settle_fall_us=1.0044, t_settle_us=1.0044, ifloat_min_ua=10.681
settle ff_low_cold: t_settle_rise_us=0.60282, t_settle_fall_us=0.61289, t_settle_us=0.61289, ifloat_min_ua=8.8958
settle ff_low_hot: t_settle_rise_us=0.83053, t_settle_fall_us=0.83843, t_settle_us=0.83843, ifloat_min_ua=7.6123
settle tt_cold: t_settle_rise_us=0.65177, t_settle_fall_us=0.66544, t_settle_us=0.66544, ifloat_min_ua=10.565
settle tt_hot: t_settle_rise_us=0.91016, t_settle_fall_us=0.9197, t_settle_us=0.9197, ifloat_min_ua=9.2825
settle ss_cold_low_rc: t_settle_rise_us=0.57544, t_settle_fall_us=0.58086, t_settle_us=0.58086, ifloat_min_ua=12.206
settle ss_hot_low_rc: t_settle_rise_us=0.81659, t_settle_fall_us=0.819, t_settle_us=0.819, ifloat_min_ua=10.678
settle ff_cold_high_rc: t_settle_rise_us=0.73052, t_settle_fall_us=0.74787, t_settle_us=0.74787, ifloat_min_ua=8.947
settle sf_low_cold: t_settle_rise_us=0.67542, t_settle_fall_us=0.68587, t_settle_us=0.68587, ifloat_min_ua=12.105
settle sf_low_hot: t_settle_rise_us=0.93519, t_settle_fall_us=0.942, t_settle_us=0.942, ifloat_min_ua=11.037
settle fs_low_cold: t_settle_rise_us=0.6509, t_settle_fall_us=0.65657, t_settle_us=0.65657, ifloat_min_ua=8.3145
settle fs_low_hot: t_settle_rise_us=0.91914, t_settle_fall_us=0.92473, t_settle_us=0.92473, ifloat_min_ua=7.0214
row settling_m4, met on the schematic: 0.580864 us (at least 0, at most 2.5) at ss_cold_low_rc; 13 values from 0.58086 to 1.0044
row floating_current, met on the schematic: 7.02138 uA (at least 1) at fs_low_hot; 13 values from 7.0214 to 12.206
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/settle/spec
exit status 0
```

## thd

```
$ signoff sim crossings/beadriver.toml thd --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/thd
thd ss_high_cold: thd_m1_dbc=-131.7, thd_m4_dbc=-123.74, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-98.84, thd_m4_100k_dbc=-91.523, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ss_high_hot: thd_m1_dbc=-121.21, thd_m4_dbc=-113.38, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-95.398, thd_m4_100k_dbc=-87.969, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ff_low_cold: thd_m1_dbc=-125.24, thd_m4_dbc=-117.49, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-99.865, thd_m4_100k_dbc=-92.098, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_low_hot: thd_m1_dbc=-111.95, thd_m4_dbc=-104.27, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-98.485, thd_m4_100k_dbc=-90.345, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd tt_cold: thd_m1_dbc=-128.72, thd_m4_dbc=-120.86, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-100.15, thd_m4_100k_dbc=-92.645, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd tt_hot: thd_m1_dbc=-117.45, thd_m4_dbc=-109.7, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-97.266, thd_m4_100k_dbc=-89.521, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd ss_cold_low_rc: thd_m1_dbc=-130.62, thd_m4_dbc=-122.82, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-96.141, thd_m4_100k_dbc=-88.301, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ss_hot_low_rc: thd_m1_dbc=-119.67, thd_m4_dbc=-112, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-92.761, thd_m4_100k_dbc=-84.931, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_cold_high_rc: thd_m1_dbc=-127.86, thd_m4_dbc=-119.94, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-97.988, thd_m4_100k_dbc=-90.654, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd sf_low_cold: thd_m1_dbc=-129.44, thd_m4_dbc=-121.5, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-97.48, thd_m4_100k_dbc=-89.837, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd sf_low_hot: thd_m1_dbc=-116.82, thd_m4_dbc=-109.04, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-94.213, thd_m4_100k_dbc=-86.412, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_cold: thd_m1_dbc=-126.76, thd_m4_dbc=-118.99, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-93.335, thd_m4_100k_dbc=-85.535, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_hot: thd_m1_dbc=-111.08, thd_m4_dbc=-103.37, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-93.683, thd_m4_100k_dbc=-85.845, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
row thd_m1, met on the schematic: -111.08 dBc (at most -70) at fs_low_hot; 13 values from -131.7 to -111.08
row thd_m4, met on the schematic: -103.366 dBc (at most -70) at fs_low_hot; 13 values from -123.74 to -103.37
row thd_m1_100k, met on the schematic: -92.7607 dBc (at most -80) at ss_hot_low_rc; 13 values from -100.15 to -92.761
row thd_m4_100k, met on the schematic: -84.9306 dBc (at most -80) at ss_hot_low_rc; 13 values from -92.645 to -84.931
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/thd/spec
exit status 0
```

## psrr

```
$ signoff sim crossings/beadriver.toml psrr --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/psrr
psrr ss_high_cold: psrr_m1_1k_db=70.472, psrr_m1_100k_db=30.94, psrr_m4_1k_db=74.4, psrr_m4_100k_db=34.85
psrr ss_high_hot: psrr_m1_1k_db=67.701, psrr_m1_100k_db=27.924, psrr_m4_1k_db=71.66, psrr_m4_100k_db=31.877
psrr ff_low_cold: psrr_m1_1k_db=68.8, psrr_m1_100k_db=32.478, psrr_m4_1k_db=72.825, psrr_m4_100k_db=36.406
psrr ff_low_hot: psrr_m1_1k_db=67.57, psrr_m1_100k_db=29.542, psrr_m4_1k_db=71.584, psrr_m4_100k_db=33.508
psrr tt_cold: psrr_m1_1k_db=70.549, psrr_m1_100k_db=31.681, psrr_m4_1k_db=74.507, psrr_m4_100k_db=35.598
psrr tt_hot: psrr_m1_1k_db=68.143, psrr_m1_100k_db=28.716, psrr_m4_1k_db=72.117, psrr_m4_100k_db=32.673
psrr ss_cold_low_rc: psrr_m1_1k_db=68.954, psrr_m1_100k_db=32.755, psrr_m4_1k_db=72.983, psrr_m4_100k_db=36.686
psrr ss_hot_low_rc: psrr_m1_1k_db=68.378, psrr_m1_100k_db=29.694, psrr_m4_1k_db=72.379, psrr_m4_100k_db=33.66
psrr ff_cold_high_rc: psrr_m1_1k_db=70.167, psrr_m1_100k_db=30.641, psrr_m4_1k_db=74.096, psrr_m4_100k_db=34.551
psrr sf_low_cold: psrr_m1_1k_db=67.737, psrr_m1_100k_db=31.543, psrr_m4_1k_db=71.759, psrr_m4_100k_db=35.462
psrr sf_low_hot: psrr_m1_1k_db=67.273, psrr_m1_100k_db=28.594, psrr_m4_1k_db=71.267, psrr_m4_100k_db=32.552
psrr fs_low_cold: psrr_m1_1k_db=68.851, psrr_m1_100k_db=31.624, psrr_m4_1k_db=72.853, psrr_m4_100k_db=35.542
psrr fs_low_hot: psrr_m1_1k_db=66.703, psrr_m1_100k_db=28.575, psrr_m4_1k_db=70.709, psrr_m4_100k_db=32.535
row supply_rejection, met on the schematic: 66.7025 dB (at least 60) at fs_low_hot; 13 values from 66.703 to 70.549
row supply_rejection_m4, met on the schematic: 70.7094 dB (at least 60) at fs_low_hot; 13 values from 70.709 to 74.507
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/psrr/spec
exit status 0
```

## step

```
$ signoff sim crossings/beadriver.toml step --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/step
step ss_high_cold: t_settle_20p_us=0.23905, overshoot_20p_pct=4.6834, ringing_20p_pct=1.9607e-08, t_settle_100p_us=0.22134, overshoot_100p_pct=4.0182, ringing_100p_pct=3.4432e-08
step ss_high_hot: t_settle_20p_us=0.29414, overshoot_20p_pct=2.7423, ringing_20p_pct=4.777e-08, t_settle_100p_us=0.26402, overshoot_100p_pct=2.0125, ringing_100p_pct=8.852e-08
step ff_low_cold: t_settle_20p_us=0.18329, overshoot_20p_pct=7.2661, ringing_20p_pct=2.5377e-08, t_settle_100p_us=0.18516, overshoot_100p_pct=11.607, ringing_100p_pct=6.0929e-08
step ff_low_hot: t_settle_20p_us=0.22937, overshoot_20p_pct=4.2861, ringing_20p_pct=3.9681e-08, t_settle_100p_us=0.15803, overshoot_100p_pct=5.9084, ringing_100p_pct=2.955e-08
step tt_cold: t_settle_20p_us=0.21013, overshoot_20p_pct=5.7816, ringing_20p_pct=4.1691e-08, t_settle_100p_us=0.19612, overshoot_100p_pct=3.4237, ringing_100p_pct=5.3922e-08
step tt_hot: t_settle_20p_us=0.26066, overshoot_20p_pct=3.395, ringing_20p_pct=1.1635e-07, t_settle_100p_us=0.23907, overshoot_100p_pct=1.7483, ringing_100p_pct=1.2066e-07
step ss_cold_low_rc: t_settle_20p_us=0.18266, overshoot_20p_pct=8.6356, ringing_20p_pct=2.703e-08, t_settle_100p_us=0.24266, overshoot_100p_pct=18.192, ringing_100p_pct=6.0153e-08
step ss_hot_low_rc: t_settle_20p_us=0.22634, overshoot_20p_pct=4.2652, ringing_20p_pct=6.0195e-08, t_settle_100p_us=0.24449, overshoot_100p_pct=9.1329, ringing_100p_pct=1.3424e-07
step ff_cold_high_rc: t_settle_20p_us=0.24574, overshoot_20p_pct=4.8505, ringing_20p_pct=3.378e-08, t_settle_100p_us=0.23402, overshoot_100p_pct=4.2439, ringing_100p_pct=5.1889e-08
step sf_low_cold: t_settle_20p_us=0.21464, overshoot_20p_pct=5.6491, ringing_20p_pct=3.2772e-08, t_settle_100p_us=0.20617, overshoot_100p_pct=5.6626, ringing_100p_pct=5.9787e-08
step sf_low_hot: t_settle_20p_us=0.26309, overshoot_20p_pct=3.0766, ringing_20p_pct=1.0272e-08, t_settle_100p_us=0.24626, overshoot_100p_pct=1.6533, ringing_100p_pct=2.4804e-08
step fs_low_cold: t_settle_20p_us=0.21577, overshoot_20p_pct=7.3256, ringing_20p_pct=4.5585e-08, t_settle_100p_us=0.19887, overshoot_100p_pct=6.8616, ringing_100p_pct=4.3851e-08
step fs_low_hot: t_settle_20p_us=0.27103, overshoot_20p_pct=4.3293, ringing_20p_pct=4.4597e-08, t_settle_100p_us=0.24184, overshoot_100p_pct=3.261, ringing_100p_pct=5.2504e-08
row step_settling_100p, met on the schematic: 0.264016 us (at most 0.5) at ss_high_hot; 13 values from 0.15803 to 0.26402
row step_overshoot_100p, missed on the schematic: 18.1919 % (at most 10) at ss_cold_low_rc; 13 values from 1.6533 to 18.192, 2 outside
row step_ringing_20p, met on the schematic: 1.16345e-07 % (at most 1) at tt_hot; 13 values from 1.0272e-08 to 1.1635e-07
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/step/spec
exit status 1
```

## iq

```
$ signoff sim crossings/beadriver.toml iq --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/iq
iq ss_high_cold: iq_162_ua=245.59, iq_180_ua=287, iq_198_ua=323.89, iq_spread_pct=14.427
iq ss_high_hot: iq_162_ua=330.04, iq_180_ua=365.04, iq_198_ua=398.03, iq_spread_pct=9.5879
iq ff_low_cold: iq_162_ua=333.3, iq_180_ua=373.9, iq_198_ua=413.08, iq_spread_pct=10.857
iq ff_low_hot: iq_162_ua=443.11, iq_180_ua=482.37, iq_198_ua=520.61, iq_spread_pct=8.1389
iq tt_cold: iq_162_ua=286.87, iq_180_ua=326.75, iq_198_ua=364.26, iq_spread_pct=12.204
iq tt_hot: iq_162_ua=377.26, iq_180_ua=413.6, iq_198_ua=448.53, iq_spread_pct=8.7844
iq ss_cold_low_rc: iq_162_ua=245.59, iq_180_ua=287, iq_198_ua=323.89, iq_spread_pct=14.427
iq ss_hot_low_rc: iq_162_ua=330.04, iq_180_ua=365.04, iq_198_ua=398.03, iq_spread_pct=9.5882
iq ff_cold_high_rc: iq_162_ua=333.3, iq_180_ua=373.9, iq_198_ua=413.08, iq_spread_pct=10.857
iq sf_low_cold: iq_162_ua=244.84, iq_180_ua=286.92, iq_198_ua=324.29, iq_spread_pct=14.665
iq sf_low_hot: iq_162_ua=331.06, iq_180_ua=365.55, iq_198_ua=398.94, iq_spread_pct=9.4349
iq fs_low_cold: iq_162_ua=332.09, iq_180_ua=375.82, iq_198_ua=415.17, iq_spread_pct=11.636
iq fs_low_hot: iq_162_ua=458.33, iq_180_ua=499.63, iq_198_ua=538.32, iq_spread_pct=8.2652
row output_quiescent_spread, met on the schematic: 14.6647 % (at most 25) at sf_low_cold; 13 values from 8.1389 to 14.665
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/iq/spec
exit status 0
```

## powerdown

```
$ signoff sim crossings/beadriver.toml powerdown --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 5 --out build/crossings/powerdown
powerdown ss_high_cold: idd_pd_ua=0.00012428, t_wake_us=0.84628, vout_awake_v=0.50029
powerdown ss_high_hot: idd_pd_ua=0.28601, t_wake_us=1.012, vout_awake_v=0.5003
powerdown ff_low_cold: idd_pd_ua=0.010359, t_wake_us=0.75268, vout_awake_v=0.49985
powerdown ff_low_hot: idd_pd_ua=17.695, t_wake_us=0.81632, vout_awake_v=0.49986
powerdown tt_cold: idd_pd_ua=0.00035166, t_wake_us=0.79599, vout_awake_v=0.5001
powerdown tt_hot: idd_pd_ua=2.6327, t_wake_us=0.90818, vout_awake_v=0.5001
powerdown ss_cold_low_rc: idd_pd_ua=9.716e-05, t_wake_us=0.78112, vout_awake_v=0.4999
powerdown ss_hot_low_rc: idd_pd_ua=0.2464, t_wake_us=0.90196, vout_awake_v=0.49987
powerdown ff_cold_high_rc: idd_pd_ua=0.012264, t_wake_us=0.7994, vout_awake_v=0.50021
powerdown sf_low_cold: idd_pd_ua=9.3929e-05, t_wake_us=0.88408, vout_awake_v=0.50003
powerdown sf_low_hot: idd_pd_ua=0.081063, t_wake_us=1.0137, vout_awake_v=0.49995
powerdown fs_low_cold: idd_pd_ua=0.070683, t_wake_us=0.77206, vout_awake_v=0.50018
powerdown fs_low_hot: idd_pd_ua=37.307, t_wake_us=0.83404, vout_awake_v=0.50033
row powerdown_current, missed on the schematic: 37.3068 uA (at most 1) at fs_low_hot; 13 values from 9.3929e-05 to 37.307, 3 outside
row wake_time, met on the schematic: 1.01368 us (at most 5) at sf_low_hot; 13 values from 0.75268 to 1.0137
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/powerdown/spec
exit status 1
```
