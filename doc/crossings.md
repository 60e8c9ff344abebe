# Crossings

Made by `make crossings` on 2026-12-25 21:03 UTC at commit 6f931fd.
Each bench ran once at every corner of `crossings/beadriver.toml`. Below each command is what signoff
printed, unedited, failures included.

## composite

```
$ signoff sim crossings/beadriver.toml composite --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/composite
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
$ signoff sim crossings/beadriver.toml switch --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/switch
switch ss_high_cold: rsw_m4_low_kohm=1.6381, rsw_m4_high_kohm=2.0081, rsw_m1_low_kohm=1.6381, rsw_m1_high_kohm=2.0081, rsw_m16_low_kohm=1.6381, rsw_m16_high_kohm=2.0081, rsw_m4_kohm=2.0081, rsw_m1_kohm=2.0081, rsw_m16_kohm=2.0081, rsw_kohm=2.0081, leak_m4_low_pa=1.7347e-05, leak_m4_high_pa=1.5613e-05, leak_m1_low_pa=8.6736e-06, leak_m1_high_pa=1.0408e-05, leak_m16h_low_pa=1.7347e-05, leak_m16h_high_pa=1.7347e-05, leak_m16l_low_pa=3.1225e-05, leak_m16l_high_pa=3.1225e-05, leak_pa=3.1225e-05
switch ss_high_hot: rsw_m4_low_kohm=2.1097, rsw_m4_high_kohm=2.0137, rsw_m1_low_kohm=2.1097, rsw_m1_high_kohm=2.0137, rsw_m16_low_kohm=2.1097, rsw_m16_high_kohm=2.0137, rsw_m4_kohm=2.1097, rsw_m1_kohm=2.1097, rsw_m16_kohm=2.1097, rsw_kohm=2.1097, leak_m4_low_pa=1.8735, leak_m4_high_pa=1.8735, leak_m1_low_pa=1.8735, leak_m1_high_pa=1.8735, leak_m16h_low_pa=1.8735, leak_m16h_high_pa=1.8735, leak_m16l_low_pa=1.8735, leak_m16l_high_pa=1.8735, leak_pa=1.8735
switch ff_low_cold: rsw_m4_low_kohm=1.8467, rsw_m4_high_kohm=2.1866, rsw_m1_low_kohm=1.8467, rsw_m1_high_kohm=2.1866, rsw_m16_low_kohm=1.8467, rsw_m16_high_kohm=2.1866, rsw_m4_kohm=2.1866, rsw_m1_kohm=2.1866, rsw_m16_kohm=2.1866, rsw_kohm=2.1866, leak_m4_low_pa=1.0408e-05, leak_m4_high_pa=1.0408e-05, leak_m1_low_pa=-0, leak_m1_high_pa=-3.4694e-06, leak_m16h_low_pa=-1.7347e-06, leak_m16h_high_pa=-1.7347e-06, leak_m16l_low_pa=-3.4694e-06, leak_m16l_high_pa=-3.4694e-06, leak_pa=1.0408e-05
switch ff_low_hot: rsw_m4_low_kohm=2.1948, rsw_m4_high_kohm=2.2837, rsw_m1_low_kohm=2.1948, rsw_m1_high_kohm=2.2837, rsw_m16_low_kohm=2.1948, rsw_m16_high_kohm=2.2837, rsw_m4_kohm=2.2837, rsw_m1_kohm=2.2837, rsw_m16_kohm=2.2837, rsw_kohm=2.2837, leak_m4_low_pa=1.8735, leak_m4_high_pa=1.8526, leak_m1_low_pa=1.8735, leak_m1_high_pa=1.8526, leak_m16h_low_pa=1.8735, leak_m16h_high_pa=1.8526, leak_m16l_low_pa=1.8735, leak_m16l_high_pa=1.8526, leak_pa=1.8735
switch tt_cold: rsw_m4_low_kohm=1.7236, rsw_m4_high_kohm=2.0898, rsw_m1_low_kohm=1.7236, rsw_m1_high_kohm=2.0898, rsw_m16_low_kohm=1.7236, rsw_m16_high_kohm=2.0898, rsw_m4_kohm=2.0898, rsw_m1_kohm=2.0898, rsw_m16_kohm=2.0898, rsw_kohm=2.0898, leak_m4_low_pa=-0, leak_m4_high_pa=1.7347e-06, leak_m1_low_pa=5.2042e-06, leak_m1_high_pa=6.9389e-06, leak_m16h_low_pa=5.2042e-06, leak_m16h_high_pa=3.4694e-06, leak_m16l_low_pa=1.3878e-05, leak_m16l_high_pa=-0, leak_pa=1.3878e-05
switch tt_hot: rsw_m4_low_kohm=2.1349, rsw_m4_high_kohm=2.1299, rsw_m1_low_kohm=2.1349, rsw_m1_high_kohm=2.1299, rsw_m16_low_kohm=2.1349, rsw_m16_high_kohm=2.1299, rsw_m4_kohm=2.1349, rsw_m1_kohm=2.1349, rsw_m16_kohm=2.1349, rsw_kohm=2.1349, leak_m4_low_pa=1.8735, leak_m4_high_pa=1.8734, leak_m1_low_pa=1.8735, leak_m1_high_pa=1.8734, leak_m16h_low_pa=1.8735, leak_m16h_high_pa=1.8734, leak_m16l_low_pa=1.8735, leak_m16l_high_pa=1.8734, leak_pa=1.8735
switch ss_cold_low_rc: rsw_m4_low_kohm=2.3756, rsw_m4_high_kohm=4.166, rsw_m1_low_kohm=2.3756, rsw_m1_high_kohm=4.166, rsw_m16_low_kohm=2.3756, rsw_m16_high_kohm=4.166, rsw_m4_kohm=4.166, rsw_m1_kohm=4.166, rsw_m16_kohm=4.166, rsw_kohm=4.166, leak_m4_low_pa=1.0408e-05, leak_m4_high_pa=1.0408e-05, leak_m1_low_pa=-0, leak_m1_high_pa=-0, leak_m16h_low_pa=-1.7347e-06, leak_m16h_high_pa=-1.7347e-06, leak_m16l_low_pa=1.0408e-05, leak_m16l_high_pa=1.0408e-05, leak_pa=1.0408e-05
switch ss_hot_low_rc: rsw_m4_low_kohm=3.2451, rsw_m4_high_kohm=3.2645, rsw_m1_low_kohm=3.2451, rsw_m1_high_kohm=3.2645, rsw_m16_low_kohm=3.2451, rsw_m16_high_kohm=3.2645, rsw_m4_kohm=3.2645, rsw_m1_kohm=3.2645, rsw_m16_kohm=3.2645, rsw_kohm=3.2645, leak_m4_low_pa=1.8735, leak_m4_high_pa=1.8733, leak_m1_low_pa=1.8735, leak_m1_high_pa=1.8733, leak_m16h_low_pa=1.8735, leak_m16h_high_pa=1.8733, leak_m16l_low_pa=1.8735, leak_m16l_high_pa=1.8733, leak_pa=1.8735
switch ff_cold_high_rc: rsw_m4_low_kohm=1.2006, rsw_m4_high_kohm=1.251, rsw_m1_low_kohm=1.2006, rsw_m1_high_kohm=1.251, rsw_m16_low_kohm=1.2006, rsw_m16_high_kohm=1.251, rsw_m4_kohm=1.251, rsw_m1_kohm=1.251, rsw_m16_kohm=1.251, rsw_kohm=1.251, leak_m4_low_pa=1.7347e-05, leak_m4_high_pa=1.5613e-05, leak_m1_low_pa=5.2042e-06, leak_m1_high_pa=1.0408e-05, leak_m16h_low_pa=1.3878e-05, leak_m16h_high_pa=1.3878e-05, leak_m16l_low_pa=1.7347e-05, leak_m16l_high_pa=1.7347e-05, leak_pa=1.7347e-05
switch sf_low_cold: rsw_m4_low_kohm=1.8948, rsw_m4_high_kohm=5.4169, rsw_m1_low_kohm=1.8948, rsw_m1_high_kohm=5.4169, rsw_m16_low_kohm=1.8948, rsw_m16_high_kohm=5.4169, rsw_m4_kohm=5.4169, rsw_m1_kohm=5.4169, rsw_m16_kohm=5.4169, rsw_kohm=5.4169, leak_m4_low_pa=1.0408e-05, leak_m4_high_pa=1.0408e-05, leak_m1_low_pa=-3.4694e-06, leak_m1_high_pa=-3.4694e-06, leak_m16h_low_pa=-5.2042e-06, leak_m16h_high_pa=-3.4694e-06, leak_m16l_low_pa=1.0408e-05, leak_m16l_high_pa=-3.4694e-06, leak_pa=1.0408e-05
switch sf_low_hot: rsw_m4_low_kohm=2.7755, rsw_m4_high_kohm=3.3544, rsw_m1_low_kohm=2.7755, rsw_m1_high_kohm=3.3544, rsw_m16_low_kohm=2.7755, rsw_m16_high_kohm=3.3544, rsw_m4_kohm=3.3544, rsw_m1_kohm=3.3544, rsw_m16_kohm=3.3544, rsw_kohm=3.3544, leak_m4_low_pa=1.8735, leak_m4_high_pa=1.8734, leak_m1_low_pa=1.8735, leak_m1_high_pa=1.8734, leak_m16h_low_pa=1.8735, leak_m16h_high_pa=1.8734, leak_m16l_low_pa=1.8735, leak_m16l_high_pa=1.8734, leak_pa=1.8735
switch fs_low_cold: rsw_m4_low_kohm=2.2229, rsw_m4_high_kohm=2.0466, rsw_m1_low_kohm=2.2229, rsw_m1_high_kohm=2.0466, rsw_m16_low_kohm=2.2229, rsw_m16_high_kohm=2.0466, rsw_m4_kohm=2.2229, rsw_m1_kohm=2.2229, rsw_m16_kohm=2.2229, rsw_kohm=2.2229, leak_m4_low_pa=1.0408e-05, leak_m4_high_pa=1.0408e-05, leak_m1_low_pa=6.9389e-06, leak_m1_high_pa=-3.4694e-06, leak_m16h_low_pa=-5.2042e-06, leak_m16h_high_pa=-3.4694e-06, leak_m16l_low_pa=1.0408e-05, leak_m16l_high_pa=-3.4694e-06, leak_pa=1.0408e-05
switch fs_low_hot: rsw_m4_low_kohm=2.3972, rsw_m4_high_kohm=2.2963, rsw_m1_low_kohm=2.3972, rsw_m1_high_kohm=2.2963, rsw_m16_low_kohm=2.3972, rsw_m16_high_kohm=2.2963, rsw_m4_kohm=2.3972, rsw_m1_kohm=2.3972, rsw_m16_kohm=2.3972, rsw_kohm=2.3972, leak_m4_low_pa=1.8735, leak_m4_high_pa=1.7784, leak_m1_low_pa=1.8735, leak_m1_high_pa=1.7784, leak_m16h_low_pa=1.8735, leak_m16h_high_pa=1.7784, leak_m16l_low_pa=1.8735, leak_m16l_high_pa=1.7784, leak_pa=1.8735
row switch_resistance, met on the schematic: 5.41688 kOhm (at most 20) at sf_low_cold; 13 values from 1.251 to 5.4169
row switch_leakage, met on the schematic: 1.87352 pA (at most 20) at ff_low_hot; 13 values from 1.0408e-05 to 1.8735
Not a sign-off. Schematic of rangesw; runs in build/crossings/switch/spec
exit status 0
```

