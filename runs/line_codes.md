# line_codes.md written by scripts/record_run.sh on 2026-12-23
# commit: 79c122b
# host: 8 cores
$ signoff sim -j 1 signoff/zebret.toml line --at trim_sl=0,15 --at trim_vm=0,15
line tt temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79476, bias_min=0.79388, bias_start=0.79388, bias_settling=0.79389, vm_error_max=0.0030114, vsl_error_max=0.0022515, vm_error_uv=3011.4, vsl_error_uv=2251.5, bias_delta_mv=0.8854, bias_delta_uv=885.4, bias_mean_mv=794.32, settling_uv=14.9, unresolved_cells=0
line tt temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86953, bias_min=0.86854, bias_start=0.86854, bias_settling=0.86855, vm_error_max=0.0032186, vsl_error_max=0.0023039, vm_error_uv=3218.6, vsl_error_uv=2303.9, bias_delta_mv=0.9871, bias_delta_uv=987.1, bias_mean_mv=869.03, settling_uv=14.4, unresolved_cells=0
line tt temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.72, bias_min=0.71914, bias_start=0.71914, bias_settling=0.71914, vm_error_max=0.002957, vsl_error_max=0.0021236, vm_error_uv=2957, vsl_error_uv=2123.6, bias_delta_mv=0.8605, bias_delta_uv=860.5, bias_mean_mv=719.57, settling_uv=0.3, unresolved_cells=0
line tt temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79475, bias_min=0.7938, bias_start=0.7938, bias_settling=0.7938, vm_error_max=0.0031631, vsl_error_max=0.0021785, vm_error_uv=3163.1, vsl_error_uv=2178.5, bias_delta_mv=0.9568, bias_delta_uv=956.8, bias_mean_mv=794.27, settling_uv=1.1, unresolved_cells=0
line tt temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79591, bias_min=0.79519, bias_start=0.79519, bias_settling=0.79519, vm_error_max=0.0023214, vsl_error_max=0.0016574, vm_error_uv=2321.4, vsl_error_uv=1657.4, bias_delta_mv=0.722, bias_delta_uv=722, bias_mean_mv=795.55, settling_uv=5.6, unresolved_cells=0
line tt temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87067, bias_min=0.86991, bias_start=0.86991, bias_settling=0.86991, vm_error_max=0.0024586, vsl_error_max=0.0017241, vm_error_uv=2458.6, vsl_error_uv=1724.1, bias_delta_mv=0.7622, bias_delta_uv=762.2, bias_mean_mv=870.29, settling_uv=5.9, unresolved_cells=0
line tt temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72119, bias_min=0.7205, bias_start=0.7205, bias_settling=0.72049, vm_error_max=0.0022611, vsl_error_max=0.0014855, vm_error_uv=2261.1, vsl_error_uv=1485.5, bias_delta_mv=0.6934, bias_delta_uv=693.4, bias_mean_mv=720.85, settling_uv=8.1, unresolved_cells=0
line tt temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79594, bias_min=0.79521, bias_start=0.79521, bias_settling=0.7952, vm_error_max=0.0024007, vsl_error_max=0.0015555, vm_error_uv=2400.7, vsl_error_uv=1555.5, bias_delta_mv=0.7309, bias_delta_uv=730.9, bias_mean_mv=795.57, settling_uv=6.7, unresolved_cells=0
line tt temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79749, bias_min=0.7969, bias_start=0.7969, bias_settling=0.7969, vm_error_max=0.0017819, vsl_error_max=0.00056087, vm_error_uv=1781.9, vsl_error_uv=560.87, bias_delta_mv=0.5889, bias_delta_uv=588.9, bias_mean_mv=797.19, settling_uv=3.1, unresolved_cells=0
line tt temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87223, bias_min=0.87163, bias_start=0.87163, bias_settling=0.87163, vm_error_max=0.0018855, vsl_error_max=0.00064869, vm_error_uv=1885.5, vsl_error_uv=648.69, bias_delta_mv=0.6, bias_delta_uv=600, bias_mean_mv=871.93, settling_uv=3.8, unresolved_cells=0
line tt temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72283, bias_min=0.72227, bias_start=0.72227, bias_settling=0.72225, vm_error_max=0.0017162, vsl_error_max=0.00034773, vm_error_uv=1716.2, vsl_error_uv=347.73, bias_delta_mv=0.5591, bias_delta_uv=559.1, bias_mean_mv=722.55, settling_uv=15.3, unresolved_cells=0
line tt temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79755, bias_min=0.79698, bias_start=0.79698, bias_settling=0.79697, vm_error_max=0.0018236, vsl_error_max=0.0004452, vm_error_uv=1823.6, vsl_error_uv=445.2, bias_delta_mv=0.5676, bias_delta_uv=567.6, bias_mean_mv=797.27, settling_uv=13.2, unresolved_cells=0
line ss temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.7952, bias_min=0.79426, bias_start=0.79426, bias_settling=0.7943, vm_error_max=0.0025771, vsl_error_max=0.002383, vm_error_uv=2577.1, vsl_error_uv=2383, bias_delta_mv=0.9396, bias_delta_uv=939.6, bias_mean_mv=794.73, settling_uv=39.1, unresolved_cells=0
line ss temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86995, bias_min=0.86893, bias_start=0.86893, bias_settling=0.86896, vm_error_max=0.002788, vsl_error_max=0.0024336, vm_error_uv=2788, vsl_error_uv=2433.6, bias_delta_mv=1.0233, bias_delta_uv=1023.3, bias_mean_mv=869.44, settling_uv=37.8, unresolved_cells=0
line ss temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.7204, bias_min=0.71948, bias_start=0.71948, bias_settling=0.71949, vm_error_max=0.0025213, vsl_error_max=0.0022831, vm_error_uv=2521.3, vsl_error_uv=2283.1, bias_delta_mv=0.9214, bias_delta_uv=921.4, bias_mean_mv=719.94, settling_uv=8, unresolved_cells=0
line ss temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79515, bias_min=0.79415, bias_start=0.79415, bias_settling=0.79415, vm_error_max=0.0027304, vsl_error_max=0.0023379, vm_error_uv=2730.4, vsl_error_uv=2337.9, bias_delta_mv=0.9991, bias_delta_uv=999.1, bias_mean_mv=794.65, settling_uv=6.9, unresolved_cells=0
line ss temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79631, bias_min=0.79555, bias_start=0.79555, bias_settling=0.79556, vm_error_max=0.0018922, vsl_error_max=0.0018089, vm_error_uv=1892.2, vsl_error_uv=1808.9, bias_delta_mv=0.7574, bias_delta_uv=757.4, bias_mean_mv=795.93, settling_uv=14.9, unresolved_cells=0
line ss temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87107, bias_min=0.87028, bias_start=0.87028, bias_settling=0.8703, vm_error_max=0.0020257, vsl_error_max=0.0018708, vm_error_uv=2025.7, vsl_error_uv=1870.8, bias_delta_mv=0.7882, bias_delta_uv=788.2, bias_mean_mv=870.68, settling_uv=15.1, unresolved_cells=0
line ss temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72155, bias_min=0.72082, bias_start=0.72082, bias_settling=0.7208, vm_error_max=0.001831, vsl_error_max=0.001678, vm_error_uv=1831, vsl_error_uv=1678, bias_delta_mv=0.7358, bias_delta_uv=735.8, bias_mean_mv=721.18, settling_uv=11.5, unresolved_cells=0
line ss temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.7963, bias_min=0.79554, bias_start=0.79554, bias_settling=0.79553, vm_error_max=0.0019666, vsl_error_max=0.0017469, vm_error_uv=1966.6, vsl_error_uv=1746.9, bias_delta_mv=0.7635, bias_delta_uv=763.5, bias_mean_mv=795.92, settling_uv=8.9, unresolved_cells=0
line ss temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.798, bias_min=0.79738, bias_start=0.79738, bias_settling=0.79738, vm_error_max=0.0011996, vsl_error_max=0.00074906, vm_error_uv=1199.6, vsl_error_uv=749.06, bias_delta_mv=0.6215, bias_delta_uv=621.5, bias_mean_mv=797.69, settling_uv=6.2, unresolved_cells=0
line ss temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87275, bias_min=0.87212, bias_start=0.87212, bias_settling=0.87213, vm_error_max=0.0012976, vsl_error_max=0.0008333, vm_error_uv=1297.6, vsl_error_uv=833.3, bias_delta_mv=0.6237, bias_delta_uv=623.7, bias_mean_mv=872.44, settling_uv=7.2, unresolved_cells=0
line ss temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72329, bias_min=0.72269, bias_start=0.72269, bias_settling=0.72266, vm_error_max=0.0011345, vsl_error_max=0.00057481, vm_error_uv=1134.5, vsl_error_uv=574.81, bias_delta_mv=0.6007, bias_delta_uv=600.7, bias_mean_mv=722.99, settling_uv=27.7, unresolved_cells=0
line ss temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79803, bias_min=0.79743, bias_start=0.79743, bias_settling=0.7974, vm_error_max=0.0012361, vsl_error_max=0.00066789, vm_error_uv=1236.1, vsl_error_uv=667.89, bias_delta_mv=0.6002, bias_delta_uv=600.2, bias_mean_mv=797.73, settling_uv=23.7, unresolved_cells=0
line ff temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79447, bias_min=0.79362, bias_start=0.79362, bias_settling=0.79363, vm_error_max=0.0034115, vsl_error_max=0.0019929, vm_error_uv=3411.5, vsl_error_uv=1992.9, bias_delta_mv=0.8453, bias_delta_uv=845.3, bias_mean_mv=794.05, settling_uv=4.1, unresolved_cells=0
line ff temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86922, bias_min=0.86828, bias_start=0.86828, bias_settling=0.86828, vm_error_max=0.0036147, vsl_error_max=0.0020461, vm_error_uv=3614.7, vsl_error_uv=2046.1, bias_delta_mv=0.9466, bias_delta_uv=946.6, bias_mean_mv=868.75, settling_uv=4.1, unresolved_cells=0
line ff temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.71975, bias_min=0.71894, bias_start=0.71894, bias_settling=0.71894, vm_error_max=0.0033582, vsl_error_max=0.0018233, vm_error_uv=3358.2, vsl_error_uv=1823.3, bias_delta_mv=0.8155, bias_delta_uv=815.5, bias_mean_mv=719.35, settling_uv=1.6, unresolved_cells=0
line ff temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.7945, bias_min=0.79359, bias_start=0.79359, bias_settling=0.79358, vm_error_max=0.0035611, vsl_error_max=0.0018814, vm_error_uv=3561.1, vsl_error_uv=1881.4, bias_delta_mv=0.9124, bias_delta_uv=912.4, bias_mean_mv=794.04, settling_uv=1.3, unresolved_cells=0
line ff temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79559, bias_min=0.7949, bias_start=0.7949, bias_settling=0.79491, vm_error_max=0.0027301, vsl_error_max=0.0014206, vm_error_uv=2730.1, vsl_error_uv=1420.6, bias_delta_mv=0.6886, bias_delta_uv=688.6, bias_mean_mv=795.25, settling_uv=0.9, unresolved_cells=0
line ff temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87034, bias_min=0.8696, bias_start=0.8696, bias_settling=0.86961, vm_error_max=0.0028697, vsl_error_max=0.001492, vm_error_uv=2869.7, vsl_error_uv=1492, bias_delta_mv=0.7336, bias_delta_uv=733.6, bias_mean_mv=869.97, settling_uv=1.1, unresolved_cells=0
line ff temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72094, bias_min=0.72028, bias_start=0.72028, bias_settling=0.72028, vm_error_max=0.0026705, vsl_error_max=0.0011866, vm_error_uv=2670.6, vsl_error_uv=1186.6, bias_delta_mv=0.6523, bias_delta_uv=652.3, bias_mean_mv=720.61, settling_uv=4.9, unresolved_cells=0
line ff temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79567, bias_min=0.79498, bias_start=0.79498, bias_settling=0.79497, vm_error_max=0.0028128, vsl_error_max=0.001264, vm_error_uv=2812.8, vsl_error_uv=1264, bias_delta_mv=0.6946, bias_delta_uv=694.6, bias_mean_mv=795.32, settling_uv=4.3, unresolved_cells=0
line ff temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79672, bias_min=0.79615, bias_start=0.79615, bias_settling=0.79615, vm_error_max=0.0026696, vsl_error_max=0.00030749, vm_error_uv=2669.6, vsl_error_uv=307.49, bias_delta_mv=0.571, bias_delta_uv=571, bias_mean_mv=796.43, settling_uv=1.8, unresolved_cells=0
line ff temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87144, bias_min=0.87085, bias_start=0.87085, bias_settling=0.87085, vm_error_max=0.0027762, vsl_error_max=0.0004039, vm_error_uv=2776.2, vsl_error_uv=403.9, bias_delta_mv=0.5903, bias_delta_uv=590.3, bias_mean_mv=871.15, settling_uv=2.1, unresolved_cells=0
line ff temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72214, bias_min=0.7216, bias_start=0.7216, bias_settling=0.7216, vm_error_max=0.0026015, vsl_error_max=0.00013316, vm_error_uv=2601.5, vsl_error_uv=133.16, bias_delta_mv=0.5335, bias_delta_uv=533.5, bias_mean_mv=721.87, settling_uv=6.3, unresolved_cells=0
line ff temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79685, bias_min=0.7963, bias_start=0.7963, bias_settling=0.79629, vm_error_max=0.0027124, vsl_error_max=0.00013103, vm_error_uv=2712.4, vsl_error_uv=131.03, bias_delta_mv=0.5492, bias_delta_uv=549.2, bias_mean_mv=796.58, settling_uv=5.3, unresolved_cells=0
line sf temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79555, bias_min=0.79459, bias_start=0.79459, bias_settling=0.7946, vm_error_max=0.0026028, vsl_error_max=0.0019416, vm_error_uv=2602.8, vsl_error_uv=1941.6, bias_delta_mv=0.9562, bias_delta_uv=956.2, bias_mean_mv=795.07, settling_uv=11, unresolved_cells=0
line sf temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.87032, bias_min=0.86902, bias_start=0.86902, bias_settling=0.86903, vm_error_max=0.0030467, vsl_error_max=0.0019908, vm_error_uv=3046.7, vsl_error_uv=1990.8, bias_delta_mv=1.2969, bias_delta_uv=1296.9, bias_mean_mv=869.67, settling_uv=10, unresolved_cells=0
line sf temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.72078, bias_min=0.71986, bias_start=0.71986, bias_settling=0.71986, vm_error_max=0.0025372, vsl_error_max=0.001819, vm_error_uv=2537.2, vsl_error_uv=1819, bias_delta_mv=0.926, bias_delta_uv=926, bias_mean_mv=720.32, settling_uv=3.2, unresolved_cells=0
line sf temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79555, bias_min=0.79431, bias_start=0.79431, bias_settling=0.7943, vm_error_max=0.002959, vsl_error_max=0.001873, vm_error_uv=2959, vsl_error_uv=1873, bias_delta_mv=1.2403, bias_delta_uv=1240.3, bias_mean_mv=794.92, settling_uv=2.7, unresolved_cells=0
line sf temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79675, bias_min=0.79605, bias_start=0.79605, bias_settling=0.79605, vm_error_max=0.0017876, vsl_error_max=0.0013427, vm_error_uv=1787.6, vsl_error_uv=1342.7, bias_delta_mv=0.7034, bias_delta_uv=703.4, bias_mean_mv=796.4, settling_uv=2.5, unresolved_cells=0
line sf temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.87151, bias_min=0.87072, bias_start=0.87072, bias_settling=0.87073, vm_error_max=0.0019678, vsl_error_max=0.0014042, vm_error_uv=1967.8, vsl_error_uv=1404.2, bias_delta_mv=0.7838, bias_delta_uv=783.8, bias_mean_mv=871.12, settling_uv=3, unresolved_cells=0
line sf temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72203, bias_min=0.72135, bias_start=0.72135, bias_settling=0.72134, vm_error_max=0.0017219, vsl_error_max=0.0011888, vm_error_uv=1721.9, vsl_error_uv=1188.8, bias_delta_mv=0.6772, bias_delta_uv=677.2, bias_mean_mv=721.69, settling_uv=9.4, unresolved_cells=0
line sf temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79677, bias_min=0.79602, bias_start=0.79602, bias_settling=0.79601, vm_error_max=0.0019015, vsl_error_max=0.0012572, vm_error_uv=1901.5, vsl_error_uv=1257.2, bias_delta_mv=0.7522, bias_delta_uv=752.2, bias_mean_mv=796.4, settling_uv=8.1, unresolved_cells=0
line sf temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79855, bias_min=0.79801, bias_start=0.79801, bias_settling=0.79801, vm_error_max=0.00097775, vsl_error_max=0.00026499, vm_error_uv=977.75, vsl_error_uv=264.99, bias_delta_mv=0.534, bias_delta_uv=534, bias_mean_mv=798.28, settling_uv=0.5, unresolved_cells=0
line sf temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.87329, bias_min=0.87274, bias_start=0.87274, bias_settling=0.87274, vm_error_max=0.0010868, vsl_error_max=0.00035079, vm_error_uv=1086.8, vsl_error_uv=350.8, bias_delta_mv=0.5475, bias_delta_uv=547.5, bias_mean_mv=873.01, settling_uv=1.3, unresolved_cells=0
line sf temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72388, bias_min=0.72337, bias_start=0.72337, bias_settling=0.72335, vm_error_max=0.00091059, vsl_error_max=0.00013459, vm_error_uv=910.59, vsl_error_uv=134.59, bias_delta_mv=0.5105, bias_delta_uv=510.5, bias_mean_mv=723.62, settling_uv=16.4, unresolved_cells=0
line sf temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79861, bias_min=0.79809, bias_start=0.79809, bias_settling=0.79807, vm_error_max=0.0010225, vsl_error_max=0.00015343, vm_error_uv=1022.5, vsl_error_uv=153.43, bias_delta_mv=0.5216, bias_delta_uv=521.6, bias_mean_mv=798.35, settling_uv=14.2, unresolved_cells=0
line fs temp=-40 trim_sl=0.0 trim_vm=0.0: bias_max=0.79385, bias_min=0.79292, bias_start=0.79292, bias_settling=0.79294, vm_error_max=0.0034941, vsl_error_max=0.0027235, vm_error_uv=3494.1, vsl_error_uv=2723.5, bias_delta_mv=0.9213, bias_delta_uv=921.3, bias_mean_mv=793.38, settling_uv=14.6, unresolved_cells=0
line fs temp=-40 trim_sl=0.0 trim_vm=15.0: bias_max=0.86861, bias_min=0.86764, bias_start=0.86764, bias_settling=0.86765, vm_error_max=0.0036408, vsl_error_max=0.0027818, vm_error_uv=3640.8, vsl_error_uv=2781.8, bias_delta_mv=0.9701, bias_delta_uv=970.1, bias_mean_mv=868.13, settling_uv=14.2, unresolved_cells=0
line fs temp=-40 trim_sl=15.0 trim_vm=0.0: bias_max=0.71911, bias_min=0.71825, bias_start=0.71825, bias_settling=0.71825, vm_error_max=0.0034447, vsl_error_max=0.0025215, vm_error_uv=3444.7, vsl_error_uv=2521.5, bias_delta_mv=0.8614, bias_delta_uv=861.4, bias_mean_mv=718.68, settling_uv=2.3, unresolved_cells=0
line fs temp=-40 trim_sl=15.0 trim_vm=15.0: bias_max=0.79387, bias_min=0.79296, bias_start=0.79296, bias_settling=0.79297, vm_error_max=0.0035935, vsl_error_max=0.0025829, vm_error_uv=3593.5, vsl_error_uv=2582.9, bias_delta_mv=0.9059, bias_delta_uv=905.9, bias_mean_mv=793.42, settling_uv=2.8, unresolved_cells=0
line fs temp=27 trim_sl=0.0 trim_vm=0.0: bias_max=0.79486, bias_min=0.794, bias_start=0.794, bias_settling=0.79402, vm_error_max=0.002938, vsl_error_max=0.0022241, vm_error_uv=2938, vsl_error_uv=2224.1, bias_delta_mv=0.8569, bias_delta_uv=856.9, bias_mean_mv=794.43, settling_uv=11.5, unresolved_cells=0
line fs temp=27 trim_sl=0.0 trim_vm=15.0: bias_max=0.86961, bias_min=0.86873, bias_start=0.86873, bias_settling=0.86874, vm_error_max=0.0030534, vsl_error_max=0.0023088, vm_error_uv=3053.4, vsl_error_uv=2308.8, bias_delta_mv=0.887, bias_delta_uv=887, bias_mean_mv=869.17, settling_uv=11.5, unresolved_cells=0
line fs temp=27 trim_sl=15.0 trim_vm=0.0: bias_max=0.72021, bias_min=0.71945, bias_start=0.71945, bias_settling=0.71945, vm_error_max=0.0028811, vsl_error_max=0.0019065, vm_error_uv=2881.1, vsl_error_uv=1906.5, bias_delta_mv=0.7508, bias_delta_uv=750.8, bias_mean_mv=719.83, settling_uv=5.7, unresolved_cells=0
line fs temp=27 trim_sl=15.0 trim_vm=15.0: bias_max=0.79495, bias_min=0.79418, bias_start=0.79418, bias_settling=0.79417, vm_error_max=0.0029998, vsl_error_max=0.0019879, vm_error_uv=2999.8, vsl_error_uv=1987.9, bias_delta_mv=0.773, bias_delta_uv=773, bias_mean_mv=794.56, settling_uv=4.2, unresolved_cells=0
line fs temp=125 trim_sl=0.0 trim_vm=0.0: bias_max=0.79478, bias_min=0.79386, bias_start=0.79386, bias_settling=0.79387, vm_error_max=0.0040729, vsl_error_max=0.0012742, vm_error_uv=4072.9, vsl_error_uv=1274.2, bias_delta_mv=0.9223, bias_delta_uv=922.3, bias_mean_mv=794.32, settling_uv=5.4, unresolved_cells=0
line fs temp=125 trim_sl=0.0 trim_vm=15.0: bias_max=0.86951, bias_min=0.86855, bias_start=0.86855, bias_settling=0.86856, vm_error_max=0.0041595, vsl_error_max=0.001424, vm_error_uv=4159.5, vsl_error_uv=1424, bias_delta_mv=0.9634, bias_delta_uv=963.4, bias_mean_mv=869.03, settling_uv=6.1, unresolved_cells=0
line fs temp=125 trim_sl=15.0 trim_vm=0.0: bias_max=0.72023, bias_min=0.7195, bias_start=0.7195, bias_settling=0.71949, vm_error_max=0.0040045, vsl_error_max=0.00078169, vm_error_uv=4004.5, vsl_error_uv=781.69, bias_delta_mv=0.7262, bias_delta_uv=726.2, bias_mean_mv=719.86, settling_uv=15.9, unresolved_cells=0
line fs temp=125 trim_sl=15.0 trim_vm=15.0: bias_max=0.79496, bias_min=0.79422, bias_start=0.79422, bias_settling=0.7942, vm_error_max=0.0040959, vsl_error_max=0.00089483, vm_error_uv=4095.9, vsl_error_uv=894.83, bias_delta_mv=0.7396, bias_delta_uv=739.6, bias_mean_mv=794.59, settling_uv=13.7, unresolved_cells=0
row line_regulation, met on the schematic: 1.2969 mV (at most 20) at sf temp=-40 trim_sl=0.0 trim_vm=15.0; 60 values from 0.5105 to 1.2969
row line_array_written, met on the schematic: 0 cells (at most 0) at tt temp=-40 trim_sl=0.0 trim_vm=0.0; 60 values from 0 to 0
row line_regulation_uv, met on the schematic: 1296.9 uV (at most 20000) at sf temp=-40 trim_sl=0.0 trim_vm=15.0; 60 values from 510.5 to 1296.9
row vm_hot_error, met on the schematic: 2776.24 uV (at most 3000) at ff temp=125 trim_sl=0.0 trim_vm=15.0; 4 values from 2601.5 to 2776.2
row vsl_hot_error, met on the schematic: 403.898 uV (at most 3000) at ff temp=125 trim_sl=0.0 trim_vm=15.0; 4 values from 131.03 to 403.9
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.line/spec
# exit status 0, 1532 s wall
