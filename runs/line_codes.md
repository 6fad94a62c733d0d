# line_codes.md written by scripts/record_run.sh on 2026-12-24
# commit: 9dcda5f
# host: 8 cores
$ signoff sim -j 3 signoff/zebret.toml line --at trim_sl=0,15 --at trim_vm=0,15
line tt temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79478, bias_min=0.79388, bias_start=0.79388, bias_settling=0.79389, vm_error_max=0.0030115, vsl_error_max=0.0022578, vm_error_uv=3011.5, vsl_error_uv=2257.8, bias_delta_mv=0.9065, bias_delta_uv=906.5, bias_mean_mv=794.33, settling_uv=15.8, unresolved_cells=0
line tt temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86955, bias_min=0.86854, bias_start=0.86854, bias_settling=0.86855, vm_error_max=0.0032186, vsl_error_max=0.002313, vm_error_uv=3218.6, vsl_error_uv=2313, bias_delta_mv=1.0084, bias_delta_uv=1008.4, bias_mean_mv=869.04, settling_uv=14.8, unresolved_cells=0
line tt temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.72002, bias_min=0.71914, bias_start=0.71914, bias_settling=0.71914, vm_error_max=0.002957, vsl_error_max=0.0021263, vm_error_uv=2957, vsl_error_uv=2126.3, bias_delta_mv=0.8824, bias_delta_uv=882.4, bias_mean_mv=719.58, settling_uv=0.1, unresolved_cells=0
line tt temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79478, bias_min=0.7938, bias_start=0.7938, bias_settling=0.7938, vm_error_max=0.0031631, vsl_error_max=0.0021854, vm_error_uv=3163.1, vsl_error_uv=2185.4, bias_delta_mv=0.9786, bias_delta_uv=978.6, bias_mean_mv=794.29, settling_uv=0.6, unresolved_cells=0
line tt temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79593, bias_min=0.79519, bias_start=0.79519, bias_settling=0.79519, vm_error_max=0.0023214, vsl_error_max=0.0016697, vm_error_uv=2321.4, vsl_error_uv=1669.7, bias_delta_mv=0.7433, bias_delta_uv=743.3, bias_mean_mv=795.56, settling_uv=6, unresolved_cells=0
line tt temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87069, bias_min=0.8699, bias_start=0.8699, bias_settling=0.86991, vm_error_max=0.0024586, vsl_error_max=0.0017371, vm_error_uv=2458.7, vsl_error_uv=1737.1, bias_delta_mv=0.7835, bias_delta_uv=783.5, bias_mean_mv=870.3, settling_uv=6.3, unresolved_cells=0
line tt temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72121, bias_min=0.7205, bias_start=0.7205, bias_settling=0.72049, vm_error_max=0.0022611, vsl_error_max=0.0014936, vm_error_uv=2261.1, vsl_error_uv=1493.6, bias_delta_mv=0.7155, bias_delta_uv=715.5, bias_mean_mv=720.86, settling_uv=9.5, unresolved_cells=0
line tt temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79596, bias_min=0.79521, bias_start=0.79521, bias_settling=0.7952, vm_error_max=0.0024007, vsl_error_max=0.0015681, vm_error_uv=2400.7, vsl_error_uv=1568.1, bias_delta_mv=0.7528, bias_delta_uv=752.8, bias_mean_mv=795.58, settling_uv=7.9, unresolved_cells=0
line tt temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79751, bias_min=0.7969, bias_start=0.7969, bias_settling=0.7969, vm_error_max=0.0017821, vsl_error_max=0.00055442, vm_error_uv=1782.1, vsl_error_uv=554.42, bias_delta_mv=0.6101, bias_delta_uv=610.1, bias_mean_mv=797.2, settling_uv=3.1, unresolved_cells=0
line tt temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87225, bias_min=0.87163, bias_start=0.87163, bias_settling=0.87163, vm_error_max=0.0018856, vsl_error_max=0.00064435, vm_error_uv=1885.6, vsl_error_uv=644.35, bias_delta_mv=0.6213, bias_delta_uv=621.3, bias_mean_mv=871.94, settling_uv=3.8, unresolved_cells=0
line tt temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72285, bias_min=0.72227, bias_start=0.72227, bias_settling=0.72225, vm_error_max=0.0017163, vsl_error_max=0.00033956, vm_error_uv=1716.3, vsl_error_uv=339.56, bias_delta_mv=0.5814, bias_delta_uv=581.4, bias_mean_mv=722.56, settling_uv=17.4, unresolved_cells=0
line tt temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79757, bias_min=0.79698, bias_start=0.79698, bias_settling=0.79697, vm_error_max=0.0018237, vsl_error_max=0.00043846, vm_error_uv=1823.7, vsl_error_uv=438.46, bias_delta_mv=0.5897, bias_delta_uv=589.7, bias_mean_mv=797.28, settling_uv=15, unresolved_cells=0
line ss temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79522, bias_min=0.79426, bias_start=0.79426, bias_settling=0.7943, vm_error_max=0.0025771, vsl_error_max=0.0023881, vm_error_uv=2577.1, vsl_error_uv=2388.1, bias_delta_mv=0.9622, bias_delta_uv=962.2, bias_mean_mv=794.74, settling_uv=39.1, unresolved_cells=0
line ss temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86997, bias_min=0.86893, bias_start=0.86893, bias_settling=0.86896, vm_error_max=0.0027881, vsl_error_max=0.0024435, vm_error_uv=2788.1, vsl_error_uv=2443.5, bias_delta_mv=1.0464, bias_delta_uv=1046.4, bias_mean_mv=869.45, settling_uv=37.8, unresolved_cells=0
line ss temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.72043, bias_min=0.71948, bias_start=0.71948, bias_settling=0.71949, vm_error_max=0.0025214, vsl_error_max=0.0022861, vm_error_uv=2521.4, vsl_error_uv=2286.1, bias_delta_mv=0.9452, bias_delta_uv=945.2, bias_mean_mv=719.96, settling_uv=6.7, unresolved_cells=0
line ss temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79517, bias_min=0.79415, bias_start=0.79415, bias_settling=0.79416, vm_error_max=0.0027304, vsl_error_max=0.0023441, vm_error_uv=2730.4, vsl_error_uv=2344.1, bias_delta_mv=1.0224, bias_delta_uv=1022.4, bias_mean_mv=794.66, settling_uv=8.4, unresolved_cells=0
line ss temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79633, bias_min=0.79555, bias_start=0.79555, bias_settling=0.79556, vm_error_max=0.0018923, vsl_error_max=0.0018135, vm_error_uv=1892.3, vsl_error_uv=1813.5, bias_delta_mv=0.7802, bias_delta_uv=780.2, bias_mean_mv=795.94, settling_uv=15.3, unresolved_cells=0
line ss temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87109, bias_min=0.87028, bias_start=0.87028, bias_settling=0.8703, vm_error_max=0.0020257, vsl_error_max=0.0018785, vm_error_uv=2025.7, vsl_error_uv=1878.5, bias_delta_mv=0.8111, bias_delta_uv=811.1, bias_mean_mv=870.69, settling_uv=15.6, unresolved_cells=0
line ss temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72157, bias_min=0.72082, bias_start=0.72082, bias_settling=0.7208, vm_error_max=0.0018311, vsl_error_max=0.0016758, vm_error_uv=1831.1, vsl_error_uv=1675.8, bias_delta_mv=0.7599, bias_delta_uv=759.9, bias_mean_mv=721.2, settling_uv=13.2, unresolved_cells=0
line ss temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79633, bias_min=0.79554, bias_start=0.79554, bias_settling=0.79553, vm_error_max=0.0019666, vsl_error_max=0.0017477, vm_error_uv=1966.6, vsl_error_uv=1747.7, bias_delta_mv=0.7874, bias_delta_uv=787.4, bias_mean_mv=795.93, settling_uv=10.3, unresolved_cells=0
line ss temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79802, bias_min=0.79738, bias_start=0.79738, bias_settling=0.79738, vm_error_max=0.0011997, vsl_error_max=0.0007316, vm_error_uv=1199.7, vsl_error_uv=731.6, bias_delta_mv=0.6441, bias_delta_uv=644.1, bias_mean_mv=797.7, settling_uv=6.1, unresolved_cells=0
line ss temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87277, bias_min=0.87213, bias_start=0.87213, bias_settling=0.87213, vm_error_max=0.0012976, vsl_error_max=0.00081665, vm_error_uv=1297.6, vsl_error_uv=816.65, bias_delta_mv=0.6462, bias_delta_uv=646.2, bias_mean_mv=872.45, settling_uv=7.2, unresolved_cells=0
line ss temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72331, bias_min=0.72269, bias_start=0.72269, bias_settling=0.72266, vm_error_max=0.0011346, vsl_error_max=0.00055669, vm_error_uv=1134.6, vsl_error_uv=556.69, bias_delta_mv=0.6248, bias_delta_uv=624.8, bias_mean_mv=723, settling_uv=30.5, unresolved_cells=0
line ss temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79805, bias_min=0.79742, bias_start=0.79742, bias_settling=0.7974, vm_error_max=0.0012362, vsl_error_max=0.00064954, vm_error_uv=1236.2, vsl_error_uv=649.54, bias_delta_mv=0.6242, bias_delta_uv=624.2, bias_mean_mv=797.74, settling_uv=26, unresolved_cells=0
line ff temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79449, bias_min=0.79363, bias_start=0.79363, bias_settling=0.79363, vm_error_max=0.0034115, vsl_error_max=0.0019991, vm_error_uv=3411.5, vsl_error_uv=1999.1, bias_delta_mv=0.8646, bias_delta_uv=864.6, bias_mean_mv=794.06, settling_uv=4.7, unresolved_cells=0
line ff temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86924, bias_min=0.86828, bias_start=0.86828, bias_settling=0.86828, vm_error_max=0.0036147, vsl_error_max=0.0020555, vm_error_uv=3614.7, vsl_error_uv=2055.5, bias_delta_mv=0.9658, bias_delta_uv=965.8, bias_mean_mv=868.76, settling_uv=4.5, unresolved_cells=0
line ff temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.71977, bias_min=0.71894, bias_start=0.71894, bias_settling=0.71894, vm_error_max=0.0033583, vsl_error_max=0.0018259, vm_error_uv=3358.3, vsl_error_uv=1825.9, bias_delta_mv=0.8352, bias_delta_uv=835.2, bias_mean_mv=719.36, settling_uv=1.7, unresolved_cells=0
line ff temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79452, bias_min=0.79359, bias_start=0.79359, bias_settling=0.79359, vm_error_max=0.0035611, vsl_error_max=0.0018879, vm_error_uv=3561.1, vsl_error_uv=1887.9, bias_delta_mv=0.9318, bias_delta_uv=931.8, bias_mean_mv=794.05, settling_uv=1.4, unresolved_cells=0
line ff temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79561, bias_min=0.7949, bias_start=0.7949, bias_settling=0.79491, vm_error_max=0.0027301, vsl_error_max=0.0014313, vm_error_uv=2730.1, vsl_error_uv=1431.3, bias_delta_mv=0.7079, bias_delta_uv=707.9, bias_mean_mv=795.26, settling_uv=1.1, unresolved_cells=0
line ff temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87036, bias_min=0.86961, bias_start=0.86961, bias_settling=0.86961, vm_error_max=0.0028698, vsl_error_max=0.0015028, vm_error_uv=2869.8, vsl_error_uv=1502.8, bias_delta_mv=0.7529, bias_delta_uv=752.9, bias_mean_mv=869.98, settling_uv=1.3, unresolved_cells=0
line ff temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72096, bias_min=0.72028, bias_start=0.72028, bias_settling=0.72028, vm_error_max=0.0026706, vsl_error_max=0.0011969, vm_error_uv=2670.6, vsl_error_uv=1196.9, bias_delta_mv=0.6723, bias_delta_uv=672.3, bias_mean_mv=720.62, settling_uv=5.8, unresolved_cells=0
line ff temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79569, bias_min=0.79498, bias_start=0.79498, bias_settling=0.79497, vm_error_max=0.0028128, vsl_error_max=0.0012751, vm_error_uv=2812.8, vsl_error_uv=1275.1, bias_delta_mv=0.7145, bias_delta_uv=714.5, bias_mean_mv=795.33, settling_uv=5, unresolved_cells=0
line ff temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79674, bias_min=0.79615, bias_start=0.79615, bias_settling=0.79615, vm_error_max=0.0026699, vsl_error_max=0.00031086, vm_error_uv=2669.9, vsl_error_uv=310.86, bias_delta_mv=0.5908, bias_delta_uv=590.8, bias_mean_mv=796.44, settling_uv=1.7, unresolved_cells=0
line ff temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87146, bias_min=0.87085, bias_start=0.87085, bias_settling=0.87085, vm_error_max=0.0027766, vsl_error_max=0.00040986, vm_error_uv=2776.6, vsl_error_uv=409.86, bias_delta_mv=0.6102, bias_delta_uv=610.2, bias_mean_mv=871.16, settling_uv=2.2, unresolved_cells=0
line ff temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72216, bias_min=0.7216, bias_start=0.7216, bias_settling=0.7216, vm_error_max=0.0026018, vsl_error_max=0.00014601, vm_error_uv=2601.8, vsl_error_uv=146.01, bias_delta_mv=0.554, bias_delta_uv=554, bias_mean_mv=721.88, settling_uv=7.8, unresolved_cells=0
line ff temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79687, bias_min=0.7963, bias_start=0.7963, bias_settling=0.79629, vm_error_max=0.0027127, vsl_error_max=0.00013517, vm_error_uv=2712.7, vsl_error_uv=135.17, bias_delta_mv=0.5695, bias_delta_uv=569.5, bias_mean_mv=796.58, settling_uv=6.7, unresolved_cells=0
line sf temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79557, bias_min=0.79459, bias_start=0.79459, bias_settling=0.7946, vm_error_max=0.0026029, vsl_error_max=0.001945, vm_error_uv=2602.8, vsl_error_uv=1945, bias_delta_mv=0.977, bias_delta_uv=977, bias_mean_mv=795.08, settling_uv=11.6, unresolved_cells=0
line sf temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.87034, bias_min=0.86902, bias_start=0.86902, bias_settling=0.86903, vm_error_max=0.0030467, vsl_error_max=0.0019975, vm_error_uv=3046.7, vsl_error_uv=1997.5, bias_delta_mv=1.3176, bias_delta_uv=1317.6, bias_mean_mv=869.68, settling_uv=10.3, unresolved_cells=0
line sf temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.72081, bias_min=0.71986, bias_start=0.71986, bias_settling=0.71985, vm_error_max=0.0025373, vsl_error_max=0.0018216, vm_error_uv=2537.3, vsl_error_uv=1821.6, bias_delta_mv=0.9476, bias_delta_uv=947.6, bias_mean_mv=720.33, settling_uv=4.1, unresolved_cells=0
line sf temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79557, bias_min=0.7943, bias_start=0.7943, bias_settling=0.7943, vm_error_max=0.002959, vsl_error_max=0.001877, vm_error_uv=2959, vsl_error_uv=1877, bias_delta_mv=1.2617, bias_delta_uv=1261.7, bias_mean_mv=794.93, settling_uv=3.7, unresolved_cells=0
line sf temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79677, bias_min=0.79604, bias_start=0.79604, bias_settling=0.79605, vm_error_max=0.0017877, vsl_error_max=0.0013431, vm_error_uv=1787.7, vsl_error_uv=1343.1, bias_delta_mv=0.7239, bias_delta_uv=723.9, bias_mean_mv=796.41, settling_uv=2.6, unresolved_cells=0
line sf temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87153, bias_min=0.87072, bias_start=0.87072, bias_settling=0.87073, vm_error_max=0.0019679, vsl_error_max=0.0014088, vm_error_uv=1967.9, vsl_error_uv=1408.8, bias_delta_mv=0.8042, bias_delta_uv=804.2, bias_mean_mv=871.12, settling_uv=3, unresolved_cells=0
line sf temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72205, bias_min=0.72135, bias_start=0.72135, bias_settling=0.72134, vm_error_max=0.001722, vsl_error_max=0.001185, vm_error_uv=1722, vsl_error_uv=1185, bias_delta_mv=0.6984, bias_delta_uv=698.4, bias_mean_mv=721.7, settling_uv=11, unresolved_cells=0
line sf temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79679, bias_min=0.79602, bias_start=0.79602, bias_settling=0.79601, vm_error_max=0.0019015, vsl_error_max=0.0012553, vm_error_uv=1901.5, vsl_error_uv=1255.3, bias_delta_mv=0.7733, bias_delta_uv=773.3, bias_mean_mv=796.41, settling_uv=9.3, unresolved_cells=0
line sf temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79857, bias_min=0.79801, bias_start=0.79801, bias_settling=0.79801, vm_error_max=0.00097779, vsl_error_max=0.00026072, vm_error_uv=977.79, vsl_error_uv=260.72, bias_delta_mv=0.5543, bias_delta_uv=554.3, bias_mean_mv=798.29, settling_uv=0.2, unresolved_cells=0
line sf temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87331, bias_min=0.87274, bias_start=0.87274, bias_settling=0.87274, vm_error_max=0.0010868, vsl_error_max=0.00034857, vm_error_uv=1086.8, vsl_error_uv=348.57, bias_delta_mv=0.5676, bias_delta_uv=567.6, bias_mean_mv=873.02, settling_uv=1.1, unresolved_cells=0
line sf temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.7239, bias_min=0.72337, bias_start=0.72337, bias_settling=0.72335, vm_error_max=0.00091064, vsl_error_max=0.00013674, vm_error_uv=910.64, vsl_error_uv=136.74, bias_delta_mv=0.5315, bias_delta_uv=531.5, bias_mean_mv=723.63, settling_uv=18.6, unresolved_cells=0
line sf temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79863, bias_min=0.79808, bias_start=0.79808, bias_settling=0.79807, vm_error_max=0.0010225, vsl_error_max=0.00014906, vm_error_uv=1022.5, vsl_error_uv=149.06, bias_delta_mv=0.5425, bias_delta_uv=542.5, bias_mean_mv=798.36, settling_uv=16, unresolved_cells=0
line fs temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79387, bias_min=0.79293, bias_start=0.79293, bias_settling=0.79294, vm_error_max=0.0034941, vsl_error_max=0.0027319, vm_error_uv=3494.1, vsl_error_uv=2731.9, bias_delta_mv=0.9439, bias_delta_uv=943.9, bias_mean_mv=793.4, settling_uv=18.1, unresolved_cells=0
line fs temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86864, bias_min=0.86764, bias_start=0.86764, bias_settling=0.86766, vm_error_max=0.0036408, vsl_error_max=0.002792, vm_error_uv=3640.8, vsl_error_uv=2792, bias_delta_mv=0.9933, bias_delta_uv=993.3, bias_mean_mv=868.14, settling_uv=15.6, unresolved_cells=0
line fs temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.71914, bias_min=0.71825, bias_start=0.71825, bias_settling=0.71826, vm_error_max=0.0034447, vsl_error_max=0.0025276, vm_error_uv=3444.8, vsl_error_uv=2527.6, bias_delta_mv=0.8849, bias_delta_uv=884.9, bias_mean_mv=718.7, settling_uv=2.8, unresolved_cells=0
line fs temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79389, bias_min=0.79297, bias_start=0.79297, bias_settling=0.79297, vm_error_max=0.0035935, vsl_error_max=0.0025918, vm_error_uv=3593.4, vsl_error_uv=2591.8, bias_delta_mv=0.9294, bias_delta_uv=929.4, bias_mean_mv=793.43, settling_uv=3.5, unresolved_cells=0
line fs temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79488, bias_min=0.79401, bias_start=0.79401, bias_settling=0.79402, vm_error_max=0.002938, vsl_error_max=0.0022352, vm_error_uv=2938, vsl_error_uv=2235.2, bias_delta_mv=0.8788, bias_delta_uv=878.8, bias_mean_mv=794.44, settling_uv=12.7, unresolved_cells=0
line fs temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.86964, bias_min=0.86873, bias_start=0.86873, bias_settling=0.86874, vm_error_max=0.0030534, vsl_error_max=0.0023207, vm_error_uv=3053.4, vsl_error_uv=2320.7, bias_delta_mv=0.9089, bias_delta_uv=908.9, bias_mean_mv=869.18, settling_uv=12.8, unresolved_cells=0
line fs temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72023, bias_min=0.71945, bias_start=0.71945, bias_settling=0.71945, vm_error_max=0.0028811, vsl_error_max=0.0019172, vm_error_uv=2881.1, vsl_error_uv=1917.2, bias_delta_mv=0.7739, bias_delta_uv=773.9, bias_mean_mv=719.84, settling_uv=6.3, unresolved_cells=0
line fs temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79497, bias_min=0.79418, bias_start=0.79418, bias_settling=0.79417, vm_error_max=0.0029999, vsl_error_max=0.0019999, vm_error_uv=2999.9, vsl_error_uv=1999.9, bias_delta_mv=0.7958, bias_delta_uv=795.8, bias_mean_mv=794.58, settling_uv=4.8, unresolved_cells=0
line fs temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79481, bias_min=0.79386, bias_start=0.79386, bias_settling=0.79387, vm_error_max=0.004073, vsl_error_max=0.0012884, vm_error_uv=4073, vsl_error_uv=1288.4, bias_delta_mv=0.9455, bias_delta_uv=945.5, bias_mean_mv=794.34, settling_uv=5.5, unresolved_cells=0
line fs temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.86954, bias_min=0.86855, bias_start=0.86855, bias_settling=0.86856, vm_error_max=0.0041597, vsl_error_max=0.001439, vm_error_uv=4159.7, vsl_error_uv=1439, bias_delta_mv=0.9865, bias_delta_uv=986.5, bias_mean_mv=869.04, settling_uv=6.2, unresolved_cells=0
line fs temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72025, bias_min=0.7195, bias_start=0.7195, bias_settling=0.71948, vm_error_max=0.0040046, vsl_error_max=0.00079053, vm_error_uv=4004.6, vsl_error_uv=790.53, bias_delta_mv=0.7505, bias_delta_uv=750.5, bias_mean_mv=719.88, settling_uv=18.5, unresolved_cells=0
line fs temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79498, bias_min=0.79422, bias_start=0.79422, bias_settling=0.7942, vm_error_max=0.004096, vsl_error_max=0.00091009, vm_error_uv=4096.1, vsl_error_uv=910.09, bias_delta_mv=0.7638, bias_delta_uv=763.8, bias_mean_mv=794.6, settling_uv=15.7, unresolved_cells=0
row line_regulation, met on the schematic: 1.3176 mV (at most 20) at sf temp=-40 trim_sl=0.0 trim_vm=15.0; 60 values from 0.5315 to 1.3176
row line_array_written, met on the schematic: 0 cells (at most 0) at tt temp=-40 trim_sl=0.0 trim_vm=0.0; 60 values from 0 to 0
row line_regulation_uv, met on the schematic: 1317.6 uV (at most 20000) at sf temp=-40 trim_sl=0.0 trim_vm=15.0; 60 values from 531.5 to 1317.6
row vm_hot_error, met on the schematic: 2776.56 uV (at most 3000) at ff temp=125 trim_sl=0.0 trim_vm=15.0; 4 values from 2601.8 to 2776.6
row vsl_hot_error, met on the schematic: 409.862 uV (at most 3000) at ff temp=125 trim_sl=0.0 trim_vm=15.0; 4 values from 135.17 to 409.86
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.line/spec
# exit status 0, 664 s wall