## dc

```
$ signoff sim crossings/beadriver.toml dc --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/dc
dc ss_high_cold: vos_mv=0.0072896, err_m4_pct=-0.04289, err_m1_pct=-0.017734, err_m16_range_high_pct=-0.0015231, err_m16_range_low_pct=-0.0015231, err_m16_pct=-0.0015231, rin_m1_kohm=42.635, rin_m4_kohm=17.054, rin_m16_kohm=5.0159
dc ss_high_hot: vos_mv=-0.00759, err_m4_pct=-0.026438, err_m1_pct=-0.010505, err_m16_range_high_pct=-0.0040845, err_m16_range_low_pct=-0.0040845, err_m16_pct=-0.0040845, rin_m1_kohm=45.342, rin_m4_kohm=18.137, rin_m16_kohm=5.3346
dc ff_low_cold: vos_mv=0.0022861, err_m4_pct=-0.13927, err_m1_pct=-0.057041, err_m16_range_high_pct=-0.0022861, err_m16_range_low_pct=-0.0022862, err_m16_pct=-0.0022862, rin_m1_kohm=32.077, rin_m4_kohm=12.831, rin_m16_kohm=3.7738
dc ff_low_hot: vos_mv=-0.028317, err_m4_pct=-0.12046, err_m1_pct=-0.049007, err_m16_range_high_pct=-0.017146, err_m16_range_low_pct=-0.017146, err_m16_pct=-0.017146, rin_m1_kohm=34.114, rin_m4_kohm=13.646, rin_m16_kohm=4.014
dc tt_cold: vos_mv=0.0038321, err_m4_pct=-0.083137, err_m1_pct=-0.034311, err_m16_range_high_pct=-0.0018133, err_m16_range_low_pct=-0.0018133, err_m16_pct=-0.0018133, rin_m1_kohm=37.541, rin_m4_kohm=15.016, rin_m16_kohm=4.4166
dc tt_hot: vos_mv=-0.015125, err_m4_pct=-0.064484, err_m1_pct=-0.02508, err_m16_range_high_pct=-0.0065457, err_m16_range_low_pct=-0.0065457, err_m16_pct=-0.0065457, rin_m1_kohm=39.924, rin_m4_kohm=15.97, rin_m16_kohm=4.6972
dc ss_cold_low_rc: vos_mv=0.015483, err_m4_pct=-0.14216, err_m1_pct=-0.056684, err_m16_range_high_pct=-0.0021599, err_m16_range_low_pct=-0.0021599, err_m16_pct=-0.0021599, rin_m1_kohm=31.926, rin_m4_kohm=12.77, rin_m16_kohm=3.7561
dc ss_hot_low_rc: vos_mv=-0.0048653, err_m4_pct=-0.1194, err_m1_pct=-0.048077, err_m16_range_high_pct=-0.004827, err_m16_range_low_pct=-0.004827, err_m16_pct=-0.004827, rin_m1_kohm=33.953, rin_m4_kohm=13.581, rin_m16_kohm=3.9946
dc ff_cold_high_rc: vos_mv=-0.0073452, err_m4_pct=-0.041857, err_m1_pct=-0.017621, err_m16_range_high_pct=-0.0018121, err_m16_range_low_pct=-0.0018121, err_m16_pct=-0.0018121, rin_m1_kohm=42.837, rin_m4_kohm=17.135, rin_m16_kohm=5.0397
dc sf_low_cold: vos_mv=0.020623, err_m4_pct=-0.08435, err_m1_pct=-0.033338, err_m16_range_high_pct=-0.0075915, err_m16_range_low_pct=-0.0075915, err_m16_pct=-0.0075915, rin_m1_kohm=37.541, rin_m4_kohm=15.016, rin_m16_kohm=4.4168
dc sf_low_hot: vos_mv=-0.015786, err_m4_pct=-0.065252, err_m1_pct=-0.026785, err_m16_range_high_pct=-0.0060234, err_m16_range_low_pct=-0.0060234, err_m16_pct=-0.0060234, rin_m1_kohm=39.924, rin_m4_kohm=15.97, rin_m16_kohm=4.6972
dc fs_low_cold: vos_mv=0.011688, err_m4_pct=-0.083097, err_m1_pct=-0.033475, err_m16_range_high_pct=-0.0023292, err_m16_range_low_pct=-0.0023292, err_m16_pct=-0.0023292, rin_m1_kohm=37.541, rin_m4_kohm=15.016, rin_m16_kohm=4.4166
dc fs_low_hot: vos_mv=0.019772, err_m4_pct=-0.073689, err_m1_pct=-0.028574, err_m16_range_high_pct=-0.034642, err_m16_range_low_pct=-0.034642, err_m16_pct=-0.034642, rin_m1_kohm=39.925, rin_m4_kohm=15.971, rin_m16_kohm=4.6985
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/dc/spec
exit status 0
```

