# line_codes.md written by scripts/record_run.sh on 2026-12-25
# commit: a645686
# host: 8 cores
$ signoff sim -j 6 signoff/zebret.toml line --at trim_sl=0,15 --at trim_vm=0,15
line tt temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79488, bias_min=0.79388, bias_start=0.79388, bias_settling=0.7939, vm_error_max=0.0030112, vsl_error_max=0.0022508, vm_error_uv=3011.2, vsl_error_uv=2250.8, bias_delta_mv=1.0014, bias_delta_uv=1001.4, bias_mean_mv=794.38, settling_uv=16.4, unresolved_cells=0
line tt temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86964, bias_min=0.86854, bias_start=0.86854, bias_settling=0.86856, vm_error_max=0.0032182, vsl_error_max=0.0023055, vm_error_uv=3218.2, vsl_error_uv=2305.5, bias_delta_mv=1.1016, bias_delta_uv=1101.6, bias_mean_mv=869.09, settling_uv=16.5, unresolved_cells=0
line tt temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.72012, bias_min=0.71914, bias_start=0.71914, bias_settling=0.71914, vm_error_max=0.0029568, vsl_error_max=0.0021206, vm_error_uv=2956.8, vsl_error_uv=2120.6, bias_delta_mv=0.9769, bias_delta_uv=976.9, bias_mean_mv=719.63, settling_uv=0.9, unresolved_cells=0
line tt temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79487, bias_min=0.7938, bias_start=0.7938, bias_settling=0.7938, vm_error_max=0.0031627, vsl_error_max=0.0021788, vm_error_uv=3162.7, vsl_error_uv=2178.8, bias_delta_mv=1.0715, bias_delta_uv=1071.5, bias_mean_mv=794.34, settling_uv=2.2, unresolved_cells=0
line tt temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79603, bias_min=0.79519, bias_start=0.79519, bias_settling=0.79519, vm_error_max=0.0023214, vsl_error_max=0.0016641, vm_error_uv=2321.4, vsl_error_uv=1664.1, bias_delta_mv=0.84, bias_delta_uv=840, bias_mean_mv=795.61, settling_uv=5.7, unresolved_cells=0
line tt temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87078, bias_min=0.86991, bias_start=0.86991, bias_settling=0.86991, vm_error_max=0.0024585, vsl_error_max=0.0017316, vm_error_uv=2458.5, vsl_error_uv=1731.6, bias_delta_mv=0.8788, bias_delta_uv=878.8, bias_mean_mv=870.34, settling_uv=6.3, unresolved_cells=0
line tt temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72131, bias_min=0.7205, bias_start=0.7205, bias_settling=0.72049, vm_error_max=0.002261, vsl_error_max=0.0014882, vm_error_uv=2261.1, vsl_error_uv=1488.2, bias_delta_mv=0.812, bias_delta_uv=812, bias_mean_mv=720.9, settling_uv=9.2, unresolved_cells=0
line tt temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79606, bias_min=0.79521, bias_start=0.79521, bias_settling=0.7952, vm_error_max=0.0024006, vsl_error_max=0.0015626, vm_error_uv=2400.6, vsl_error_uv=1562.6, bias_delta_mv=0.8479, bias_delta_uv=847.9, bias_mean_mv=795.63, settling_uv=7.3, unresolved_cells=0
line tt temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79761, bias_min=0.7969, bias_start=0.7969, bias_settling=0.7969, vm_error_max=0.0017824, vsl_error_max=0.00055124, vm_error_uv=1782.4, vsl_error_uv=551.24, bias_delta_mv=0.7105, bias_delta_uv=710.5, bias_mean_mv=797.25, settling_uv=3.2, unresolved_cells=0
line tt temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87235, bias_min=0.87163, bias_start=0.87163, bias_settling=0.87163, vm_error_max=0.0018858, vsl_error_max=0.0006424, vm_error_uv=1885.8, vsl_error_uv=642.4, bias_delta_mv=0.7203, bias_delta_uv=720.3, bias_mean_mv=871.99, settling_uv=4.4, unresolved_cells=0
line tt temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72295, bias_min=0.72227, bias_start=0.72227, bias_settling=0.72225, vm_error_max=0.0017166, vsl_error_max=0.00033613, vm_error_uv=1716.6, vsl_error_uv=336.13, bias_delta_mv=0.6815, bias_delta_uv=681.5, bias_mean_mv=722.61, settling_uv=16.7, unresolved_cells=0
line tt temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79767, bias_min=0.79698, bias_start=0.79698, bias_settling=0.79697, vm_error_max=0.0018238, vsl_error_max=0.00043573, vm_error_uv=1823.8, vsl_error_uv=435.73, bias_delta_mv=0.6884, bias_delta_uv=688.4, bias_mean_mv=797.33, settling_uv=13.8, unresolved_cells=0
line ss temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79534, bias_min=0.79426, bias_start=0.79426, bias_settling=0.7943, vm_error_max=0.002577, vsl_error_max=0.0023796, vm_error_uv=2577, vsl_error_uv=2379.6, bias_delta_mv=1.0796, bias_delta_uv=1079.6, bias_mean_mv=794.8, settling_uv=41.6, unresolved_cells=0
line ss temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.87009, bias_min=0.86893, bias_start=0.86893, bias_settling=0.86897, vm_error_max=0.0027877, vsl_error_max=0.0024344, vm_error_uv=2787.7, vsl_error_uv=2434.4, bias_delta_mv=1.162, bias_delta_uv=1162, bias_mean_mv=869.51, settling_uv=41.1, unresolved_cells=0
line ss temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.72055, bias_min=0.71949, bias_start=0.71949, bias_settling=0.71949, vm_error_max=0.0025213, vsl_error_max=0.0022798, vm_error_uv=2521.3, vsl_error_uv=2279.8, bias_delta_mv=1.0623, bias_delta_uv=1062.3, bias_mean_mv=720.02, settling_uv=8.8, unresolved_cells=0
line ss temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79529, bias_min=0.79415, bias_start=0.79415, bias_settling=0.79416, vm_error_max=0.0027301, vsl_error_max=0.0023358, vm_error_uv=2730.1, vsl_error_uv=2335.8, bias_delta_mv=1.1378, bias_delta_uv=1137.8, bias_mean_mv=794.72, settling_uv=10.8, unresolved_cells=0
line ss temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79645, bias_min=0.79555, bias_start=0.79555, bias_settling=0.79556, vm_error_max=0.0018923, vsl_error_max=0.001808, vm_error_uv=1892.3, vsl_error_uv=1808, bias_delta_mv=0.9009, bias_delta_uv=900.9, bias_mean_mv=796, settling_uv=13.8, unresolved_cells=0
line ss temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87121, bias_min=0.87028, bias_start=0.87028, bias_settling=0.8703, vm_error_max=0.0020255, vsl_error_max=0.0018728, vm_error_uv=2025.5, vsl_error_uv=1872.8, bias_delta_mv=0.93, bias_delta_uv=930, bias_mean_mv=870.75, settling_uv=14.8, unresolved_cells=0
line ss temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72169, bias_min=0.72081, bias_start=0.72081, bias_settling=0.7208, vm_error_max=0.0018311, vsl_error_max=0.0016701, vm_error_uv=1831.1, vsl_error_uv=1670.2, bias_delta_mv=0.8801, bias_delta_uv=880.1, bias_mean_mv=721.25, settling_uv=13.3, unresolved_cells=0
line ss temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79645, bias_min=0.79554, bias_start=0.79554, bias_settling=0.79553, vm_error_max=0.0019664, vsl_error_max=0.0017419, vm_error_uv=1966.4, vsl_error_uv=1741.9, bias_delta_mv=0.9058, bias_delta_uv=905.8, bias_mean_mv=795.99, settling_uv=9.9, unresolved_cells=0
line ss temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79815, bias_min=0.79738, bias_start=0.79738, bias_settling=0.79738, vm_error_max=0.0011998, vsl_error_max=0.00072971, vm_error_uv=1199.8, vsl_error_uv=729.71, bias_delta_mv=0.7678, bias_delta_uv=767.8, bias_mean_mv=797.76, settling_uv=5.7, unresolved_cells=0
line ss temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87289, bias_min=0.87213, bias_start=0.87213, bias_settling=0.87213, vm_error_max=0.0012974, vsl_error_max=0.00081494, vm_error_uv=1297.4, vsl_error_uv=814.94, bias_delta_mv=0.7682, bias_delta_uv=768.2, bias_mean_mv=872.51, settling_uv=7.7, unresolved_cells=0
line ss temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72344, bias_min=0.72269, bias_start=0.72269, bias_settling=0.72266, vm_error_max=0.0011347, vsl_error_max=0.00055391, vm_error_uv=1134.7, vsl_error_uv=553.91, bias_delta_mv=0.7481, bias_delta_uv=748.1, bias_mean_mv=723.06, settling_uv=29.8, unresolved_cells=0
line ss temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79817, bias_min=0.79742, bias_start=0.79742, bias_settling=0.7974, vm_error_max=0.0012359, vsl_error_max=0.00064809, vm_error_uv=1235.9, vsl_error_uv=648.09, bias_delta_mv=0.7456, bias_delta_uv=745.6, bias_mean_mv=797.8, settling_uv=24.6, unresolved_cells=0
line ff temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79457, bias_min=0.79363, bias_start=0.79363, bias_settling=0.79363, vm_error_max=0.0034113, vsl_error_max=0.0019935, vm_error_uv=3411.3, vsl_error_uv=1993.5, bias_delta_mv=0.9381, bias_delta_uv=938.1, bias_mean_mv=794.1, settling_uv=5.2, unresolved_cells=0
line ff temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86932, bias_min=0.86828, bias_start=0.86828, bias_settling=0.86829, vm_error_max=0.0036144, vsl_error_max=0.0020496, vm_error_uv=3614.4, vsl_error_uv=2049.6, bias_delta_mv=1.0382, bias_delta_uv=1038.2, bias_mean_mv=868.8, settling_uv=5.3, unresolved_cells=0
line ff temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.71985, bias_min=0.71894, bias_start=0.71894, bias_settling=0.71894, vm_error_max=0.003358, vsl_error_max=0.0018207, vm_error_uv=3358, vsl_error_uv=1820.7, bias_delta_mv=0.9084, bias_delta_uv=908.4, bias_mean_mv=719.39, settling_uv=1, unresolved_cells=0
line ff temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79459, bias_min=0.79359, bias_start=0.79359, bias_settling=0.79359, vm_error_max=0.0035609, vsl_error_max=0.0018822, vm_error_uv=3560.9, vsl_error_uv=1882.2, bias_delta_mv=1.0039, bias_delta_uv=1003.9, bias_mean_mv=794.09, settling_uv=0.4, unresolved_cells=0
line ff temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79569, bias_min=0.7949, bias_start=0.7949, bias_settling=0.79491, vm_error_max=0.00273, vsl_error_max=0.0014266, vm_error_uv=2730, vsl_error_uv=1426.6, bias_delta_mv=0.7827, bias_delta_uv=782.7, bias_mean_mv=795.3, settling_uv=1.1, unresolved_cells=0
line ff temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87043, bias_min=0.86961, bias_start=0.86961, bias_settling=0.86961, vm_error_max=0.0028696, vsl_error_max=0.0014982, vm_error_uv=2869.6, vsl_error_uv=1498.2, bias_delta_mv=0.8266, bias_delta_uv=826.6, bias_mean_mv=870.02, settling_uv=1.4, unresolved_cells=0
line ff temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72103, bias_min=0.72028, bias_start=0.72028, bias_settling=0.72028, vm_error_max=0.0026705, vsl_error_max=0.0011922, vm_error_uv=2670.5, vsl_error_uv=1192.2, bias_delta_mv=0.747, bias_delta_uv=747, bias_mean_mv=720.66, settling_uv=5.5, unresolved_cells=0
line ff temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79577, bias_min=0.79498, bias_start=0.79498, bias_settling=0.79497, vm_error_max=0.0028127, vsl_error_max=0.0012704, vm_error_uv=2812.7, vsl_error_uv=1270.4, bias_delta_mv=0.7881, bias_delta_uv=788.1, bias_mean_mv=795.37, settling_uv=4.7, unresolved_cells=0
line ff temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79682, bias_min=0.79615, bias_start=0.79615, bias_settling=0.79615, vm_error_max=0.0026706, vsl_error_max=0.00031254, vm_error_uv=2670.6, vsl_error_uv=312.54, bias_delta_mv=0.6718, bias_delta_uv=671.8, bias_mean_mv=796.48, settling_uv=1.6, unresolved_cells=0
line ff temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87154, bias_min=0.87085, bias_start=0.87085, bias_settling=0.87085, vm_error_max=0.0027772, vsl_error_max=0.00040905, vm_error_uv=2777.2, vsl_error_uv=409.05, bias_delta_mv=0.6899, bias_delta_uv=689.9, bias_mean_mv=871.2, settling_uv=2.1, unresolved_cells=0
line ff temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72224, bias_min=0.7216, bias_start=0.7216, bias_settling=0.72159, vm_error_max=0.0026025, vsl_error_max=0.00014884, vm_error_uv=2602.5, vsl_error_uv=148.84, bias_delta_mv=0.6347, bias_delta_uv=634.7, bias_mean_mv=721.92, settling_uv=7.9, unresolved_cells=0
line ff temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79695, bias_min=0.7963, bias_start=0.7963, bias_settling=0.79629, vm_error_max=0.0027133, vsl_error_max=0.00013742, vm_error_uv=2713.3, vsl_error_uv=137.42, bias_delta_mv=0.6491, bias_delta_uv=649.1, bias_mean_mv=796.62, settling_uv=6.5, unresolved_cells=0
line sf temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79566, bias_min=0.79459, bias_start=0.79459, bias_settling=0.7946, vm_error_max=0.0026028, vsl_error_max=0.0019418, vm_error_uv=2602.8, vsl_error_uv=1941.8, bias_delta_mv=1.0734, bias_delta_uv=1073.4, bias_mean_mv=795.13, settling_uv=10.8, unresolved_cells=0
line sf temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.87043, bias_min=0.86902, bias_start=0.86902, bias_settling=0.86903, vm_error_max=0.0030465, vsl_error_max=0.0019939, vm_error_uv=3046.5, vsl_error_uv=1993.9, bias_delta_mv=1.4125, bias_delta_uv=1412.5, bias_mean_mv=869.73, settling_uv=9.1, unresolved_cells=0
line sf temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.7209, bias_min=0.71986, bias_start=0.71986, bias_settling=0.71986, vm_error_max=0.0025372, vsl_error_max=0.0018192, vm_error_uv=2537.2, vsl_error_uv=1819.2, bias_delta_mv=1.0436, bias_delta_uv=1043.6, bias_mean_mv=720.38, settling_uv=3.3, unresolved_cells=0
line sf temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79566, bias_min=0.79431, bias_start=0.79431, bias_settling=0.7943, vm_error_max=0.0029588, vsl_error_max=0.0018736, vm_error_uv=2958.8, vsl_error_uv=1873.6, bias_delta_mv=1.3562, bias_delta_uv=1356.2, bias_mean_mv=794.98, settling_uv=3.3, unresolved_cells=0
line sf temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79686, bias_min=0.79604, bias_start=0.79604, bias_settling=0.79605, vm_error_max=0.0017876, vsl_error_max=0.0013421, vm_error_uv=1787.6, vsl_error_uv=1342.1, bias_delta_mv=0.8207, bias_delta_uv=820.7, bias_mean_mv=796.45, settling_uv=2.2, unresolved_cells=0
line sf temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87162, bias_min=0.87072, bias_start=0.87072, bias_settling=0.87072, vm_error_max=0.0019677, vsl_error_max=0.0014059, vm_error_uv=1967.7, vsl_error_uv=1405.9, bias_delta_mv=0.8997, bias_delta_uv=899.7, bias_mean_mv=871.17, settling_uv=2.9, unresolved_cells=0
line sf temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72214, bias_min=0.72135, bias_start=0.72135, bias_settling=0.72134, vm_error_max=0.0017219, vsl_error_max=0.0011853, vm_error_uv=1721.9, vsl_error_uv=1185.3, bias_delta_mv=0.795, bias_delta_uv=795, bias_mean_mv=721.75, settling_uv=10.7, unresolved_cells=0
line sf temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79689, bias_min=0.79602, bias_start=0.79602, bias_settling=0.79601, vm_error_max=0.0019014, vsl_error_max=0.0012569, vm_error_uv=1901.4, vsl_error_uv=1256.9, bias_delta_mv=0.8684, bias_delta_uv=868.4, bias_mean_mv=796.46, settling_uv=8.8, unresolved_cells=0
line sf temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79867, bias_min=0.79801, bias_start=0.79801, bias_settling=0.79801, vm_error_max=0.00097779, vsl_error_max=0.00025843, vm_error_uv=977.79, vsl_error_uv=258.43, bias_delta_mv=0.6532, bias_delta_uv=653.2, bias_mean_mv=798.34, settling_uv=0.1, unresolved_cells=0
line sf temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87341, bias_min=0.87274, bias_start=0.87274, bias_settling=0.87274, vm_error_max=0.0010866, vsl_error_max=0.00034744, vm_error_uv=1086.6, vsl_error_uv=347.44, bias_delta_mv=0.6653, bias_delta_uv=665.3, bias_mean_mv=873.07, settling_uv=1.4, unresolved_cells=0
line sf temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.724, bias_min=0.72337, bias_start=0.72337, bias_settling=0.72335, vm_error_max=0.00091065, vsl_error_max=0.00013455, vm_error_uv=910.65, vsl_error_uv=134.55, bias_delta_mv=0.6303, bias_delta_uv=630.3, bias_mean_mv=723.68, settling_uv=18.1, unresolved_cells=0
line sf temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79872, bias_min=0.79808, bias_start=0.79808, bias_settling=0.79807, vm_error_max=0.0010223, vsl_error_max=0.00014721, vm_error_uv=1022.3, vsl_error_uv=147.21, bias_delta_mv=0.6398, bias_delta_uv=639.8, bias_mean_mv=798.4, settling_uv=15.2, unresolved_cells=0
line fs temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79397, bias_min=0.79293, bias_start=0.79293, bias_settling=0.79294, vm_error_max=0.0034938, vsl_error_max=0.0027268, vm_error_uv=3493.8, vsl_error_uv=2726.8, bias_delta_mv=1.0466, bias_delta_uv=1046.6, bias_mean_mv=793.45, settling_uv=17.3, unresolved_cells=0
line fs temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86874, bias_min=0.86764, bias_start=0.86764, bias_settling=0.86766, vm_error_max=0.0036404, vsl_error_max=0.0027868, vm_error_uv=3640.4, vsl_error_uv=2786.8, bias_delta_mv=1.0943, bias_delta_uv=1094.3, bias_mean_mv=868.19, settling_uv=15.5, unresolved_cells=0
line fs temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.71924, bias_min=0.71825, bias_start=0.71825, bias_settling=0.71826, vm_error_max=0.0034445, vsl_error_max=0.0025227, vm_error_uv=3444.5, vsl_error_uv=2522.7, bias_delta_mv=0.9865, bias_delta_uv=986.5, bias_mean_mv=718.75, settling_uv=2.1, unresolved_cells=0
line fs temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.794, bias_min=0.79297, bias_start=0.79297, bias_settling=0.79297, vm_error_max=0.0035931, vsl_error_max=0.0025865, vm_error_uv=3593.1, vsl_error_uv=2586.5, bias_delta_mv=1.0292, bias_delta_uv=1029.2, bias_mean_mv=793.48, settling_uv=4.1, unresolved_cells=0
line fs temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79498, bias_min=0.79401, bias_start=0.79401, bias_settling=0.79402, vm_error_max=0.0029379, vsl_error_max=0.0022272, vm_error_uv=2937.9, vsl_error_uv=2227.2, bias_delta_mv=0.9739, bias_delta_uv=973.9, bias_mean_mv=794.5, settling_uv=12.7, unresolved_cells=0
line fs temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.86973, bias_min=0.86873, bias_start=0.86873, bias_settling=0.86874, vm_error_max=0.0030532, vsl_error_max=0.0023128, vm_error_uv=3053.2, vsl_error_uv=2312.8, bias_delta_mv=1.0025, bias_delta_uv=1002.5, bias_mean_mv=869.23, settling_uv=13.1, unresolved_cells=0
line fs temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72033, bias_min=0.71946, bias_start=0.71946, bias_settling=0.71945, vm_error_max=0.002881, vsl_error_max=0.0019093, vm_error_uv=2881, vsl_error_uv=1909.2, bias_delta_mv=0.8686, bias_delta_uv=868.6, bias_mean_mv=719.89, settling_uv=5.7, unresolved_cells=0
line fs temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79507, bias_min=0.79418, bias_start=0.79418, bias_settling=0.79418, vm_error_max=0.0029996, vsl_error_max=0.0019919, vm_error_uv=2999.6, vsl_error_uv=1991.9, bias_delta_mv=0.8892, bias_delta_uv=889.2, bias_mean_mv=794.62, settling_uv=3.6, unresolved_cells=0
line fs temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79492, bias_min=0.79386, bias_start=0.79386, bias_settling=0.79387, vm_error_max=0.0040732, vsl_error_max=0.0012818, vm_error_uv=4073.2, vsl_error_uv=1281.8, bias_delta_mv=1.0535, bias_delta_uv=1053.5, bias_mean_mv=794.39, settling_uv=5.2, unresolved_cells=0
line fs temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.86964, bias_min=0.86855, bias_start=0.86855, bias_settling=0.86856, vm_error_max=0.0041597, vsl_error_max=0.0014324, vm_error_uv=4159.7, vsl_error_uv=1432.4, bias_delta_mv=1.0931, bias_delta_uv=1093.1, bias_mean_mv=869.1, settling_uv=6.3, unresolved_cells=0
line fs temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72036, bias_min=0.7195, bias_start=0.7195, bias_settling=0.71948, vm_error_max=0.0040048, vsl_error_max=0.00078385, vm_error_uv=4004.8, vsl_error_uv=783.85, bias_delta_mv=0.8582, bias_delta_uv=858.2, bias_mean_mv=719.93, settling_uv=18.1, unresolved_cells=0
line fs temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79509, bias_min=0.79422, bias_start=0.79422, bias_settling=0.7942, vm_error_max=0.0040961, vsl_error_max=0.00090336, vm_error_uv=4096.1, vsl_error_uv=903.36, bias_delta_mv=0.87, bias_delta_uv=870, bias_mean_mv=794.65, settling_uv=14.9, unresolved_cells=0
row line_regulation, met on the schematic: 1.4125 mV (at most 20) at sf temp=-40 trim_sl=0.0 trim_vm=15.0; 60 values from 0.6303 to 1.4125
row line_array_written, met on the schematic: 0 cells (at most 0) at tt temp=-40 trim_sl=0.0 trim_vm=0.0; 60 values from 0 to 0
row line_regulation_uv, met on the schematic: 1412.5 uV (at most 20000) at sf temp=-40 trim_sl=0.0 trim_vm=15.0; 60 values from 630.3 to 1412.5
row vm_hot_error, met on the schematic: 2777.15 uV (at most 3000) at ff temp=125 trim_sl=0.0 trim_vm=15.0; 4 values from 2602.5 to 2777.2
row vsl_hot_error, met on the schematic: 409.049 uV (at most 3000) at ff temp=125 trim_sl=0.0 trim_vm=15.0; 4 values from 137.42 to 409.05
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.line/spec
# exit status 0, 236 s wall
