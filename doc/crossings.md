# Crossings

Made by `make crossings` on 2026-12-25 16:03 UTC at commit 8e381dd.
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
dc ss_high_cold: vos_mv=0.036287, margin_refp_mv=530.57, margin_refn_mv=522.1, iq_out_ua=297.93, headroom_tail_mv=245.47, headroom_bias_mv=411.76, headroom_drain_mv=710.97, out1_level_mv=4.2333, err_m4_pct=0.022129, rz_max_kohm=0.7112, err_m1_pct=0.0099638
dc ss_high_hot: vos_mv=0.025665, margin_refp_mv=879.19, margin_refn_mv=570.81, iq_out_ua=366.14, headroom_tail_mv=247.78, headroom_bias_mv=215.06, headroom_drain_mv=820.59, out1_level_mv=2.5638, err_m4_pct=0.034834, rz_max_kohm=1.1282, err_m1_pct=0.014615
dc ff_low_cold: vos_mv=0.023042, margin_refp_mv=566.1, margin_refn_mv=236.97, iq_out_ua=306.64, headroom_tail_mv=118.46, headroom_bias_mv=400.92, headroom_drain_mv=663.83, out1_level_mv=2.4861, err_m4_pct=-0.052235, rz_max_kohm=1.0881, err_m1_pct=-0.021808
dc ff_low_hot: vos_mv=0.012723, margin_refp_mv=898.99, margin_refn_mv=284.66, iq_out_ua=407.67, headroom_tail_mv=123.77, headroom_bias_mv=214.21, headroom_drain_mv=772.64, out1_level_mv=0.99526, err_m4_pct=-0.038787, rz_max_kohm=1.5285, err_m1_pct=-0.014923
dc tt_cold: vos_mv=0.028107, margin_refp_mv=549.37, margin_refn_mv=380.44, iq_out_ua=300.59, headroom_tail_mv=181.97, headroom_bias_mv=406.27, headroom_drain_mv=687.74, out1_level_mv=3.1565, err_m4_pct=-0.0082865, rz_max_kohm=0.84025, err_m1_pct=-0.0029788
dc tt_hot: vos_mv=0.016397, margin_refp_mv=891.88, margin_refn_mv=428.66, iq_out_ua=380.49, headroom_tail_mv=185.84, headroom_bias_mv=213.62, headroom_drain_mv=796.91, out1_level_mv=1.5107, err_m4_pct=0.0044276, rz_max_kohm=1.2725, err_m1_pct=0.0023357
dc ss_cold_low_rc: vos_mv=0.033071, margin_refp_mv=176.16, margin_refn_mv=168.94, iq_out_ua=225.9, headroom_tail_mv=66.958, headroom_bias_mv=297.32, headroom_drain_mv=533.87, out1_level_mv=3.7566, err_m4_pct=-0.053932, rz_max_kohm=1.546, err_m1_pct=-0.021992
dc ss_hot_low_rc: vos_mv=0.011026, margin_refp_mv=522.27, margin_refn_mv=217.17, iq_out_ua=303.6, headroom_tail_mv=69.283, headroom_bias_mv=240, headroom_drain_mv=643.59, out1_level_mv=1.0823, err_m4_pct=-0.03691, rz_max_kohm=1.9791, err_m1_pct=-0.015891
dc ff_cold_high_rc: vos_mv=0.018629, margin_refp_mv=922.9, margin_refn_mv=591.53, iq_out_ua=380.05, headroom_tail_mv=297.62, headroom_bias_mv=386.35, headroom_drain_mv=841.36, out1_level_mv=2.0618, err_m4_pct=0.023454, rz_max_kohm=0.57976, err_m1_pct=0.0091424
dc sf_low_cold: vos_mv=0.014188, margin_refp_mv=91.518, margin_refn_mv=295.59, iq_out_ua=225.2, headroom_tail_mv=123.2, headroom_bias_mv=265.7, headroom_drain_mv=432, out1_level_mv=1.5952, err_m4_pct=-0.0083738, rz_max_kohm=0.99682, err_m1_pct=-0.0034231
dc sf_low_hot: vos_mv=-0.013447, margin_refp_mv=441.81, margin_refn_mv=347.45, iq_out_ua=304.52, headroom_tail_mv=127.77, headroom_bias_mv=202.59, headroom_drain_mv=541.39, out1_level_mv=-1.3293, err_m4_pct=0.0042009, rz_max_kohm=1.4369, err_m1_pct=0.0022257
dc fs_low_cold: vos_mv=0.045656, margin_refp_mv=656.84, margin_refn_mv=105.99, iq_out_ua=305.54, headroom_tail_mv=62.205, headroom_bias_mv=439.06, headroom_drain_mv=769.02, out1_level_mv=4.9821, err_m4_pct=-0.0093836, rz_max_kohm=1.7986, err_m1_pct=-0.0040594
dc fs_low_hot: vos_mv=0.06731, margin_refp_mv=978.34, margin_refn_mv=149.57, iq_out_ua=421.68, headroom_tail_mv=65.332, headroom_bias_mv=253.41, headroom_drain_mv=877.01, out1_level_mv=4.2184, err_m4_pct=-0.00080364, rz_max_kohm=2.2015, err_m1_pct=-0.00094054
row class_ab_margin_p, missed on the schematic: 91.518 mV (at least 100) at sf_low_cold; 13 values from 91.518 to 978.34, 1 outside
row class_ab_margin_n, met on the schematic: 105.989 mV (at least 100) at fs_low_cold; 13 values from 105.99 to 591.53
row output_quiescent, met on the schematic: 225.203 uA (at least 185) at sf_low_cold; 13 values from 225.2 to 421.68
row nulling_resistance, missed on the schematic: 2.20148 kOhm (at most 2) at fs_low_hot; 13 values from 0.57976 to 2.2015, 1 outside
row tail_headroom, met on the schematic: 62.2052 mV (at least 50) at fs_low_cold; 13 values from 62.205 to 297.62
row drain_headroom, met on the schematic: 432 mV (at least 100) at sf_low_cold; 13 values from 432 to 877.01
row bias_headroom, met on the schematic: 202.589 mV (at least 50) at sf_low_hot; 13 values from 202.59 to 439.06
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/dc/spec
exit status 1
```

## openloop

```
$ signoff sim crossings/beadriver.toml openloop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/openloop
openloop ss_high_cold: pm_m1_deg=62.525, gm_m1_db=16.129, ugf_m1_mhz=3.054, pm_m4_deg=77.197, gm_m4_db=19.926, ugf_m4_mhz=1.313, a0_db=114.05, a1_db=41.3, a2_db=45.364, a3_db=27.338, sum_err_db=0.05038, inner_gm_db=13.072, inner_f180_mhz=25.863, inner_conditional=1, inner_lower_gm_db=13.072, inner_upper_gm_db=46.152
openloop ss_high_hot: pm_m1_deg=65.214, gm_m1_db=16.415, ugf_m1_mhz=2.2536, pm_m4_deg=79.019, gm_m4_db=20.784, ugf_m4_mhz=0.94439, a0_db=105.84, a1_db=39.957, a2_db=39.891, a3_db=25.948, sum_err_db=0.046642, inner_gm_db=15.482, inner_f180_mhz=19.914, inner_conditional=1, inner_lower_gm_db=15.482, inner_upper_gm_db=51.55
openloop ff_low_cold: pm_m1_deg=59.349, gm_m1_db=13.477, ugf_m1_mhz=3.6923, pm_m4_deg=77.149, gm_m4_db=18.925, ugf_m4_mhz=1.5603, a0_db=110.21, a1_db=40.61, a2_db=43.38, a3_db=26.159, sum_err_db=0.063387, inner_gm_db=14.13, inner_f180_mhz=24.963, inner_conditional=1, inner_lower_gm_db=14.13, inner_upper_gm_db=48.365
openloop ff_low_hot: pm_m1_deg=62.619, gm_m1_db=13.761, ugf_m1_mhz=2.7425, pm_m4_deg=78.811, gm_m4_db=19.789, ugf_m4_mhz=1.136, a0_db=98.451, a1_db=37.81, a2_db=35.763, a3_db=24.821, sum_err_db=0.057115, inner_gm_db=17.261, inner_f180_mhz=21.377, inner_conditional=1, inner_lower_gm_db=17.261, inner_upper_gm_db=60.658
openloop tt_cold: pm_m1_deg=61.025, gm_m1_db=14.971, ugf_m1_mhz=3.3516, pm_m4_deg=77.219, gm_m4_db=19.478, ugf_m4_mhz=1.4297, a0_db=112.3, a1_db=40.965, a2_db=44.491, a3_db=26.787, sum_err_db=0.055712, inner_gm_db=13.238, inner_f180_mhz=25.563, inner_conditional=1, inner_lower_gm_db=13.238, inner_upper_gm_db=47.042
openloop tt_hot: pm_m1_deg=63.969, gm_m1_db=15.154, ugf_m1_mhz=2.4818, pm_m4_deg=78.944, gm_m4_db=20.307, ugf_m4_mhz=1.0343, a0_db=103.02, a1_db=39.251, a2_db=38.284, a3_db=25.435, sum_err_db=0.051158, inner_gm_db=15.829, inner_f180_mhz=19.869, inner_conditional=1, inner_lower_gm_db=15.829, inner_upper_gm_db=54.103
openloop ss_cold_low_rc: pm_m1_deg=57.805, gm_m1_db=13.066, ugf_m1_mhz=3.7529, pm_m4_deg=76.262, gm_m4_db=18.525, ugf_m4_mhz=1.5954, a0_db=112.24, a1_db=41.063, a2_db=44.517, a3_db=26.577, sum_err_db=0.078613, inner_gm_db=12.62, inner_f180_mhz=25.185, inner_conditional=1, inner_lower_gm_db=12.62, inner_upper_gm_db=43.959
openloop ss_hot_low_rc: pm_m1_deg=62.581, gm_m1_db=13.654, ugf_m1_mhz=2.79, pm_m4_deg=78.755, gm_m4_db=19.633, ugf_m4_mhz=1.1557, a0_db=104.67, a1_db=39.812, a2_db=39.499, a3_db=25.291, sum_err_db=0.070317, inner_gm_db=15.464, inner_f180_mhz=19.438, inner_conditional=1, inner_lower_gm_db=15.464, inner_upper_gm_db=44.233
openloop ff_cold_high_rc: pm_m1_deg=62.408, gm_m1_db=16.514, ugf_m1_mhz=2.9532, pm_m4_deg=77.27, gm_m4_db=20.161, ugf_m4_mhz=1.2696, a0_db=111.84, a1_db=40.838, a2_db=44.108, a3_db=26.856, sum_err_db=0.041131, inner_gm_db=14.603, inner_f180_mhz=25.934, inner_conditional=1, inner_lower_gm_db=14.603, inner_upper_gm_db=49.881
openloop sf_low_cold: pm_m1_deg=61.103, gm_m1_db=14.666, ugf_m1_mhz=3.2626, pm_m4_deg=77.255, gm_m4_db=19.358, ugf_m4_mhz=1.3876, a0_db=111.99, a1_db=40.98, a2_db=44.053, a3_db=26.89, sum_err_db=0.063828, inner_gm_db=11.836, inner_f180_mhz=25.413, inner_conditional=1, inner_lower_gm_db=11.836, inner_upper_gm_db=45.228
openloop sf_low_hot: pm_m1_deg=64.37, gm_m1_db=15.11, ugf_m1_mhz=2.4361, pm_m4_deg=79.115, gm_m4_db=20.32, ugf_m4_mhz=1.0133, a0_db=102.48, a1_db=39.84, a2_db=37.259, a3_db=25.321, sum_err_db=0.055715, inner_gm_db=15.15, inner_f180_mhz=19.433, inner_conditional=1, inner_lower_gm_db=15.15, inner_upper_gm_db=50.6
openloop fs_low_cold: pm_m1_deg=59.4, gm_m1_db=15.36, ugf_m1_mhz=3.2781, pm_m4_deg=76.462, gm_m4_db=19.643, ugf_m4_mhz=1.4083, a0_db=110.11, a1_db=40.703, a2_db=43.225, a3_db=26.13, sum_err_db=0.053486, inner_gm_db=19.359, inner_f180_mhz=24.005, inner_conditional=1, inner_lower_gm_db=19.359, inner_upper_gm_db=48.053
openloop fs_low_hot: pm_m1_deg=62.958, gm_m1_db=15.623, ugf_m1_mhz=2.4212, pm_m4_deg=78.489, gm_m4_db=20.65, ugf_m4_mhz=1.0138, a0_db=95.615, a1_db=35.754, a2_db=34.875, a3_db=24.939, sum_err_db=0.047529, inner_gm_db=24.468, inner_f180_mhz=21.227, inner_conditional=1, inner_lower_gm_db=24.468
row dc_gain, met on the schematic: 95.6152 dB (at least 85) at fs_low_hot; 13 values from 95.615 to 114.05
row phase_margin_m1, met on the schematic: 57.8049 deg (at least 45) at ss_cold_low_rc; 13 values from 57.805 to 65.214
row phase_margin_m4, met on the schematic: 76.2623 deg (at least 45) at ss_cold_low_rc; 13 values from 76.262 to 79.115
row gain_margin_m1, met on the schematic: 13.066 dB (at least 10) at ss_cold_low_rc; 13 values from 13.066 to 16.514
row stage2_gain, missed on the schematic: 34.8754 dB (at least 35) at fs_low_hot; 13 values from 34.875 to 45.364, 1 outside
row stage_gain_sum, met on the schematic: 0.0786126 dB (at most 0.5) at ss_cold_low_rc; 13 values from 0.041131 to 0.078613
row inner_loop_margin, met on the schematic: 11.8356 dB (at least 10) at sf_low_cold; 13 values from 11.836 to 24.468
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/openloop/spec
exit status 1
```

## settle

```
$ signoff sim crossings/beadriver.toml settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/settle
settle ss_high_cold: t_settle_rise_us=0.70237, t_settle_fall_us=0.71865, t_settle_us=0.71865, ifloat_min_ua=11.969
settle ss_high_hot: t_settle_rise_us=0.99371, t_settle_fall_us=1.0046, t_settle_us=1.0046, ifloat_min_ua=10.579
settle ff_low_cold: t_settle_rise_us=0.60315, t_settle_fall_us=0.61322, t_settle_us=0.61322, ifloat_min_ua=8.7958
settle ff_low_hot: t_settle_rise_us=0.83089, t_settle_fall_us=0.83879, t_settle_us=0.83879, ifloat_min_ua=7.538
settle tt_cold: t_settle_rise_us=0.65206, t_settle_fall_us=0.66573, t_settle_us=0.66573, ifloat_min_ua=10.45
settle tt_hot: t_settle_rise_us=0.91048, t_settle_fall_us=0.92002, t_settle_us=0.92002, ifloat_min_ua=9.193
settle ss_cold_low_rc: t_settle_rise_us=0.57579, t_settle_fall_us=0.58121, t_settle_us=0.58121, ifloat_min_ua=11.986
settle ss_hot_low_rc: t_settle_rise_us=0.81693, t_settle_fall_us=0.81935, t_settle_us=0.81935, ifloat_min_ua=10.561
settle ff_cold_high_rc: t_settle_rise_us=0.73081, t_settle_fall_us=0.74814, t_settle_us=0.74814, ifloat_min_ua=8.8606
settle sf_low_cold: t_settle_rise_us=0.6757, t_settle_fall_us=0.68617, t_settle_us=0.68617, ifloat_min_ua=11.869
settle sf_low_hot: t_settle_rise_us=0.9355, t_settle_fall_us=0.94232, t_settle_us=0.94232, ifloat_min_ua=10.92
settle fs_low_cold: t_settle_rise_us=0.65129, t_settle_fall_us=0.65692, t_settle_us=0.65692, ifloat_min_ua=8.2194
settle fs_low_hot: t_settle_rise_us=0.91951, t_settle_fall_us=0.92509, t_settle_us=0.92509, ifloat_min_ua=6.9527
row settling_m4, met on the schematic: 0.581214 us (at least 0, at most 2.5) at ss_cold_low_rc; 13 values from 0.58121 to 1.0046
row floating_current, met on the schematic: 6.95268 uA (at least 1) at fs_low_hot; 13 values from 6.9527 to 11.986
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/settle/spec
exit status 0
```

## thd

```
$ signoff sim crossings/beadriver.toml thd --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/thd
thd ss_high_cold: thd_m1_dbc=-131.35, thd_m4_dbc=-123.41, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-98.847, thd_m4_100k_dbc=-91.528, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ss_high_hot: thd_m1_dbc=-120.81, thd_m4_dbc=-112.99, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-95.416, thd_m4_100k_dbc=-87.973, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ff_low_cold: thd_m1_dbc=-124.89, thd_m4_dbc=-117.16, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-99.867, thd_m4_100k_dbc=-92.095, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_low_hot: thd_m1_dbc=-111.61, thd_m4_dbc=-103.94, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-98.44, thd_m4_100k_dbc=-90.282, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd tt_cold: thd_m1_dbc=-128.37, thd_m4_dbc=-120.53, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-100.16, thd_m4_100k_dbc=-92.648, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd tt_hot: thd_m1_dbc=-117.07, thd_m4_dbc=-109.34, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-97.275, thd_m4_100k_dbc=-89.508, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd ss_cold_low_rc: thd_m1_dbc=-130.2, thd_m4_dbc=-122.42, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-96.148, thd_m4_100k_dbc=-88.306, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ss_hot_low_rc: thd_m1_dbc=-119.23, thd_m4_dbc=-111.58, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-92.754, thd_m4_100k_dbc=-84.92, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_cold_high_rc: thd_m1_dbc=-127.53, thd_m4_dbc=-119.63, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-97.999, thd_m4_100k_dbc=-90.659, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd sf_low_cold: thd_m1_dbc=-129.13, thd_m4_dbc=-121.21, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-97.494, thd_m4_100k_dbc=-89.849, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd sf_low_hot: thd_m1_dbc=-116.46, thd_m4_dbc=-108.69, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-94.214, thd_m4_100k_dbc=-86.4, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_cold: thd_m1_dbc=-126.3, thd_m4_dbc=-118.56, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-93.33, thd_m4_100k_dbc=-85.527, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_hot: thd_m1_dbc=-110.73, thd_m4_dbc=-103.03, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-93.674, thd_m4_100k_dbc=-85.823, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
row thd_m1, met on the schematic: -110.729 dBc (at most -70) at fs_low_hot; 13 values from -131.35 to -110.73
row thd_m4, met on the schematic: -103.03 dBc (at most -70) at fs_low_hot; 13 values from -123.41 to -103.03
row thd_m1_100k, met on the schematic: -92.7543 dBc (at most -80) at ss_hot_low_rc; 13 values from -100.16 to -92.754
row thd_m4_100k, met on the schematic: -84.9202 dBc (at most -80) at ss_hot_low_rc; 13 values from -92.648 to -84.92
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/thd/spec
exit status 0
```

## psrr

```
$ signoff sim crossings/beadriver.toml psrr --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/psrr
psrr ss_high_cold: psrr_m1_1k_db=70.472, psrr_m1_100k_db=30.94, psrr_m4_1k_db=74.401, psrr_m4_100k_db=34.85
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
psrr fs_low_hot: psrr_m1_1k_db=66.703, psrr_m1_100k_db=28.575, psrr_m4_1k_db=70.71, psrr_m4_100k_db=32.535
row supply_rejection, met on the schematic: 66.7025 dB (at least 60) at fs_low_hot; 13 values from 66.703 to 70.549
row supply_rejection_m4, met on the schematic: 70.7095 dB (at least 60) at fs_low_hot; 13 values from 70.71 to 74.507
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/psrr/spec
exit status 0
```

## step

```
$ signoff sim crossings/beadriver.toml step --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/step
step ss_high_cold: t_settle_20p_us=0.23873, overshoot_20p_pct=4.658, ringing_20p_pct=2.1036e-08, t_settle_100p_us=0.21753, overshoot_100p_pct=3.897, ringing_100p_pct=8.2512e-08
step ss_high_hot: t_settle_20p_us=0.29353, overshoot_20p_pct=2.7179, ringing_20p_pct=3.7578e-08, t_settle_100p_us=0.26336, overshoot_100p_pct=1.9549, ringing_100p_pct=1.7974e-07
step ff_low_cold: t_settle_20p_us=0.18285, overshoot_20p_pct=7.2409, ringing_20p_pct=4.6679e-08, t_settle_100p_us=0.19527, overshoot_100p_pct=13.563, ringing_100p_pct=1.2547e-07
step ff_low_hot: t_settle_20p_us=0.22866, overshoot_20p_pct=4.2552, ringing_20p_pct=8.551e-08, t_settle_100p_us=0.23075, overshoot_100p_pct=7.433, ringing_100p_pct=5.6616e-08
step tt_cold: t_settle_20p_us=0.20977, overshoot_20p_pct=5.7537, ringing_20p_pct=2.4878e-08, t_settle_100p_us=0.19939, overshoot_100p_pct=4.6293, ringing_100p_pct=9.4089e-08
step tt_hot: t_settle_20p_us=0.26002, overshoot_20p_pct=3.3657, ringing_20p_pct=8.5459e-08, t_settle_100p_us=0.24357, overshoot_100p_pct=1.5812, ringing_100p_pct=1.3127e-07
step ss_cold_low_rc: t_settle_20p_us=0.18217, overshoot_20p_pct=8.6206, ringing_20p_pct=3.5484e-08, t_settle_100p_us=0.25584, overshoot_100p_pct=20.706, ringing_100p_pct=6.8693e-08
step ss_hot_low_rc: t_settle_20p_us=0.22556, overshoot_20p_pct=4.2329, ringing_20p_pct=3.9173e-08, t_settle_100p_us=0.29605, overshoot_100p_pct=11.208, ringing_100p_pct=8.9522e-08
step ff_cold_high_rc: t_settle_20p_us=0.24546, overshoot_20p_pct=4.8266, ringing_20p_pct=3.2624e-08, t_settle_100p_us=0.2315, overshoot_100p_pct=4.1405, ringing_100p_pct=1.5396e-07
step sf_low_cold: t_settle_20p_us=0.21422, overshoot_20p_pct=5.6197, ringing_20p_pct=2.0724e-08, t_settle_100p_us=0.24106, overshoot_100p_pct=7.5856, ringing_100p_pct=3.4576e-08
step sf_low_hot: t_settle_20p_us=0.26238, overshoot_20p_pct=3.0462, ringing_20p_pct=1.862e-08, t_settle_100p_us=0.25376, overshoot_100p_pct=1.7114, ringing_100p_pct=7.8993e-08
step fs_low_cold: t_settle_20p_us=0.21537, overshoot_20p_pct=7.3062, ringing_20p_pct=8.0306e-08, t_settle_100p_us=0.1994, overshoot_100p_pct=7.623, ringing_100p_pct=1.3995e-07
step fs_low_hot: t_settle_20p_us=0.2704, overshoot_20p_pct=4.3063, ringing_20p_pct=5.8448e-08, t_settle_100p_us=0.23862, overshoot_100p_pct=3.4124, ringing_100p_pct=6.4288e-08
row step_settling_100p, met on the schematic: 0.296045 us (at most 0.5) at ss_hot_low_rc; 13 values from 0.19527 to 0.29605
row step_overshoot_100p, missed on the schematic: 20.7062 % (at most 10) at ss_cold_low_rc; 13 values from 1.5812 to 20.706, 3 outside
row step_ringing_20p, met on the schematic: 8.55104e-08 % (at most 1) at ff_low_hot; 13 values from 1.862e-08 to 8.551e-08
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/step/spec
exit status 1
```

## iq

```
$ signoff sim crossings/beadriver.toml iq --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/iq
iq ss_high_cold: iq_162_ua=225.9, iq_180_ua=263.99, iq_198_ua=297.93, iq_spread_pct=14.428
iq ss_high_hot: iq_162_ua=303.6, iq_180_ua=335.8, iq_198_ua=366.14, iq_spread_pct=9.5885
iq ff_low_cold: iq_162_ua=306.64, iq_180_ua=343.99, iq_198_ua=380.05, iq_spread_pct=10.857
iq ff_low_hot: iq_162_ua=407.67, iq_180_ua=443.79, iq_198_ua=478.97, iq_spread_pct=8.1389
iq tt_cold: iq_162_ua=263.9, iq_180_ua=300.59, iq_198_ua=335.1, iq_spread_pct=12.204
iq tt_hot: iq_162_ua=347.07, iq_180_ua=380.49, iq_198_ua=412.63, iq_spread_pct=8.7842
iq ss_cold_low_rc: iq_162_ua=225.9, iq_180_ua=263.99, iq_198_ua=297.93, iq_spread_pct=14.428
iq ss_hot_low_rc: iq_162_ua=303.6, iq_180_ua=335.8, iq_198_ua=366.14, iq_spread_pct=9.5885
iq ff_cold_high_rc: iq_162_ua=306.64, iq_180_ua=343.99, iq_198_ua=380.05, iq_spread_pct=10.857
iq sf_low_cold: iq_162_ua=225.2, iq_180_ua=263.91, iq_198_ua=298.28, iq_spread_pct=14.665
iq sf_low_hot: iq_162_ua=304.52, iq_180_ua=336.25, iq_198_ua=366.97, iq_spread_pct=9.4352
iq fs_low_cold: iq_162_ua=305.54, iq_180_ua=345.78, iq_198_ua=381.97, iq_spread_pct=11.636
iq fs_low_hot: iq_162_ua=421.68, iq_180_ua=459.67, iq_198_ua=495.28, iq_spread_pct=8.2652
row output_quiescent_spread, met on the schematic: 14.6654 % (at most 25) at sf_low_cold; 13 values from 8.1389 to 14.665
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/iq/spec
exit status 0
```

## powerdown

```
$ signoff sim crossings/beadriver.toml powerdown --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 7 --out build/crossings/powerdown
powerdown ss_high_cold: idd_pd_ua=0.00012182, t_wake_us=0.84645, vout_awake_v=0.50029
powerdown ss_high_hot: idd_pd_ua=0.26474, t_wake_us=1.0122, vout_awake_v=0.5003
powerdown ff_low_cold: idd_pd_ua=0.0095745, t_wake_us=0.75245, vout_awake_v=0.49985
powerdown ff_low_hot: idd_pd_ua=16.553, t_wake_us=0.81558, vout_awake_v=0.49986
powerdown tt_cold: idd_pd_ua=0.00033104, t_wake_us=0.79615, vout_awake_v=0.5001
powerdown tt_hot: idd_pd_ua=2.4401, t_wake_us=0.90808, vout_awake_v=0.5001
powerdown ss_cold_low_rc: idd_pd_ua=9.5133e-05, t_wake_us=0.78102, vout_awake_v=0.4999
powerdown ss_hot_low_rc: idd_pd_ua=0.2282, t_wake_us=0.90198, vout_awake_v=0.49987
powerdown ff_cold_high_rc: idd_pd_ua=0.011333, t_wake_us=0.79945, vout_awake_v=0.50021
powerdown sf_low_cold: idd_pd_ua=9.2224e-05, t_wake_us=0.88408, vout_awake_v=0.50003
powerdown sf_low_hot: idd_pd_ua=0.075117, t_wake_us=1.0138, vout_awake_v=0.49995
powerdown fs_low_cold: idd_pd_ua=0.065309, t_wake_us=0.772, vout_awake_v=0.50018
powerdown fs_low_hot: idd_pd_ua=35.277, t_wake_us=0.83248, vout_awake_v=0.50032
row powerdown_current, missed on the schematic: 35.277 uA (at most 1) at fs_low_hot; 13 values from 9.2224e-05 to 35.277, 3 outside
row wake_time, met on the schematic: 1.01385 us (at most 5) at sf_low_hot; 13 values from 0.75245 to 1.0138
Not a sign-off. Schematic of bias, chain, rangesw; runs in build/crossings/powerdown/spec
exit status 1
```