## headroom

```
$ signoff sim crossings/beadriver.toml headroom --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/headroom
headroom ss_high_cold: margin_refp_mv=530.57, margin_refn_mv=522.1, iq_out_ua=323.9, headroom_tail_mv=245.43, headroom_bias_mv=411.76, headroom_drain_mv=702.2, out1_level_mv=1.8611, r_chop_in_ohm=331.23, drop_chop_mv=3.4278, rz_max_kohm=0.71083
headroom ss_high_hot: margin_refp_mv=879.19, margin_refn_mv=570.81, iq_out_ua=398.05, headroom_tail_mv=247.74, headroom_bias_mv=215.06, headroom_drain_mv=812.63, out1_level_mv=-1.7826, r_chop_in_ohm=483.03, drop_chop_mv=2.6768, rz_max_kohm=1.1277
headroom ff_low_cold: margin_refp_mv=566.1, margin_refn_mv=236.97, iq_out_ua=333.31, headroom_tail_mv=118.43, headroom_bias_mv=400.92, headroom_drain_mv=657.39, out1_level_mv=0.54418, r_chop_in_ohm=576, drop_chop_mv=3.0107, rz_max_kohm=1.0872
headroom ff_low_hot: margin_refp_mv=898.99, margin_refn_mv=284.66, iq_out_ua=443.15, headroom_tail_mv=123.73, headroom_bias_mv=214.21, headroom_drain_mv=765.87, out1_level_mv=-2.7366, r_chop_in_ohm=680.4, drop_chop_mv=2.3804, rz_max_kohm=1.5274
headroom tt_cold: margin_refp_mv=549.37, margin_refn_mv=380.44, iq_out_ua=326.76, headroom_tail_mv=181.94, headroom_bias_mv=406.27, headroom_drain_mv=680.17, out1_level_mv=0.95275, r_chop_in_ohm=415.52, drop_chop_mv=3.1493, rz_max_kohm=0.83969
headroom tt_hot: margin_refp_mv=891.88, margin_refn_mv=428.66, iq_out_ua=413.62, headroom_tail_mv=185.81, headroom_bias_mv=213.62, headroom_drain_mv=789.23, out1_level_mv=-2.7052, r_chop_in_ohm=558.92, drop_chop_mv=2.492, rz_max_kohm=1.2717
headroom ss_cold_low_rc: margin_refp_mv=176.16, margin_refn_mv=168.94, iq_out_ua=245.59, headroom_tail_mv=66.885, headroom_bias_mv=297.32, headroom_drain_mv=512.5, out1_level_mv=3.4133, r_chop_in_ohm=996.12, drop_chop_mv=16.151, rz_max_kohm=1.5437
headroom ss_hot_low_rc: margin_refp_mv=522.27, margin_refn_mv=217.17, iq_out_ua=330.05, headroom_tail_mv=69.249, headroom_bias_mv=240, headroom_drain_mv=634.8, out1_level_mv=-1.123, r_chop_in_ohm=969.7, drop_chop_mv=4.215, rz_max_kohm=1.9769
headroom ff_cold_high_rc: margin_refp_mv=922.9, margin_refn_mv=591.53, iq_out_ua=413.1, headroom_tail_mv=297.58, headroom_bias_mv=386.35, headroom_drain_mv=834.08, out1_level_mv=-2.0571, r_chop_in_ohm=250.74, drop_chop_mv=1.7645, rz_max_kohm=0.57954
headroom sf_low_cold: margin_refp_mv=91.518, margin_refn_mv=295.59, iq_out_ua=244.84, headroom_tail_mv=122.87, headroom_bias_mv=265.7, headroom_drain_mv=330.21, out1_level_mv=1.2912, r_chop_in_ohm=538.46, drop_chop_mv=96.782, rz_max_kohm=0.99581
headroom sf_low_hot: margin_refp_mv=441.81, margin_refn_mv=347.45, iq_out_ua=331.06, headroom_tail_mv=127.74, headroom_bias_mv=202.59, headroom_drain_mv=530.53, out1_level_mv=-3.5106, r_chop_in_ohm=660.66, drop_chop_mv=4.9008, rz_max_kohm=1.4357
headroom fs_low_cold: margin_refp_mv=656.84, margin_refn_mv=105.99, iq_out_ua=332.11, headroom_tail_mv=62.171, headroom_bias_mv=439.06, headroom_drain_mv=763.38, out1_level_mv=2.9417, r_chop_in_ohm=1127.4, drop_chop_mv=2.6626, rz_max_kohm=1.7958
headroom fs_low_hot: margin_refp_mv=978.34, margin_refn_mv=149.57, iq_out_ua=458.37, headroom_tail_mv=65.293, headroom_bias_mv=253.41, headroom_drain_mv=872.95, out1_level_mv=1.005, r_chop_in_ohm=1023.9, drop_chop_mv=2.282, rz_max_kohm=2.199
row class_ab_margin_p, missed on the schematic: 91.518 mV (at least 100) at sf_low_cold; 13 values from 91.518 to 978.34, 1 outside
row class_ab_margin_n, met on the schematic: 105.989 mV (at least 100) at fs_low_cold; 13 values from 105.99 to 591.53
row output_quiescent, met on the schematic: 244.842 uA (at least 185) at sf_low_cold; 13 values from 244.84 to 458.37
row nulling_resistance, missed on the schematic: 2.19899 kOhm (at most 2) at fs_low_hot; 13 values from 0.57954 to 2.199, 1 outside
row tail_headroom, met on the schematic: 62.1707 mV (at least 50) at fs_low_cold; 13 values from 62.171 to 297.58
row drain_headroom, met on the schematic: 330.214 mV (at least 100) at sf_low_cold; 13 values from 330.21 to 872.95
row bias_headroom, met on the schematic: 202.589 mV (at least 50) at sf_low_hot; 13 values from 202.59 to 439.06
row stage2_input_level, met on the schematic: -3.51057 mV (at least -5, at most 5) at sf_low_hot; 13 values from -3.5106 to 3.4133
row chop_input_switch, met on the schematic: 1127.43 Ohm (at most 1300) at fs_low_cold; 13 values from 250.74 to 1127.4
row chop_drain_drop, missed on the schematic: 96.7823 mV (at most 20) at sf_low_cold; 13 values from 1.7645 to 96.782, 1 outside
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/headroom/spec
exit status 1
```

## openloop

