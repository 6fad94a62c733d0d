# corner_crossings.txt written by scripts/record_run.sh on 2026-12-23
# commit: 0d8ccb3 with uncommitted changes
# host: 8 cores
$ signoff sim -j 3 signoff/crossings/zebret.toml startup line snm --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
line ss_cold_low temp=-40: bias_max=0.79497, bias_min=0.7941, bias_start=0.7941, bias_settling=0.79412, vm_error_max=0.0026407, vsl_error_max=0.0023692, vm_error_mv=2.6407, vsl_error_mv=2.3693, bias_delta_mv=0.8649, bias_mean_mv=794.53, settling_uv=14.8, unresolved_cells=0
line ss_cold_low temp=27: bias_max=0.79611, bias_min=0.79545, bias_start=0.79545, bias_settling=0.79547, vm_error_max=0.0019168, vsl_error_max=0.0017651, vm_error_mv=1.9168, vsl_error_mv=1.7651, bias_delta_mv=0.6552, bias_mean_mv=795.78, settling_uv=16.2, unresolved_cells=0
line ss_cold_low temp=125: bias_max=0.79784, bias_min=0.79734, bias_start=0.79734, bias_settling=0.79736, vm_error_max=0.0011972, vsl_error_max=0.00065408, vm_error_mv=1.1972, vsl_error_mv=0.65408, bias_delta_mv=0.4999, bias_mean_mv=797.59, settling_uv=21.8, unresolved_cells=0
line ff_hot_low temp=-40: bias_max=0.79464, bias_min=0.79374, bias_start=0.79374, bias_settling=0.79375, vm_error_max=0.0035226, vsl_error_max=0.0019074, vm_error_mv=3.5226, vsl_error_mv=1.9074, bias_delta_mv=0.9045, bias_mean_mv=794.19, settling_uv=14.2, unresolved_cells=0
line ff_hot_low temp=27: bias_max=0.79578, bias_min=0.79506, bias_start=0.79506, bias_settling=0.79508, vm_error_max=0.0028198, vsl_error_max=0.0013123, vm_error_mv=2.8198, vsl_error_mv=1.3122, bias_delta_mv=0.7219, bias_mean_mv=795.42, settling_uv=16.4, unresolved_cells=0
line ff_hot_low temp=125: bias_max=0.79682, bias_min=0.79621, bias_start=0.79621, bias_settling=0.79623, vm_error_max=0.0028403, vsl_error_max=0.00021024, vm_error_mv=2.8403, vsl_error_mv=0.21024, bias_delta_mv=0.6049, bias_mean_mv=796.51, settling_uv=20.3, unresolved_cells=256
line sf_cold_low temp=-40: bias_max=0.79551, bias_min=0.79448, bias_start=0.79448, bias_settling=0.79449, vm_error_max=0.0027619, vsl_error_max=0.0019005, vm_error_mv=2.7619, vsl_error_mv=1.9005, bias_delta_mv=1.0364, bias_mean_mv=795, settling_uv=15.4, unresolved_cells=0
line sf_cold_low temp=27: bias_max=0.79673, bias_min=0.79604, bias_start=0.79604, bias_settling=0.79605, vm_error_max=0.0018535, vsl_error_max=0.0012707, vm_error_mv=1.8535, vsl_error_mv=1.2707, bias_delta_mv=0.6928, bias_mean_mv=796.38, settling_uv=15.6, unresolved_cells=0
line sf_cold_low temp=125: bias_max=0.79855, bias_min=0.79805, bias_start=0.79805, bias_settling=0.79807, vm_error_max=0.001013, vsl_error_max=0.00017031, vm_error_mv=1.013, vsl_error_mv=0.17031, bias_delta_mv=0.4963, bias_mean_mv=798.3, settling_uv=19.1, unresolved_cells=0
line fs_hot_high temp=-40: bias_max=0.79384, bias_min=0.79296, bias_start=0.79296, bias_settling=0.79298, vm_error_max=0.0035454, vsl_error_max=0.0026355, vm_error_mv=3.5454, vsl_error_mv=2.6355, bias_delta_mv=0.8782, bias_mean_mv=793.4, settling_uv=15.6, unresolved_cells=0
line fs_hot_high temp=27: bias_max=0.79489, bias_min=0.79412, bias_start=0.79412, bias_settling=0.79414, vm_error_max=0.0029713, vsl_error_max=0.0020688, vm_error_mv=2.9713, vsl_error_mv=2.0688, bias_delta_mv=0.7676, bias_mean_mv=794.51, settling_uv=17.6, unresolved_cells=0
line fs_hot_high temp=125: bias_max=0.79485, bias_min=0.7941, bias_start=0.7941, bias_settling=0.79412, vm_error_max=0.0040896, vsl_error_max=0.0010204, vm_error_mv=4.0896, vsl_error_mv=1.0204, bias_delta_mv=0.757, bias_mean_mv=794.48, settling_uv=24.4, unresolved_cells=0
line ff_rc_high temp=-40: bias_max=0.7948, bias_min=0.79383, bias_start=0.79383, bias_settling=0.79386, vm_error_max=0.0035507, vsl_error_max=0.0018894, vm_error_mv=3.5507, vsl_error_mv=1.8894, bias_delta_mv=0.9681, bias_mean_mv=794.31, settling_uv=32.7, unresolved_cells=0
line ff_rc_high temp=27: bias_max=0.79593, bias_min=0.79514, bias_start=0.79514, bias_settling=0.79517, vm_error_max=0.0028561, vsl_error_max=0.0012954, vm_error_mv=2.8561, vsl_error_mv=1.2954, bias_delta_mv=0.7889, bias_mean_mv=795.53, settling_uv=33.8, unresolved_cells=0
line ff_rc_high temp=125: bias_max=0.79686, bias_min=0.79618, bias_start=0.79618, bias_settling=0.79622, vm_error_max=0.0029659, vsl_error_max=0.00023146, vm_error_mv=2.9659, vsl_error_mv=0.23146, bias_delta_mv=0.6854, bias_mean_mv=796.52, settling_uv=38.9, unresolved_cells=0
line ss_rc_low temp=-40: bias_max=0.79478, bias_min=0.79396, bias_start=0.79396, bias_settling=0.79397, vm_error_max=0.0026112, vsl_error_max=0.0023924, vm_error_mv=2.6112, vsl_error_mv=2.3924, bias_delta_mv=0.8142, bias_mean_mv=794.37, settling_uv=4.3, unresolved_cells=0
line ss_rc_low temp=27: bias_max=0.79593, bias_min=0.79533, bias_start=0.79533, bias_settling=0.79533, vm_error_max=0.0018827, vsl_error_max=0.0017803, vm_error_mv=1.8827, vsl_error_mv=1.7803, bias_delta_mv=0.5992, bias_mean_mv=795.63, settling_uv=5.4, unresolved_cells=0
line ss_rc_low temp=125: bias_max=0.79768, bias_min=0.79725, bias_start=0.79725, bias_settling=0.79726, vm_error_max=0.0011509, vsl_error_max=0.00064826, vm_error_mv=1.1509, vsl_error_mv=0.64826, bias_delta_mv=0.4381, bias_mean_mv=797.47, settling_uv=8.4, unresolved_cells=0
snm ss_cold_low temp=-40 mismatch: lobe_upper=0.27017..0.33402(sigma 0.0132), lobe_lower=0.27855..0.33258(sigma 0.0123), hold_snm_mv=270.17..319.39(sigma 11.1)
snm ss_cold_low temp=125 mismatch: lobe_upper=0.31467..0.34452(sigma 0.00775), lobe_lower=0.31502..0.35378(sigma 0.00898), hold_snm_mv=314.67..332.58(sigma 4.83)
snm ff_hot_low temp=-40 mismatch: lobe_upper=0.29918..0.35372(sigma 0.0108), lobe_lower=0.31659..0.34845(sigma 0.00767), hold_snm_mv=299.18..341.86(sigma 7.86)
snm ff_hot_low temp=125 mismatch: lobe_upper=0.31252..0.34225(sigma 0.00775), lobe_lower=0.3132..0.35126(sigma 0.00885), hold_snm_mv=312.52..330.3(sigma 4.82)
snm sf_cold_low temp=-40 mismatch: lobe_upper=0.20754..0.27318(sigma 0.0137), lobe_lower=0.21728..0.27273(sigma 0.0125), hold_snm_mv=207.54..259.48(sigma 11.5)
snm sf_cold_low temp=125 mismatch: lobe_upper=0.28311..0.33401(sigma 0.0106), lobe_lower=0.30437..0.33523(sigma 0.00744), hold_snm_mv=283.11..328.09(sigma 7.53)
snm fs_hot_high temp=-40 mismatch: lobe_upper=0.30689..0.33976(sigma 0.00799), lobe_lower=0.30752..0.35846(sigma 0.011), hold_snm_mv=306.89..331.81(sigma 6.04)
snm fs_hot_high temp=125 mismatch: lobe_upper=0.26275..0.29722(sigma 0.0081), lobe_lower=0.26629..0.3212(sigma 0.0116), hold_snm_mv=262.75..291.64(sigma 6.42)
snm ff_rc_high temp=-40 mismatch: lobe_upper=0.29918..0.35372(sigma 0.0108), lobe_lower=0.31659..0.34845(sigma 0.00767), hold_snm_mv=299.18..341.86(sigma 7.86)
snm ff_rc_high temp=125 mismatch: lobe_upper=0.31252..0.34225(sigma 0.00775), lobe_lower=0.3132..0.35126(sigma 0.00885), hold_snm_mv=312.52..330.3(sigma 4.82)
snm ss_rc_low temp=-40 mismatch: lobe_upper=0.27017..0.33402(sigma 0.0132), lobe_lower=0.27855..0.33258(sigma 0.0123), hold_snm_mv=270.17..319.39(sigma 11.1)
snm ss_rc_low temp=125 mismatch: lobe_upper=0.31467..0.34452(sigma 0.00775), lobe_lower=0.31502..0.35378(sigma 0.00898), hold_snm_mv=314.67..332.58(sigma 4.83)
startup ss_cold_low temp=-40: t_enable=1.0525e-06, t_start=1.0706e-06, drop_final=0.05806, vm_final=1.0961, vsl_final=0.30275, start_us=0.018043, reference_mv=58.06, vm_final_mv=1096, vsl_final_mv=302.75
startup ss_cold_low temp=125: t_enable=1.0502e-06, t_start=1.0667e-06, drop_final=0.094743, vm_final=1.0975, vsl_final=0.30138, start_us=0.016487, reference_mv=94.743, vm_final_mv=1097.5, vsl_final_mv=301.38
startup ff_hot_low temp=-40: t_enable=1.0464e-06, t_start=1.0597e-06, drop_final=0.05788, vm_final=1.0952, vsl_final=0.30253, start_us=0.013326, reference_mv=57.88, vm_final_mv=1095.2, vsl_final_mv=302.53
startup ff_hot_low temp=125: t_enable=1.0482e-06, t_start=1.0601e-06, drop_final=0.093646, vm_final=1.0958, vsl_final=0.30126, start_us=0.011967, reference_mv=93.646, vm_final_mv=1095.8, vsl_final_mv=301.26
startup sf_cold_low temp=-40: t_enable=1.0419e-06, t_start=1.0574e-06, drop_final=0.057825, vm_final=1.0959, vsl_final=0.30227, start_us=0.015499, reference_mv=57.825, vm_final_mv=1095.9, vsl_final_mv=302.27
startup sf_cold_low temp=125: t_enable=1.0422e-06, t_start=1.0557e-06, drop_final=0.094633, vm_final=1.0977, vsl_final=0.30092, start_us=0.013505, reference_mv=94.633, vm_final_mv=1097.7, vsl_final_mv=300.92
startup fs_hot_high temp=-40: t_enable=1.05e-06, t_start=1.0588e-06, drop_final=0.060483, vm_final=1.0964, vsl_final=0.30188, start_us=0.008837, reference_mv=60.483, vm_final_mv=1096.4, vsl_final_mv=301.88
startup fs_hot_high temp=125: t_enable=1.0519e-06, t_start=1.0618e-06, drop_final=0.095129, vm_final=1.1227, vsl_final=0.29973, start_us=0.009916, reference_mv=95.129, vm_final_mv=1122.8, vsl_final_mv=299.73
startup ff_rc_high temp=-40: t_enable=1.0439e-06, t_start=1.0516e-06, drop_final=0.059755, vm_final=1.1532, vsl_final=0.30131, start_us=0.007724, reference_mv=59.755, vm_final_mv=1153.2, vsl_final_mv=301.31
startup ff_rc_high temp=125: t_enable=1.0458e-06, t_start=1.0543e-06, drop_final=0.095389, vm_final=1.1999, vsl_final=0.29971, start_us=0.008463, reference_mv=95.389, vm_final_mv=1199.9, vsl_final_mv=299.71
startup ss_rc_low temp=-40: t_enable=1.0525e-06, t_start=1.0703e-06, drop_final=0.058677, vm_final=1.0959, vsl_final=0.30232, start_us=0.017797, reference_mv=58.677, vm_final_mv=1095.9, vsl_final_mv=302.31
startup ss_rc_low temp=125: t_enable=1.0502e-06, t_start=1.0665e-06, drop_final=0.095363, vm_final=1.0975, vsl_final=0.30078, start_us=0.016297, reference_mv=95.363, vm_final_mv=1097.5, vsl_final_mv=300.78
snm ss_cold_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.17973..0.24726(sigma 0.0144), lobe_lower=0.18619..0.25076(sigma 0.0147), hold_snm_mv=179.73..233.1(sigma 12.5)
snm ss_cold_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.26379..0.29299(sigma 0.00766), lobe_lower=0.26298..0.3053(sigma 0.00953), hold_snm_mv=262.98..282.42(sigma 5.01)
snm ff_hot_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.23165..0.2927(sigma 0.0125), lobe_lower=0.2403..0.29035(sigma 0.0115), hold_snm_mv=231.65..277.67(sigma 10.3)
snm ff_hot_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.25989..0.28999(sigma 0.00765), lobe_lower=0.26065..0.30268(sigma 0.0095), hold_snm_mv=259.89..279.72(sigma 5)
snm sf_cold_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.1197..0.18755(sigma 0.0145), lobe_lower=0.1262..0.1919(sigma 0.0148), hold_snm_mv=119.7..173.21(sigma 12.6)
snm sf_cold_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.24192..0.29154(sigma 0.0102), lobe_lower=0.26148..0.29077(sigma 0.00731), hold_snm_mv=241.92..283.21(sigma 7.07)
snm fs_hot_high temp=-40 vm_level=0.97 mismatch: lobe_upper=0.25188..0.28293(sigma 0.00812), lobe_lower=0.24974..0.29694(sigma 0.0106), hold_snm_mv=249.74..272.17(sigma 5.89)
snm fs_hot_high temp=125 vm_level=0.97 mismatch: lobe_upper=0.20472..0.23913(sigma 0.00812), lobe_lower=0.20747..0.26385(sigma 0.0118), hold_snm_mv=204.72..233.58(sigma 6.53)
snm ff_rc_high temp=-40 vm_level=0.97 mismatch: lobe_upper=0.23165..0.2927(sigma 0.0125), lobe_lower=0.2403..0.29035(sigma 0.0115), hold_snm_mv=231.65..277.67(sigma 10.3)
snm ff_rc_high temp=125 vm_level=0.97 mismatch: lobe_upper=0.25989..0.28999(sigma 0.00765), lobe_lower=0.26065..0.30268(sigma 0.0095), hold_snm_mv=259.89..279.72(sigma 5)
snm ss_rc_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.17973..0.24726(sigma 0.0144), lobe_lower=0.18619..0.25076(sigma 0.0147), hold_snm_mv=179.73..233.1(sigma 12.5)
snm ss_rc_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.26379..0.29299(sigma 0.00766), lobe_lower=0.26298..0.3053(sigma 0.00953), hold_snm_mv=262.98..282.42(sigma 5.01)
row line_regulation, met on the schematic: 1.0364 mV (at most 20) at sf_cold_low temp=-40; 18 values from 0.4381 to 1.0364
row hold_snm, met on the schematic: 207.5405 mV (at least 80) at sf_cold_low temp=-40 sample 18; 480 values from 207.54 to 341.86
row bias_startup, met on the schematic: 0.018043 us (at most 1) at ss_cold_low temp=-40; 12 values from 0.007724 to 0.018043
row line_array_written, missed on the schematic: 256 cells (at most 0) at ff_hot_low temp=125; 18 values from 0 to 256, 1 outside
row vm_hot_error, missed on the schematic: 4.0896 mV (at most 3) at fs_hot_high temp=125; 6 values from 1.013 to 4.0896, 1 outside
row vsl_hot_error, met on the schematic: 1.02042 mV (at most 3) at fs_hot_high temp=125; 6 values from 0.17031 to 1.0204
row bias_reference, met on the schematic: 57.8248 mV (at least 45, at most 130) at sf_cold_low temp=-40; 12 values from 57.825 to 95.389
row startup_vm, missed on the schematic: 1199.92 mV (at least 1060, at most 1140) at ff_rc_high temp=125; 12 values from 1095.2 to 1199.9, 2 outside
row startup_vsl, met on the schematic: 302.751 mV (at least 260, at most 340) at ss_cold_low temp=-40; 12 values from 299.71 to 302.75
row hold_snm_floor, met on the schematic: 119.6968 mV (at least 80) at sf_cold_low temp=-40 vm_level=0.97 sample 18; 480 values from 119.7 to 283.21
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, footer_regulator, header_regulator, bitcell and 1 more; runs in build/signoff/zebret.sim.startup+line+snm/spec
# exit status 1, 348 s wall
$ signoff sim -j 3 signoff/crossings/zebret.toml stability --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
stability ss_cold_low iload=0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 19 more; see build/signoff/zebret.sim.stability/spec/stability/ss_cold_low_iload_0/run.log
stability ss_cold_low iload=2e-05: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 19 more; see build/signoff/zebret.sim.stability/spec/stability/ss_cold_low_iload_2e-05/run.log
stability ff_hot_low iload=0: footer_ota_out_v=0.43571, footer_pass_vds_v=0.30179, header_ota_out_v=1.0119, header_pass_vds_v=0.52514, vm_v=1.0949, vsl_v=0.30179, unresolved_cells=256, footer_ugf=2.5949e+05, footer_phase=-91.583, footer_pm_deg=88.416, footer_ugf_mhz=0.25949, header_ugf=2.8457e+06, header_phase=-83.658, header_pm_deg=96.342, header_ugf_mhz=2.8457
stability ff_hot_low iload=2e-05: footer_ota_out_v=0.48421, footer_pass_vds_v=0.30293, header_ota_out_v=0.94682, header_pass_vds_v=0.52628, vm_v=1.0937, vsl_v=0.30293, unresolved_cells=0, footer_ugf=3.7833e+05, footer_phase=-93.211, footer_pm_deg=86.788, footer_ugf_mhz=0.37833, header_ugf=4.1879e+06, header_phase=-78.952, header_pm_deg=101.05, header_ugf_mhz=4.1879
stability sf_cold_low iload=0: footer_ota_out_v=0.53619, footer_pass_vds_v=0.30157, header_ota_out_v=0.62838, header_pass_vds_v=0.52419, vm_v=1.0958, vsl_v=0.30157, unresolved_cells=0, footer_ugf=3.3912e+05, footer_phase=-97.887, footer_pm_deg=82.113, footer_ugf_mhz=0.33912, header_ugf=2.9487e+06, header_phase=-100.3, header_pm_deg=79.701, header_ugf_mhz=2.9487
stability sf_cold_low iload=2e-05: footer_ota_out_v=0.61957, footer_pass_vds_v=0.3029, header_ota_out_v=0.51014, header_pass_vds_v=0.52913, vm_v=1.0909, vsl_v=0.3029, unresolved_cells=256, footer_ugf=4.0452e+05, footer_phase=-93.134, footer_pm_deg=86.866, footer_ugf_mhz=0.40452, header_ugf=5.4095e+06, header_phase=-67.592, header_pm_deg=112.41, header_ugf_mhz=5.4095
stability fs_hot_high iload=0: footer_ota_out_v=0.51033, footer_pass_vds_v=0.3025, header_ota_out_v=1.4207, header_pass_vds_v=0.88589, vm_v=1.0941, vsl_v=0.3025, unresolved_cells=256, footer_ugf=2.6678e+05, footer_phase=-91.875, footer_pm_deg=88.125, footer_ugf_mhz=0.26678, header_ugf=2.8471e+06, header_phase=-86.161, header_pm_deg=93.839, header_ugf_mhz=2.8471
stability fs_hot_high iload=2e-05: footer_ota_out_v=0.56487, footer_pass_vds_v=0.30591, header_ota_out_v=1.3472, header_pass_vds_v=0.88943, vm_v=1.0906, vsl_v=0.30591, unresolved_cells=0, footer_ugf=3.9183e+05, footer_phase=-93.489, footer_pm_deg=86.511, footer_ugf_mhz=0.39183, header_ugf=4.2056e+06, header_phase=-80.514, header_pm_deg=99.486, header_ugf_mhz=4.2056
stability ff_rc_high iload=0: footer_ota_out_v=0.43455, footer_pass_vds_v=0.30173, header_ota_out_v=1.3841, header_pass_vds_v=0.88479, vm_v=1.0952, vsl_v=0.30173, unresolved_cells=256, footer_ugf=2.4681e+05, footer_phase=-99.772, footer_pm_deg=80.228, footer_ugf_mhz=0.24681, header_ugf=1.9843e+06, header_phase=-113, header_pm_deg=67.005, header_ugf_mhz=1.9843
stability ff_rc_high iload=2e-05: footer_ota_out_v=0.48376, footer_pass_vds_v=0.30295, header_ota_out_v=1.3177, header_pass_vds_v=0.88614, vm_v=1.0939, vsl_v=0.30295, unresolved_cells=0, footer_ugf=3.2481e+05, footer_phase=-92.233, footer_pm_deg=87.767, footer_ugf_mhz=0.32481, header_ugf=3.7225e+06, header_phase=-73.509, header_pm_deg=106.49, header_ugf_mhz=3.7225
stability ss_rc_low iload=0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/signoff/zebret.sim.stability/spec/stability/ss_rc_low_iload_0/run.log
stability ss_rc_low iload=2e-05: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/signoff/zebret.sim.stability/spec/stability/ss_rc_low_iload_2e-05/run.log
row footer_phase_margin, not measured: 4 of 12 runs gave no value: at ss_cold_low iload=0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 19 more; see build/signoff/zebret.sim.stability/spec/stability/ss_cold_low_iload_0/run.log
row header_phase_margin, not measured: 4 of 12 runs gave no value: at ss_cold_low iload=0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 19 more; see build/signoff/zebret.sim.stability/spec/stability/ss_cold_low_iload_0/run.log
row stability_array_written, not measured: 4 of 12 runs gave no value: at ss_cold_low iload=0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 19 more; see build/signoff/zebret.sim.stability/spec/stability/ss_cold_low_iload_0/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, footer_regulator, header_regulator, bitcell and 1 more; runs in build/signoff/zebret.sim.stability/spec
# exit status 1, 2191 s wall
$ signoff sim -j 3 signoff/crossings/zebret.toml array_rw --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
# stopped here at 16:08 UTC to free the machine for CI; the array_rw command did not finish