```
$ signoff sim crossings/beadriver.toml openloop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/openloop
openloop ss_high_cold: pm_m1_deg=58.52, gm_m1_db=15.662, ugf_m1_mhz=2.9899, pm_m4_deg=75.402, gm_m4_db=19.277, ugf_m4_mhz=1.3132, pm_m16_deg=101.65, gm_m16_db=22.326, ugf_m16_mhz=0.41751, a0_db=121.15, a1_db=48.414, a2_db=45.195, a3_db=27.473, sum_err_db=0.065961, inner_gm_db=13.098, inner_f180_mhz=25.405, inner_conditional=1, inner_lower_gm_db=13.098, inner_upper_gm_db=42.328
openloop ss_high_hot: pm_m1_deg=61.251, gm_m1_db=15.685, ugf_m1_mhz=2.2212, pm_m4_deg=77.381, gm_m4_db=20.056, ugf_m4_mhz=0.9465, pm_m16_deg=98.543, gm_m16_db=23.648, ugf_m16_mhz=0.2919, a0_db=112.59, a1_db=46.705, a2_db=39.734, a3_db=26.086, sum_err_db=0.061393, inner_gm_db=15.266, inner_f180_mhz=19.559, inner_conditional=1, inner_lower_gm_db=15.266, inner_upper_gm_db=46.229
openloop ff_low_cold: pm_m1_deg=54.743, gm_m1_db=12.635, ugf_m1_mhz=3.6221, pm_m4_deg=75.107, gm_m4_db=18.201, ugf_m4_mhz=1.5627, pm_m16_deg=95.204, gm_m16_db=22.833, ugf_m16_mhz=0.47726, a0_db=117.76, a1_db=48.123, a2_db=43.296, a3_db=26.261, sum_err_db=0.081814, inner_gm_db=14.018, inner_f180_mhz=24.558, inner_conditional=1, inner_lower_gm_db=14.018, inner_upper_gm_db=42.913
openloop ff_low_hot: pm_m1_deg=58.003, gm_m1_db=12.85, ugf_m1_mhz=2.6951, pm_m4_deg=76.885, gm_m4_db=19.043, ugf_m4_mhz=1.1352, pm_m16_deg=93.572, gm_m16_db=24.386, ugf_m16_mhz=0.34267, a0_db=100.27, a1_db=39.593, a2_db=35.677, a3_db=24.924, sum_err_db=0.074149, inner_gm_db=16.695, inner_f180_mhz=20.957, inner_conditional=1, inner_lower_gm_db=16.695, inner_upper_gm_db=55.652
openloop tt_cold: pm_m1_deg=56.769, gm_m1_db=14.306, ugf_m1_mhz=3.2847, pm_m4_deg=75.326, gm_m4_db=18.799, ugf_m4_mhz=1.4309, pm_m16_deg=98.467, gm_m16_db=22.431, ugf_m16_mhz=0.44456, a0_db=119.69, a1_db=48.343, a2_db=44.368, a3_db=26.907, sum_err_db=0.072453, inner_gm_db=13.2, inner_f180_mhz=25.134, inner_conditional=1, inner_lower_gm_db=13.2, inner_upper_gm_db=42.53
openloop tt_hot: pm_m1_deg=59.74, gm_m1_db=14.307, ugf_m1_mhz=2.4462, pm_m4_deg=77.196, gm_m4_db=19.562, ugf_m4_mhz=1.0365, pm_m16_deg=96.106, gm_m16_db=23.8, ugf_m16_mhz=0.31575, a0_db=108.55, a1_db=44.759, a2_db=38.164, a3_db=25.557, sum_err_db=0.066883, inner_gm_db=15.591, inner_f180_mhz=19.511, inner_conditional=1, inner_lower_gm_db=15.591, inner_upper_gm_db=47.682
openloop ss_cold_low_rc: pm_m1_deg=52.67, gm_m1_db=12.235, ugf_m1_mhz=3.6478, pm_m4_deg=73.843, gm_m4_db=17.776, ugf_m4_mhz=1.5913, pm_m16_deg=95.007, gm_m16_db=22.67, ugf_m16_mhz=0.48741, a0_db=118.19, a1_db=46.994, a2_db=44.387, a3_db=26.704, sum_err_db=0.10056, inner_gm_db=12.483, inner_f180_mhz=24.962, inner_conditional=1, inner_lower_gm_db=12.483, inner_upper_gm_db=40.166
openloop ss_hot_low_rc: pm_m1_deg=57.76, gm_m1_db=12.715, ugf_m1_mhz=2.7465, pm_m4_deg=76.735, gm_m4_db=18.83, ugf_m4_mhz=1.158, pm_m16_deg=93.676, gm_m16_db=23.896, ugf_m16_mhz=0.34973, a0_db=111.25, a1_db=46.373, a2_db=39.364, a3_db=25.418, sum_err_db=0.090403, inner_gm_db=15.33, inner_f180_mhz=19.089, inner_conditional=1, inner_lower_gm_db=15.33, inner_upper_gm_db=44.931
openloop ff_cold_high_rc: pm_m1_deg=58.602, gm_m1_db=15.938, ugf_m1_mhz=2.9, pm_m4_deg=75.578, gm_m4_db=19.495, ugf_m4_mhz=1.2716, pm_m16_deg=101.19, gm_m16_db=22.904, ugf_m16_mhz=0.40256, a0_db=119.68, a1_db=48.676, a2_db=43.98, a3_db=26.967, sum_err_db=0.054553, inner_gm_db=14.448, inner_f180_mhz=25.502, inner_conditional=1, inner_lower_gm_db=14.448, inner_upper_gm_db=44.263
openloop sf_low_cold: pm_m1_deg=52.135, gm_m1_db=13.476, ugf_m1_mhz=3.0218, pm_m4_deg=72.994, gm_m4_db=18.217, ugf_m4_mhz=1.3477, pm_m16_deg=96.98, gm_m16_db=23.11, ugf_m16_mhz=0.41874, a0_db=107.26, a1_db=36.234, a2_db=43.917, a3_db=27.026, sum_err_db=0.082436, inner_gm_db=12.927, inner_f180_mhz=24.942, inner_conditional=1, inner_lower_gm_db=12.927, inner_upper_gm_db=52.864
openloop sf_low_hot: pm_m1_deg=60.233, gm_m1_db=14.298, ugf_m1_mhz=2.4028, pm_m4_deg=77.406, gm_m4_db=19.588, ugf_m4_mhz=1.0155, pm_m16_deg=95.972, gm_m16_db=23.667, ugf_m16_mhz=0.30894, a0_db=109.28, a1_db=46.625, a2_db=37.124, a3_db=25.454, sum_err_db=0.072479, inner_gm_db=15.041, inner_f180_mhz=19.104, inner_conditional=1, inner_lower_gm_db=15.041, inner_upper_gm_db=45.636
openloop fs_low_cold: pm_m1_deg=54.615, gm_m1_db=14.217, ugf_m1_mhz=3.2062, pm_m4_deg=74.251, gm_m4_db=18.706, ugf_m4_mhz=1.4096, pm_m16_deg=97.948, gm_m16_db=23.592, ugf_m16_mhz=0.43835, a0_db=117.59, a1_db=48.131, a2_db=43.148, a3_db=26.245, sum_err_db=0.069729, inner_gm_db=18.898, inner_f180_mhz=23.668, inner_conditional=1, inner_lower_gm_db=18.898, inner_upper_gm_db=42.617
openloop fs_low_hot: pm_m1_deg=58.366, gm_m1_db=14.461, ugf_m1_mhz=2.3614, pm_m4_deg=76.551, gm_m4_db=19.754, ugf_m4_mhz=1.0065, pm_m16_deg=95.64, gm_m16_db=25.176, ugf_m16_mhz=0.30665, a0_db=94.119, a1_db=34.211, a2_db=34.793, a3_db=25.052, sum_err_db=0.062439, inner_gm_db=22.793, inner_f180_mhz=20.819, inner_conditional=1, inner_lower_gm_db=22.793
row dc_gain, met on the schematic: 94.1187 dB (at least 85) at fs_low_hot; 13 values from 94.119 to 121.15
row phase_margin_m1, met on the schematic: 52.1354 deg (at least 45) at sf_low_cold; 13 values from 52.135 to 61.251
row phase_margin_m4, met on the schematic: 72.9942 deg (at least 45) at sf_low_cold; 13 values from 72.994 to 77.406
row gain_margin_m1, met on the schematic: 12.2353 dB (at least 10) at ss_cold_low_rc; 13 values from 12.235 to 15.938
row stage2_gain, missed on the schematic: 34.7929 dB (at least 35) at fs_low_hot; 13 values from 34.793 to 45.195, 1 outside
row stage_gain_sum, met on the schematic: 0.100555 dB (at most 0.5) at ss_cold_low_rc; 13 values from 0.054553 to 0.10056
row inner_loop_margin, met on the schematic: 12.4826 dB (at least 10) at ss_cold_low_rc; 13 values from 12.483 to 22.793
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/openloop/spec
exit status 1
```

## settle

```
$ signoff sim crossings/beadriver.toml settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/settle
settle ss_high_cold: t_settle_rise_us=0.65783, t_settle_fall_us=0.67968, t_settle_us=0.67968, ifloat_min_ua=12.056
settle ss_high_hot: t_settle_rise_us=0.9459, t_settle_fall_us=0.96032, t_settle_us=0.96032, ifloat_min_ua=10.649
settle ff_low_cold: t_settle_rise_us=0.56185, t_settle_fall_us=0.57697, t_settle_us=0.57697, ifloat_min_ua=8.8552
settle ff_low_hot: t_settle_rise_us=0.78479, t_settle_fall_us=0.80077, t_settle_us=0.80077, ifloat_min_ua=7.5829
settle tt_cold: t_settle_rise_us=0.60987, t_settle_fall_us=0.62878, t_settle_us=0.62878, ifloat_min_ua=10.524
settle tt_hot: t_settle_rise_us=0.86374, t_settle_fall_us=0.87793, t_settle_us=0.87793, ifloat_min_ua=9.2515
settle ss_cold_low_rc: t_settle_rise_us=0.52538, t_settle_fall_us=0.53375, t_settle_us=0.53375, ifloat_min_ua=11.942
settle ss_hot_low_rc: t_settle_rise_us=0.76904, t_settle_fall_us=0.77508, t_settle_us=0.77508, ifloat_min_ua=10.632
settle ff_cold_high_rc: t_settle_rise_us=0.68744, t_settle_fall_us=0.70991, t_settle_us=0.70991, ifloat_min_ua=8.9192
settle sf_low_cold: t_settle_rise_us=0.63214, t_settle_fall_us=0.83515, t_settle_us=0.83515, ifloat_min_ua=12.022
settle sf_low_hot: t_settle_rise_us=0.8901, t_settle_fall_us=0.89991, t_settle_us=0.89991, ifloat_min_ua=10.998
settle fs_low_cold: t_settle_rise_us=0.5969, t_settle_fall_us=0.60843, t_settle_us=0.60843, ifloat_min_ua=8.2802
settle fs_low_hot: t_settle_rise_us=0.87365, t_settle_fall_us=0.89167, t_settle_us=0.89167, ifloat_min_ua=6.9974
row settling_m4, met on the schematic: 0.533745 us (at least 0, at most 2.5) at ss_cold_low_rc; 13 values from 0.53375 to 0.96032
row floating_current, met on the schematic: 6.99737 uA (at least 1) at fs_low_hot; 13 values from 6.9974 to 12.056
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/settle/spec
exit status 0
```

## thd

```
$ signoff sim crossings/beadriver.toml thd --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/thd
thd ss_high_cold: thd_m1_dbc=-141.48, thd_m4_dbc=-131.89, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-97.827, thd_m4_100k_dbc=-90.454, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ss_high_hot: thd_m1_dbc=-126.33, thd_m4_dbc=-118.27, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-94.499, thd_m4_100k_dbc=-87.059, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd ff_low_cold: thd_m1_dbc=-133.26, thd_m4_dbc=-125.1, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-98.011, thd_m4_100k_dbc=-90.253, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_low_hot: thd_m1_dbc=-113.22, thd_m4_dbc=-105.68, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-98.976, thd_m4_100k_dbc=-90.873, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd tt_cold: thd_m1_dbc=-137.46, thd_m4_dbc=-128.71, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-98.614, thd_m4_100k_dbc=-91.054, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd tt_hot: thd_m1_dbc=-121.8, thd_m4_dbc=-114.04, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.44, thd_m1_100k_dbc=-96.118, thd_m4_100k_dbc=-88.415, thd_floor_m1_100k_dbc=-256.96, thd_floor_m4_100k_dbc=-253.13
thd ss_cold_low_rc: thd_m1_dbc=-139.38, thd_m4_dbc=-130.38, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-95.4, thd_m4_100k_dbc=-87.551, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ss_hot_low_rc: thd_m1_dbc=-125.04, thd_m4_dbc=-117.34, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-91.815, thd_m4_100k_dbc=-84.007, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd ff_cold_high_rc: thd_m1_dbc=-136.23, thd_m4_dbc=-127.43, thd_floor_m1_dbc=-241.53, thd_floor_m4_dbc=-241.56, thd_m1_100k_dbc=-97.049, thd_m4_100k_dbc=-89.686, thd_floor_m1_100k_dbc=-257.01, thd_floor_m4_100k_dbc=-250.88
thd sf_low_cold: thd_m1_dbc=-120.59, thd_m4_dbc=-112.77, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-92.343, thd_m4_100k_dbc=-85.027, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd sf_low_hot: thd_m1_dbc=-121.82, thd_m4_dbc=-114, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-92.737, thd_m4_100k_dbc=-84.953, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_cold: thd_m1_dbc=-134.33, thd_m4_dbc=-125.9, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-92.284, thd_m4_100k_dbc=-84.49, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
thd fs_low_hot: thd_m1_dbc=-108.77, thd_m4_dbc=-101.3, thd_floor_m1_dbc=-241.51, thd_floor_m4_dbc=-241.47, thd_m1_100k_dbc=-98.286, thd_m4_100k_dbc=-90.54, thd_floor_m1_100k_dbc=-256.69, thd_floor_m4_100k_dbc=-257.29
row thd_m1, met on the schematic: -108.766 dBc (at most -70) at fs_low_hot; 13 values from -141.48 to -108.77
row thd_m4, met on the schematic: -101.303 dBc (at most -70) at fs_low_hot; 13 values from -131.89 to -101.3
row thd_m1_100k, met on the schematic: -91.8146 dBc (at most -80) at ss_hot_low_rc; 13 values from -98.976 to -91.815
row thd_m4_100k, met on the schematic: -84.007 dBc (at most -80) at ss_hot_low_rc; 13 values from -91.054 to -84.007
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/thd/spec
exit status 0
```

## psrr

```
$ signoff sim crossings/beadriver.toml psrr --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/psrr
psrr ss_high_cold: psrr_m1_1k_db=71.169, psrr_m1_100k_db=31.584, psrr_m4_1k_db=74.932, psrr_m4_100k_db=35.315
psrr ss_high_hot: psrr_m1_1k_db=68.2, psrr_m1_100k_db=28.441, psrr_m4_1k_db=72.038, psrr_m4_100k_db=32.264
psrr ff_low_cold: psrr_m1_1k_db=71.142, psrr_m1_100k_db=33.131, psrr_m4_1k_db=75.032, psrr_m4_100k_db=36.902
psrr ff_low_hot: psrr_m1_1k_db=66.579, psrr_m1_100k_db=30.044, psrr_m4_1k_db=70.567, psrr_m4_100k_db=33.897
psrr tt_cold: psrr_m1_1k_db=71.562, psrr_m1_100k_db=32.33, psrr_m4_1k_db=75.364, psrr_m4_100k_db=36.076
psrr tt_hot: psrr_m1_1k_db=68.571, psrr_m1_100k_db=29.235, psrr_m4_1k_db=72.442, psrr_m4_100k_db=33.069
psrr ss_cold_low_rc: psrr_m1_1k_db=69.473, psrr_m1_100k_db=33.546, psrr_m4_1k_db=73.435, psrr_m4_100k_db=37.297
psrr ss_hot_low_rc: psrr_m1_1k_db=69.273, psrr_m1_100k_db=30.232, psrr_m4_1k_db=73.175, psrr_m4_100k_db=34.086
psrr ff_cold_high_rc: psrr_m1_1k_db=70.957, psrr_m1_100k_db=31.27, psrr_m4_1k_db=74.715, psrr_m4_100k_db=35.005
psrr sf_low_cold: psrr_m1_1k_db=52.983, psrr_m1_100k_db=33.438, psrr_m4_1k_db=57.075, psrr_m4_100k_db=36.705
psrr sf_low_hot: psrr_m1_1k_db=68.357, psrr_m1_100k_db=29.132, psrr_m4_1k_db=72.235, psrr_m4_100k_db=32.968
psrr fs_low_cold: psrr_m1_1k_db=70.667, psrr_m1_100k_db=32.282, psrr_m4_1k_db=74.529, psrr_m4_100k_db=36.04
psrr fs_low_hot: psrr_m1_1k_db=63.094, psrr_m1_100k_db=29.026, psrr_m4_1k_db=67.127, psrr_m4_100k_db=32.873
row supply_rejection, missed on the schematic: 52.9833 dB (at least 60) at sf_low_cold; 13 values from 52.983 to 71.562, 1 outside
row supply_rejection_m4, missed on the schematic: 57.0751 dB (at least 60) at sf_low_cold; 13 values from 57.075 to 75.364, 1 outside
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/psrr/spec
exit status 1
```

## step

```
$ signoff sim crossings/beadriver.toml step --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/step
step ss_high_cold: t_settle_20p_us=0.24777, overshoot_20p_pct=7.8424, ringing_20p_pct=3.6411e-08, t_settle_100p_us=0.23419, overshoot_100p_pct=6.9065, ringing_100p_pct=5.3301e-08
step ss_high_hot: t_settle_20p_us=0.31227, overshoot_20p_pct=5.6742, ringing_20p_pct=5.4583e-08, t_settle_100p_us=0.29156, overshoot_100p_pct=4.7545, ringing_100p_pct=8.4726e-08
step ff_low_cold: t_settle_20p_us=0.25906, overshoot_20p_pct=11.983, ringing_20p_pct=5.0462e-08, t_settle_100p_us=0.22777, overshoot_100p_pct=17.103, ringing_100p_pct=6.6561e-08
step ff_low_hot: t_settle_20p_us=0.24365, overshoot_20p_pct=8.8312, ringing_20p_pct=4.3466e-08, t_settle_100p_us=0.2097, overshoot_100p_pct=11.943, ringing_100p_pct=4.4339e-08
step tt_cold: t_settle_20p_us=0.21782, overshoot_20p_pct=9.6134, ringing_20p_pct=2.0422e-08, t_settle_100p_us=0.20346, overshoot_100p_pct=8.8552, ringing_100p_pct=2.3866e-08
step tt_hot: t_settle_20p_us=0.27595, overshoot_20p_pct=7.0047, ringing_20p_pct=3.6388e-08, t_settle_100p_us=0.25398, overshoot_100p_pct=6.2959, ringing_100p_pct=6.2122e-08
step ss_cold_low_rc: t_settle_20p_us=0.27097, overshoot_20p_pct=14.037, ringing_20p_pct=4.8959e-08, t_settle_100p_us=0.24189, overshoot_100p_pct=23.209, ringing_100p_pct=6.6613e-08
step ss_hot_low_rc: t_settle_20p_us=0.24013, overshoot_20p_pct=8.9674, ringing_20p_pct=4.3163e-08, t_settle_100p_us=0.18672, overshoot_100p_pct=15, ringing_100p_pct=7.0191e-08
step ff_cold_high_rc: t_settle_20p_us=0.25378, overshoot_20p_pct=7.8836, ringing_20p_pct=6.733e-08, t_settle_100p_us=0.24278, overshoot_100p_pct=7.3787, ringing_100p_pct=8.5573e-08
step sf_low_cold: t_settle_20p_us=0.34132, overshoot_20p_pct=14.803, ringing_20p_pct=5.9954e-08, t_settle_100p_us=0.31595, overshoot_100p_pct=15.612, ringing_100p_pct=5.8516e-08
step sf_low_hot: t_settle_20p_us=0.27959, overshoot_20p_pct=6.5137, ringing_20p_pct=6.7298e-08, t_settle_100p_us=0.2584, overshoot_100p_pct=5.8053, ringing_100p_pct=6.9848e-08
step fs_low_cold: t_settle_20p_us=0.30459, overshoot_20p_pct=11.897, ringing_20p_pct=5.4288e-08, t_settle_100p_us=0.27438, overshoot_100p_pct=13.039, ringing_100p_pct=5.6821e-08
step fs_low_hot: t_settle_20p_us=0.28727, overshoot_20p_pct=8.5242, ringing_20p_pct=8.7774e-08, t_settle_100p_us=0.26188, overshoot_100p_pct=9.2565, ringing_100p_pct=7.4865e-08
row step_settling_100p, met on the schematic: 0.315954 us (at most 0.5) at sf_low_cold; 13 values from 0.18672 to 0.31595
row step_overshoot_100p, missed on the schematic: 23.2095 % (at most 10) at ss_cold_low_rc; 13 values from 4.7545 to 23.209, 6 outside
row step_ringing_20p, met on the schematic: 8.77742e-08 % (at most 1) at fs_low_hot; 13 values from 2.0422e-08 to 8.7774e-08
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/step/spec
exit status 1
```

## iq

```
$ signoff sim crossings/beadriver.toml iq --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/iq
iq ss_high_cold: iq_162_ua=245.59, iq_180_ua=287, iq_198_ua=323.9, iq_spread_pct=14.428
iq ss_high_hot: iq_162_ua=330.05, iq_180_ua=365.06, iq_198_ua=398.05, iq_spread_pct=9.5892
iq ff_low_cold: iq_162_ua=333.31, iq_180_ua=373.91, iq_198_ua=413.1, iq_spread_pct=10.858
iq ff_low_hot: iq_162_ua=443.15, iq_180_ua=482.42, iq_198_ua=520.67, iq_spread_pct=8.1406
iq tt_cold: iq_162_ua=286.88, iq_180_ua=326.76, iq_198_ua=364.27, iq_spread_pct=12.205
iq tt_hot: iq_162_ua=377.28, iq_180_ua=413.62, iq_198_ua=448.56, iq_spread_pct=8.7857
iq ss_cold_low_rc: iq_162_ua=245.59, iq_180_ua=287, iq_198_ua=323.9, iq_spread_pct=14.428
iq ss_hot_low_rc: iq_162_ua=330.05, iq_180_ua=365.06, iq_198_ua=398.05, iq_spread_pct=9.5892
iq ff_cold_high_rc: iq_162_ua=333.31, iq_180_ua=373.91, iq_198_ua=413.1, iq_spread_pct=10.858
iq sf_low_cold: iq_162_ua=244.84, iq_180_ua=286.92, iq_198_ua=324.3, iq_spread_pct=14.666
iq sf_low_hot: iq_162_ua=331.06, iq_180_ua=365.55, iq_198_ua=398.94, iq_spread_pct=9.4356
iq fs_low_cold: iq_162_ua=332.11, iq_180_ua=375.85, iq_198_ua=415.2, iq_spread_pct=11.637
iq fs_low_hot: iq_162_ua=458.37, iq_180_ua=499.68, iq_198_ua=538.4, iq_spread_pct=8.2677
row output_quiescent_spread, met on the schematic: 14.6663 % (at most 25) at sf_low_cold; 13 values from 8.1406 to 14.666
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/iq/spec
exit status 0
```

## powerdown

```
$ signoff sim crossings/beadriver.toml powerdown --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/powerdown
powerdown ss_high_cold: idd_pd_ua=0.12199, t_wake_us=0.88304, vout_awake_v=0.49982
powerdown ss_high_hot: idd_pd_ua=0.43041, t_wake_us=1.0585, vout_awake_v=0.49983
powerdown ff_low_cold: idd_pd_ua=0.1124, t_wake_us=0.74263, vout_awake_v=0.49931
powerdown ff_low_hot: idd_pd_ua=18.289, t_wake_us=0.80564, vout_awake_v=0.49925
powerdown tt_cold: idd_pd_ua=0.11173, t_wake_us=0.81378, vout_awake_v=0.4996
powerdown tt_hot: idd_pd_ua=2.8358, t_wake_us=0.94402, vout_awake_v=0.4996
powerdown ss_cold_low_rc: idd_pd_ua=0.10048, t_wake_us=0.74363, vout_awake_v=0.49937
powerdown ss_hot_low_rc: idd_pd_ua=0.36242, t_wake_us=0.90076, vout_awake_v=0.49938
powerdown ff_cold_high_rc: idd_pd_ua=0.15131, t_wake_us=0.84767, vout_awake_v=0.49975
powerdown sf_low_cold: idd_pd_ua=0.10197, t_wake_us=0.85287, vout_awake_v=0.49968
powerdown sf_low_hot: idd_pd_ua=0.21047, t_wake_us=1.025, vout_awake_v=0.4996
powerdown fs_low_cold: idd_pd_ua=0.17502, t_wake_us=0.75824, vout_awake_v=0.49964
powerdown fs_low_hot: idd_pd_ua=37.938, t_wake_us=0.78759, vout_awake_v=0.49972
row powerdown_current, missed on the schematic: 37.9381 uA (at most 1) at fs_low_hot; 13 values from 0.10048 to 37.938, 3 outside
row wake_time, met on the schematic: 1.05854 us (at most 5) at ss_high_hot; 13 values from 0.74263 to 1.0585
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/powerdown/spec
exit status 1
```

## chop

```
$ signoff sim crossings/beadriver.toml chop --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/chop
chop ss_high_cold: vos_low_mv=0.0072607, vos_high_mv=0.0072607, vos_chop_uv=7.2607, vos_state_mv=0.0072607, t_chop_rise_us=2.2451, t_chop_fall_us=2.3079, step_chop_mv=4.0678e-05, t_chop_us=2.3079
chop ss_high_hot: vos_low_mv=-0.0074322, vos_high_mv=-0.0074322, vos_chop_uv=-7.4322, vos_state_mv=-0.0074322, t_chop_rise_us=2.977, t_chop_fall_us=3.0977, step_chop_mv=0.00089703, t_chop_us=3.0977
chop ff_low_cold: vos_low_mv=0.0022833, vos_high_mv=0.0022833, vos_chop_uv=2.2833, vos_state_mv=0.0022833, t_chop_rise_us=1.8194, t_chop_fall_us=1.8546, step_chop_mv=2.0562e-06, t_chop_us=1.8546
chop ff_low_hot: vos_low_mv=-0.027945, vos_high_mv=-0.027945, vos_chop_uv=-27.945, vos_state_mv=-0.027945, t_chop_rise_us=2.3901, t_chop_fall_us=2.4439, step_chop_mv=0.000369, t_chop_us=2.4439
chop tt_cold: vos_low_mv=0.0038237, vos_high_mv=0.0038237, vos_chop_uv=3.8237, vos_state_mv=0.0038237, t_chop_rise_us=2.035, t_chop_fall_us=2.0782, step_chop_mv=6.0612e-06, t_chop_us=2.0782
chop tt_hot: vos_low_mv=-0.014902, vos_high_mv=-0.014902, vos_chop_uv=-14.902, vos_state_mv=-0.014902, t_chop_rise_us=2.6799, t_chop_fall_us=2.7549, step_chop_mv=0.0013426, t_chop_us=2.7549
chop ss_cold_low_rc: vos_low_mv=0.015331, vos_high_mv=0.015331, vos_chop_uv=15.331, vos_state_mv=0.015331, t_chop_rise_us=1.7224, t_chop_fall_us=1.7474, step_chop_mv=0.00069897, t_chop_us=1.7474
chop ss_hot_low_rc: vos_low_mv=-0.0047489, vos_high_mv=-0.0047489, vos_chop_uv=-4.7489, vos_state_mv=-0.0047489, t_chop_rise_us=2.3261, t_chop_fall_us=2.4003, step_chop_mv=4.1442e-05, t_chop_us=2.4003
chop ff_cold_high_rc: vos_low_mv=-0.0072422, vos_high_mv=-0.0072422, vos_chop_uv=-7.2421, vos_state_mv=-0.0072422, t_chop_rise_us=2.3327, t_chop_fall_us=2.3485, step_chop_mv=5.3095e-05, t_chop_us=2.3485
chop sf_low_cold: vos_low_mv=0.020445, vos_high_mv=0.020445, vos_chop_uv=20.445, vos_state_mv=0.020445, t_chop_rise_us=1.9498, t_chop_fall_us=2.0077, step_chop_mv=0.00020866, t_chop_us=2.0077
chop sf_low_hot: vos_low_mv=-0.015561, vos_high_mv=-0.015561, vos_chop_uv=-15.561, vos_state_mv=-0.015561, t_chop_rise_us=2.5945, t_chop_fall_us=2.6822, step_chop_mv=0.00021861, t_chop_us=2.6822
chop fs_low_cold: vos_low_mv=0.011599, vos_high_mv=0.011599, vos_chop_uv=11.599, vos_state_mv=0.011599, t_chop_rise_us=2.1154, t_chop_fall_us=2.1527, step_chop_mv=0.00074569, t_chop_us=2.1527
chop fs_low_hot: vos_low_mv=0.019658, vos_high_mv=0.019658, vos_chop_uv=19.658, vos_state_mv=0.019658, t_chop_rise_us=2.7813, t_chop_fall_us=2.8523, step_chop_mv=0.0013383, t_chop_us=2.8523
row chop_residual, met on the schematic: -27.9452 uV (at least -40, at most 40) at ff_low_hot; 13 values from -27.945 to 20.445
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/chop/spec
exit status 0
```

## chopdrv

```
$ signoff sim crossings/beadriver.toml chopdrv --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/chopdrv
chopdrv ss_high_cold: t_rise_open_ns=1.58, t_rise_make_ns=4.8, t_rise_break_ns=8.98, t_rise_close_ns=12.08, t_fall_open_ns=0.82, t_fall_make_ns=6.1, t_fall_break_ns=11.64, t_fall_close_ns=16.48, order_errors=0, order_gap_ns=3.1
chopdrv ss_high_hot: t_rise_open_ns=1.94, t_rise_make_ns=6.66, t_rise_break_ns=12.52, t_rise_close_ns=17.22, t_fall_open_ns=0.96, t_fall_make_ns=6.7, t_fall_break_ns=12.64, t_fall_close_ns=17.86, order_errors=0, order_gap_ns=4.7
chopdrv ff_low_cold: t_rise_open_ns=1.38, t_rise_make_ns=4, t_rise_break_ns=7.42, t_rise_close_ns=9.78, t_fall_open_ns=0.78, t_fall_make_ns=8.32, t_fall_break_ns=16.12, t_fall_close_ns=23.2, order_errors=0, order_gap_ns=2.36
chopdrv ff_low_hot: t_rise_open_ns=1.6, t_rise_make_ns=5.06, t_rise_break_ns=9.42, t_rise_close_ns=12.6, t_fall_open_ns=0.86, t_fall_make_ns=7.44, t_fall_break_ns=14.34, t_fall_close_ns=20.46, order_errors=0, order_gap_ns=3.18
chopdrv tt_cold: t_rise_open_ns=1.46, t_rise_make_ns=4.28, t_rise_break_ns=8, t_rise_close_ns=10.64, t_fall_open_ns=0.78, t_fall_make_ns=6.8, t_fall_break_ns=13.04, t_fall_close_ns=18.58, order_errors=0, order_gap_ns=2.64
chopdrv tt_hot: t_rise_open_ns=1.72, t_rise_make_ns=5.68, t_rise_break_ns=10.64, t_rise_close_ns=14.44, t_fall_open_ns=0.92, t_fall_make_ns=6.88, t_fall_break_ns=13.06, t_fall_close_ns=18.5, order_errors=0, order_gap_ns=3.8
chopdrv ss_cold_low_rc: t_rise_open_ns=2.04, t_rise_make_ns=5.96, t_rise_break_ns=11.04, t_rise_close_ns=14.86, t_fall_open_ns=1.08, t_fall_make_ns=10.96, t_fall_break_ns=21.14, t_fall_close_ns=30.3, order_errors=0, order_gap_ns=3.82
chopdrv ss_hot_low_rc: t_rise_open_ns=2.42, t_rise_make_ns=7.44, t_rise_break_ns=13.9, t_rise_close_ns=18.8, t_fall_open_ns=1.24, t_fall_make_ns=9.34, t_fall_break_ns=17.74, t_fall_close_ns=25.24, order_errors=0, order_gap_ns=4.9
chopdrv ff_cold_high_rc: t_rise_open_ns=1.14, t_rise_make_ns=3.38, t_rise_break_ns=6.3, t_rise_close_ns=8.42, t_fall_open_ns=0.62, t_fall_make_ns=4.96, t_fall_break_ns=9.5, t_fall_close_ns=13.52, order_errors=0, order_gap_ns=2.12
chopdrv sf_low_cold: t_rise_open_ns=1.52, t_rise_make_ns=5.32, t_rise_break_ns=10.02, t_rise_close_ns=13.5, t_fall_open_ns=0.9, t_fall_make_ns=11.06, t_fall_break_ns=21.46, t_fall_close_ns=30.86, order_errors=0, order_gap_ns=3.48
chopdrv sf_low_hot: t_rise_open_ns=1.72, t_rise_make_ns=6.52, t_rise_break_ns=12.48, t_rise_close_ns=17.12, t_fall_open_ns=0.98, t_fall_make_ns=9.12, t_fall_break_ns=17.64, t_fall_close_ns=25.32, order_errors=0, order_gap_ns=4.64
chopdrv fs_low_cold: t_rise_open_ns=1.86, t_rise_make_ns=5.36, t_rise_break_ns=9.9, t_rise_close_ns=13.16, t_fall_open_ns=0.98, t_fall_make_ns=10.22, t_fall_break_ns=19.72, t_fall_close_ns=28.34, order_errors=0, order_gap_ns=3.26
chopdrv fs_low_hot: t_rise_open_ns=2.24, t_rise_make_ns=6.68, t_rise_break_ns=12.34, t_rise_close_ns=16.5, t_fall_open_ns=1.12, t_fall_make_ns=9.22, t_fall_break_ns=17.54, t_fall_close_ns=25.02, order_errors=0, order_gap_ns=4.16
row chopdrv_order, met on the schematic: 0 count (at least 0, at most 0) at ss_high_cold; 13 values from 0 to 0
Not a sign-off. Schematic of bias, chain, chain16, rangesw, control and 1 more; runs in build/crossings/chopdrv/spec
exit status 0
```

## control

```
$ signoff sim crossings/beadriver.toml control --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,tt_cold,tt_hot,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot --samples 0 -j 2 --out build/crossings/control
control ss_high_cold: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0508e-08, t_taken=8.8357e-08, t_first=8.0881e-06, t_taken_copy=8.8357e-08, t_first_copy=8.0881e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5312, copy_skew_ns=0
control ss_high_hot: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0509e-08, t_taken=8.8364e-08, t_first=8.0881e-06, t_taken_copy=8.8364e-08, t_first_copy=8.0881e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5314, copy_skew_ns=0
control ff_low_cold: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0508e-08, t_taken=8.8425e-08, t_first=8.0882e-06, t_taken_copy=8.8425e-08, t_first_copy=8.0882e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5334, copy_skew_ns=0
control ff_low_hot: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0509e-08, t_taken=8.8353e-08, t_first=8.0881e-06, t_taken_copy=8.8353e-08, t_first_copy=8.0881e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.531, copy_skew_ns=0
control tt_cold: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0508e-08, t_taken=8.8387e-08, t_first=8.0881e-06, t_taken_copy=8.8387e-08, t_first_copy=8.0881e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5321, copy_skew_ns=0
control tt_hot: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0509e-08, t_taken=8.8306e-08, t_first=8.0881e-06, t_taken_copy=8.8306e-08, t_first_copy=8.0881e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5295, copy_skew_ns=0
control ss_cold_low_rc: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0505e-08, t_taken=8.9033e-08, t_first=8.0886e-06, t_taken_copy=8.9033e-08, t_first_copy=8.0886e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5529, copy_skew_ns=0
control ss_hot_low_rc: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0507e-08, t_taken=8.885e-08, t_first=8.0885e-06, t_taken_copy=8.885e-08, t_first_copy=8.0885e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.547, copy_skew_ns=0
control ff_cold_high_rc: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0509e-08, t_taken=8.805e-08, t_first=8.0879e-06, t_taken_copy=8.805e-08, t_first_copy=8.0879e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5213, copy_skew_ns=0
control sf_low_cold: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0507e-08, t_taken=8.88e-08, t_first=8.0884e-06, t_taken_copy=8.88e-08, t_first_copy=8.0884e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5454, copy_skew_ns=0
control sf_low_hot: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0508e-08, t_taken=8.8525e-08, t_first=8.0882e-06, t_taken_copy=8.8525e-08, t_first_copy=8.0882e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5365, copy_skew_ns=0
control fs_low_cold: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0506e-08, t_taken=8.8669e-08, t_first=8.0884e-06, t_taken_copy=8.8669e-08, t_first_copy=8.0884e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5412, copy_skew_ns=0
control fs_low_hot: static_follow_errors=0, tclk_s=3.125e-08, t_enable=4.0508e-08, t_taken=8.8579e-08, t_first=8.0883e-06, t_taken_copy=8.8579e-08, t_first_copy=8.0883e-06, auto_period_cycles=255.99, taken_after_en_cycles=1.5383, copy_skew_ns=0
row logic_static_follow, met on the schematic: 0 count (at least 0, at most 0) at ss_high_cold; 13 values from 0 to 0
row logic_auto_period, met on the schematic: 255.986 cycles (at least 255.9, at most 256.1) at ss_cold_low_rc; 13 values from 255.99 to 255.99
Not a sign-off. Schematic of control; runs in build/crossings/control/spec
exit status 0
```
