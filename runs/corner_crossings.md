# Corner crossings

Every bench of the crossings configuration was run at the six crossings on
the final circuits (the header and footer after their repairs) on 2026-12-24
and 25. The first record below holds the stability bench as committed in
3ab5b82, whose start is chosen by the load current; the second holds `make
corner-crossings RUN_JOBS=4` at dd6c6b1, whose startup, line, snm and
array_rw runs stand (those benches and every circuit are the same at
3ab5b82), but whose stability runs used a 32 us start at both loads, which
failed at ff_rc_high with the bleed alone; they are kept as the record of
that trial (runs/stability_start_trials.md).

## Both margins at every crossing

The phase margin is the worse of the 5 and 20 pF pin loads, and so is the
gain margin; read from the run logs of the first record below.

| Crossing | iload | Start | Unresolved cells | VM | VSL | Header PM | Footer PM | Header GM | Footer GM |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0 | 16 us | 0 | 1.0961 V | 0.2999 V | 68.93 deg | 73.28 deg | 32.0 dB | 31.8 dB |
| ff_hot_low | 2e-05 | 32 us | 0 | 1.0942 V | 0.3029 V | 112.38 deg | 85.30 deg | 16.1 dB | 32.5 dB |
| ff_rc_high | 0 | 16 us | 0 | 1.0962 V | 0.3001 V | 72.71 deg | 74.10 deg | 31.3 dB | 33.7 dB |
| ff_rc_high | 2e-05 | 32 us | 0 | 1.0932 V | 0.3033 V | 116.52 deg | 86.32 deg | 15.7 dB | 32.8 dB |
| fs_hot_high | 0 | 16 us | 0 | 1.0951 V | 0.3006 V | 67.93 deg | 72.46 deg | 31.1 dB | 31.0 dB |
| fs_hot_high | 2e-05 | 32 us | 0 | 1.0907 V | 0.3135 V | 98.87 deg | 85.57 deg | 18.1 dB | 30.9 dB |
| sf_cold_low | 0 | 16 us | 0 | 1.0961 V | 0.3016 V | 86.06 deg | 77.25 deg | 26.6 dB | 38.4 dB |
| sf_cold_low | 2e-05 | 32 us | 0 | 1.0902 V | 0.3030 V | 122.89 deg | 85.08 deg | 15.8 dB | 38.5 dB |
| ss_cold_low | 0 | 16 us | 0 | 1.0962 V | 0.3020 V | 81.19 deg | 76.78 deg | 26.5 dB | 38.1 dB |
| ss_cold_low | 2e-05 | 32 us | 0 | 1.0951 V | 0.3028 V | 119.10 deg | 84.57 deg | 11.6 dB | 39.3 dB |
| ss_rc_low | 0 | 16 us | 0 | 1.0960 V | 0.3020 V | 77.66 deg | 75.57 deg | 26.9 dB | 36.3 dB |
| ss_rc_low | 2e-05 | 32 us | 0 | 1.0938 V | 0.3032 V | 115.08 deg | 83.42 deg | 12.1 dB | 38.3 dB |

Both margins were measured at every crossing and load, with no cell
unresolved. The header's least phase margin is 67.93 deg and the footer's
72.46 deg, both at fs_hot_high with the bleed alone; the least gain margin is
11.6 dB (header, ss_cold_low, 20 uA).

At the crossings every row of startup, line, snm and array_rw is met but
vm_hot_error: VM stands 4.08 mV below its tap at fs_hot_high, 125 C, against
3 mV, after five recorded attempts (runs/vm_hot_error_crossing.md).

## Stability, start chosen by the load current

# cross_stab_record.md written by scripts/record_run.sh on 2026-12-25
# commit: 3ab5b82
# host: 8 cores
$ signoff sim -j 3 signoff/crossings/zebret.toml stability --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low --out build/scratch/runs/cross_stab3
stability ss_cold_low iload=0: start_us=16, footer_ota_out_v=0.61278, footer_pass_vds_v=0.30205, header_ota_out_v=0.66462, header_pass_vds_v=0.52385, vm_v=1.0961, vsl_v=0.30205, unresolved_cells=0, footer_ugf_20p=3.0217e+05, footer_phase_20p=-99.877, header_ugf_20p=2.3275e+06, header_phase_20p=-97.7, footer_ugf_5p=3.2215e+05, footer_phase_5p=-103.22, header_ugf_5p=2.3263e+06, header_phase_5p=-98.81, footer_pm_deg=76.776, header_pm_deg=81.19, footer_gm_db=38.127, header_gm_db=26.548, footer_pm_20p_deg=80.123, footer_pm_5p_deg=76.776, header_pm_20p_deg=82.3, header_pm_5p_deg=81.19, footer_ugf_mhz=0.30217, header_ugf_mhz=2.3275, header_ugf_5p_mhz=2.3263
stability ss_cold_low iload=2e-05: start_us=32, footer_ota_out_v=0.69505, footer_pass_vds_v=0.30282, header_ota_out_v=0.55048, header_pass_vds_v=0.52492, vm_v=1.0951, vsl_v=0.30282, unresolved_cells=0, footer_ugf_20p=3.6629e+05, footer_phase_20p=-95.047, header_ugf_20p=5.518e+06, header_phase_20p=-60.905, footer_ugf_5p=3.6882e+05, footer_phase_5p=-95.425, header_ugf_5p=5.6877e+06, header_phase_5p=-60.751, footer_pm_deg=84.575, header_pm_deg=119.09, footer_gm_db=39.267, header_gm_db=11.61, footer_pm_20p_deg=84.953, footer_pm_5p_deg=84.575, header_pm_20p_deg=119.09, header_pm_5p_deg=119.25, footer_ugf_mhz=0.36629, header_ugf_mhz=5.518, header_ugf_5p_mhz=5.6877
stability ff_hot_low iload=0: start_us=16, footer_ota_out_v=0.34129, footer_pass_vds_v=0.2999, header_ota_out_v=1.1321, header_pass_vds_v=0.52389, vm_v=1.0961, vsl_v=0.2999, unresolved_cells=0, footer_ugf_20p=2.6329e+05, footer_phase_20p=-101.61, header_ugf_20p=1.8034e+06, header_phase_20p=-109.72, footer_ugf_5p=2.8607e+05, footer_phase_5p=-106.72, header_ugf_5p=1.7942e+06, header_phase_5p=-111.06, footer_pm_deg=73.277, header_pm_deg=68.935, footer_gm_db=31.769, header_gm_db=32.022, footer_pm_20p_deg=78.393, footer_pm_5p_deg=73.277, header_pm_20p_deg=70.278, header_pm_5p_deg=68.935, footer_ugf_mhz=0.26329, header_ugf_mhz=1.8034, header_ugf_5p_mhz=1.7942
stability ff_hot_low iload=2e-05: start_us=32, footer_ota_out_v=0.48424, footer_pass_vds_v=0.30293, header_ota_out_v=0.94762, header_pass_vds_v=0.52581, vm_v=1.0942, vsl_v=0.30293, unresolved_cells=0, footer_ugf_20p=3.5292e+05, footer_phase_20p=-94.199, header_ugf_20p=4.8695e+06, header_phase_20p=-67.524, footer_ugf_5p=3.5603e+05, footer_phase_5p=-94.698, header_ugf_5p=4.8717e+06, header_phase_5p=-67.617, footer_pm_deg=85.302, header_pm_deg=112.38, footer_gm_db=32.5, header_gm_db=16.109, footer_pm_20p_deg=85.801, footer_pm_5p_deg=85.302, header_pm_20p_deg=112.48, header_pm_5p_deg=112.38, footer_ugf_mhz=0.35292, header_ugf_mhz=4.8695, header_ugf_5p_mhz=4.8717
stability sf_cold_low iload=0: start_us=16, footer_ota_out_v=0.53618, footer_pass_vds_v=0.3016, header_ota_out_v=0.62972, header_pass_vds_v=0.52392, vm_v=1.0961, vsl_v=0.3016, unresolved_cells=0, footer_ugf_20p=3.161e+05, footer_phase_20p=-99.462, header_ugf_20p=2.3738e+06, header_phase_20p=-92.874, footer_ugf_5p=3.3316e+05, footer_phase_5p=-102.75, header_ugf_5p=2.3676e+06, header_phase_5p=-93.943, footer_pm_deg=77.255, header_pm_deg=86.057, footer_gm_db=38.423, header_gm_db=26.602, footer_pm_20p_deg=80.538, footer_pm_5p_deg=77.255, header_pm_20p_deg=87.126, header_pm_5p_deg=86.057, footer_ugf_mhz=0.3161, header_ugf_mhz=2.3738, header_ugf_5p_mhz=2.3676
stability sf_cold_low iload=2e-05: start_us=32, footer_ota_out_v=0.61969, footer_pass_vds_v=0.30301, header_ota_out_v=0.51067, header_pass_vds_v=0.5298, vm_v=1.0902, vsl_v=0.30301, unresolved_cells=0, footer_ugf_20p=3.8112e+05, footer_phase_20p=-94.387, header_ugf_20p=6.6644e+06, header_phase_20p=-56.511, footer_ugf_5p=3.8469e+05, footer_phase_5p=-94.925, header_ugf_5p=6.676e+06, header_phase_5p=-57.109, footer_pm_deg=85.075, header_pm_deg=122.89, footer_gm_db=38.46, header_gm_db=15.775, footer_pm_20p_deg=85.613, footer_pm_5p_deg=85.075, header_pm_20p_deg=123.49, header_pm_5p_deg=122.89, footer_ugf_mhz=0.38112, header_ugf_mhz=6.6644, header_ugf_5p_mhz=6.676
stability fs_hot_high iload=0: start_us=16, footer_ota_out_v=0.42548, footer_pass_vds_v=0.30057, header_ota_out_v=1.5296, header_pass_vds_v=0.88486, vm_v=1.0951, vsl_v=0.30057, unresolved_cells=0, footer_ugf_20p=2.7258e+05, footer_phase_20p=-102.28, header_ugf_20p=1.844e+06, header_phase_20p=-110.7, footer_ugf_5p=2.9606e+05, footer_phase_5p=-107.54, header_ugf_5p=1.8343e+06, header_phase_5p=-112.07, footer_pm_deg=72.463, header_pm_deg=67.93, footer_gm_db=30.969, header_gm_db=31.062, footer_pm_20p_deg=77.717, footer_pm_5p_deg=72.463, header_pm_20p_deg=69.301, header_pm_5p_deg=67.93, footer_ugf_mhz=0.27258, header_ugf_mhz=1.844, header_ugf_5p_mhz=1.8343
stability fs_hot_high iload=2e-05: start_us=32, footer_ota_out_v=0.63292, footer_pass_vds_v=0.31348, header_ota_out_v=1.2502, header_pass_vds_v=0.88933, vm_v=1.0907, vsl_v=0.31348, unresolved_cells=0, footer_ugf_20p=3.7609e+05, footer_phase_20p=-93.067, header_ugf_20p=4.8795e+06, header_phase_20p=-55.668, footer_ugf_5p=3.2784e+05, footer_phase_5p=-94.432, header_ugf_5p=4.5836e+05, header_phase_5p=-81.125, footer_pm_deg=85.568, header_pm_deg=98.875, footer_gm_db=30.926, header_gm_db=18.058, footer_pm_20p_deg=86.933, footer_pm_5p_deg=85.568, header_pm_20p_deg=124.33, header_pm_5p_deg=98.875, footer_ugf_mhz=0.37609, header_ugf_mhz=4.8795, header_ugf_5p_mhz=0.45836
stability ff_rc_high iload=0: start_us=16, footer_ota_out_v=0.33414, footer_pass_vds_v=0.30007, header_ota_out_v=1.5116, header_pass_vds_v=0.88379, vm_v=1.0962, vsl_v=0.30007, unresolved_cells=0, footer_ugf_20p=2.2807e+05, footer_phase_20p=-100.99, header_ugf_20p=1.5857e+06, header_phase_20p=-105.45, footer_ugf_5p=2.479e+05, footer_phase_5p=-105.9, header_ugf_5p=1.5548e+06, header_phase_5p=-107.29, footer_pm_deg=74.096, header_pm_deg=72.706, footer_gm_db=33.652, header_gm_db=31.32, footer_pm_20p_deg=79.014, footer_pm_5p_deg=74.096, header_pm_20p_deg=74.549, header_pm_5p_deg=72.706, footer_ugf_mhz=0.22807, header_ugf_mhz=1.5857, header_ugf_5p_mhz=1.5548
stability ff_rc_high iload=2e-05: start_us=32, footer_ota_out_v=0.48293, footer_pass_vds_v=0.30327, header_ota_out_v=1.3183, header_pass_vds_v=0.88676, vm_v=1.0932, vsl_v=0.30327, unresolved_cells=0, footer_ugf_20p=3.0497e+05, footer_phase_20p=-93.234, header_ugf_20p=4.8762e+06, header_phase_20p=-63.342, footer_ugf_5p=3.0765e+05, footer_phase_5p=-93.682, header_ugf_5p=4.7683e+06, header_phase_5p=-63.483, footer_pm_deg=86.318, header_pm_deg=116.52, footer_gm_db=32.758, header_gm_db=15.735, footer_pm_20p_deg=86.766, footer_pm_5p_deg=86.318, header_pm_20p_deg=116.66, header_pm_5p_deg=116.52, footer_ugf_mhz=0.30497, header_ugf_mhz=4.8762, header_ugf_5p_mhz=4.7683
stability ss_rc_low iload=0: start_us=16, footer_ota_out_v=0.61801, footer_pass_vds_v=0.30202, header_ota_out_v=0.65678, header_pass_vds_v=0.52401, vm_v=1.096, vsl_v=0.30202, unresolved_cells=0, footer_ugf_20p=3.8519e+05, footer_phase_20p=-100.85, header_ugf_20p=2.9069e+06, header_phase_20p=-101.35, footer_ugf_5p=4.0892e+05, footer_phase_5p=-104.43, header_ugf_5p=2.8977e+06, header_phase_5p=-102.34, footer_pm_deg=75.57, header_pm_deg=77.663, footer_gm_db=36.28, header_gm_db=26.897, footer_pm_20p_deg=79.152, footer_pm_5p_deg=75.57, header_pm_20p_deg=78.653, header_pm_5p_deg=77.663, footer_ugf_mhz=0.38519, header_ugf_mhz=2.9069, header_ugf_5p_mhz=2.8977
stability ss_rc_low iload=2e-05: start_us=32, footer_ota_out_v=0.69541, footer_pass_vds_v=0.3032, header_ota_out_v=0.54696, header_pass_vds_v=0.5262, vm_v=1.0938, vsl_v=0.3032, unresolved_cells=0, footer_ugf_20p=4.6698e+05, footer_phase_20p=-96.106, header_ugf_20p=6.4898e+06, header_phase_20p=-64.842, footer_ugf_5p=4.709e+05, footer_phase_5p=-96.582, header_ugf_5p=6.4924e+06, header_phase_5p=-64.923, footer_pm_deg=83.418, header_pm_deg=115.08, footer_gm_db=38.282, header_gm_db=12.107, footer_pm_20p_deg=83.894, footer_pm_5p_deg=83.418, header_pm_20p_deg=115.16, header_pm_5p_deg=115.08, footer_ugf_mhz=0.46698, header_ugf_mhz=6.4898, header_ugf_5p_mhz=6.4924
row footer_phase_margin, met on the schematic: 72.4625 deg (at least 50) at fs_hot_high iload=0; 12 values from 72.463 to 86.318
row header_phase_margin, met on the schematic: 67.9297 deg (at least 50) at fs_hot_high iload=0; 12 values from 67.93 to 122.89
row stability_array_written, met on the schematic: 0 cells (at most 0) at ss_cold_low iload=0; 12 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/scratch/runs/cross_stab3/spec
# exit status 0, 760 s wall

## The other benches, and the 32 us stability trial

# corner_crossings.md written by scripts/record_run.sh on 2026-12-24
# commit: dd6c6b1
# host: 8 cores
$ signoff sim -j 4 signoff/crossings/zebret.toml startup line snm --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
line ss_cold_low temp=-40: bias_max=0.79512, bias_min=0.79411, bias_start=0.79411, bias_settling=0.79413, vm_error_max=0.002628, vsl_error_max=0.0023718, vm_error_uv=2628, vsl_error_uv=2371.8, bias_delta_mv=1.0064, bias_delta_uv=1006.4, bias_mean_mv=794.62, settling_uv=13.7, unresolved_cells=0
line ss_cold_low temp=27: bias_max=0.79626, bias_min=0.79546, bias_start=0.79546, bias_settling=0.79546, vm_error_max=0.0019045, vsl_error_max=0.0017799, vm_error_uv=1904.5, vsl_error_uv=1779.9, bias_delta_mv=0.8004, bias_delta_uv=800.4, bias_mean_mv=795.86, settling_uv=0.1, unresolved_cells=0
line ss_cold_low temp=125: bias_max=0.79799, bias_min=0.79734, bias_start=0.79734, bias_settling=0.79734, vm_error_max=0.0011833, vsl_error_max=0.00068286, vm_error_uv=1183.3, vsl_error_uv=682.86, bias_delta_mv=0.6456, bias_delta_uv=645.6, bias_mean_mv=797.67, settling_uv=4.8, unresolved_cells=0
line ff_hot_low temp=-40: bias_max=0.79479, bias_min=0.79373, bias_start=0.79373, bias_settling=0.79374, vm_error_max=0.0035214, vsl_error_max=0.0019179, vm_error_uv=3521.4, vsl_error_uv=1917.9, bias_delta_mv=1.0573, bias_delta_uv=1057.3, bias_mean_mv=794.26, settling_uv=3.8, unresolved_cells=0
line ff_hot_low temp=27: bias_max=0.79593, bias_min=0.79505, bias_start=0.79505, bias_settling=0.79505, vm_error_max=0.0028186, vsl_error_max=0.0013309, vm_error_uv=2818.6, vsl_error_uv=1330.9, bias_delta_mv=0.8774, bias_delta_uv=877.4, bias_mean_mv=795.49, settling_uv=4, unresolved_cells=0
line ff_hot_low temp=125: bias_max=0.79698, bias_min=0.79621, bias_start=0.79621, bias_settling=0.7962, vm_error_max=0.0028361, vsl_error_max=0.00022967, vm_error_uv=2836.1, vsl_error_uv=229.67, bias_delta_mv=0.7704, bias_delta_uv=770.4, bias_mean_mv=796.59, settling_uv=8.2, unresolved_cells=0
line sf_cold_low temp=-40: bias_max=0.79566, bias_min=0.79448, bias_start=0.79448, bias_settling=0.79448, vm_error_max=0.0027506, vsl_error_max=0.0019036, vm_error_uv=2750.6, vsl_error_uv=1903.6, bias_delta_mv=1.1822, bias_delta_uv=1182.2, bias_mean_mv=795.07, settling_uv=2.6, unresolved_cells=0
line sf_cold_low temp=27: bias_max=0.79688, bias_min=0.79604, bias_start=0.79604, bias_settling=0.79604, vm_error_max=0.0018416, vsl_error_max=0.0012959, vm_error_uv=1841.6, vsl_error_uv=1295.9, bias_delta_mv=0.8402, bias_delta_uv=840.2, bias_mean_mv=796.46, settling_uv=3.6, unresolved_cells=0
line sf_cold_low temp=125: bias_max=0.7987, bias_min=0.79805, bias_start=0.79805, bias_settling=0.79805, vm_error_max=0.001, vsl_error_max=0.00019837, vm_error_uv=1000, vsl_error_uv=198.37, bias_delta_mv=0.6453, bias_delta_uv=645.3, bias_mean_mv=798.38, settling_uv=8, unresolved_cells=0
line fs_hot_high temp=-40: bias_max=0.79399, bias_min=0.79296, bias_start=0.79296, bias_settling=0.79297, vm_error_max=0.003543, vsl_error_max=0.0026412, vm_error_uv=3543, vsl_error_uv=2641.2, bias_delta_mv=1.0291, bias_delta_uv=1029.1, bias_mean_mv=793.48, settling_uv=10.2, unresolved_cells=0
line fs_hot_high temp=27: bias_max=0.79504, bias_min=0.79412, bias_start=0.79412, bias_settling=0.79413, vm_error_max=0.002969, vsl_error_max=0.0020804, vm_error_uv=2968.9, vsl_error_uv=2080.4, bias_delta_mv=0.9156, bias_delta_uv=915.6, bias_mean_mv=794.58, settling_uv=3.9, unresolved_cells=0
line fs_hot_high temp=125: bias_max=0.79502, bias_min=0.7941, bias_start=0.7941, bias_settling=0.79409, vm_error_max=0.0040843, vsl_error_max=0.001036, vm_error_uv=4084.3, vsl_error_uv=1036, bias_delta_mv=0.9272, bias_delta_uv=927.2, bias_mean_mv=794.56, settling_uv=5.4, unresolved_cells=0
line ff_rc_high temp=-40: bias_max=0.79498, bias_min=0.79382, bias_start=0.79382, bias_settling=0.79383, vm_error_max=0.0035478, vsl_error_max=0.0019048, vm_error_uv=3547.8, vsl_error_uv=1904.8, bias_delta_mv=1.1562, bias_delta_uv=1156.2, bias_mean_mv=794.4, settling_uv=8.9, unresolved_cells=0
line ff_rc_high temp=27: bias_max=0.79611, bias_min=0.79512, bias_start=0.79512, bias_settling=0.79511, vm_error_max=0.0028535, vsl_error_max=0.0013243, vm_error_uv=2853.5, vsl_error_uv=1324.3, bias_delta_mv=0.9855, bias_delta_uv=985.5, bias_mean_mv=795.61, settling_uv=8.1, unresolved_cells=0
line ff_rc_high temp=125: bias_max=0.79706, bias_min=0.79616, bias_start=0.79616, bias_settling=0.79614, vm_error_max=0.0029595, vsl_error_max=0.00023944, vm_error_uv=2959.5, vsl_error_uv=239.44, bias_delta_mv=0.9018, bias_delta_uv=901.8, bias_mean_mv=796.61, settling_uv=23.3, unresolved_cells=0
line ss_rc_low temp=-40: bias_max=0.7949, bias_min=0.79397, bias_start=0.79397, bias_settling=0.79398, vm_error_max=0.0025986, vsl_error_max=0.002393, vm_error_uv=2598.6, vsl_error_uv=2393.1, bias_delta_mv=0.9263, bias_delta_uv=926.3, bias_mean_mv=794.44, settling_uv=4.9, unresolved_cells=0
line ss_rc_low temp=27: bias_max=0.79605, bias_min=0.79533, bias_start=0.79533, bias_settling=0.79533, vm_error_max=0.0018708, vsl_error_max=0.0017904, vm_error_uv=1870.8, vsl_error_uv=1790.4, bias_delta_mv=0.7126, bias_delta_uv=712.6, bias_mean_mv=795.69, settling_uv=0.7, unresolved_cells=0
line ss_rc_low temp=125: bias_max=0.79781, bias_min=0.79726, bias_start=0.79726, bias_settling=0.79725, vm_error_max=0.0011378, vsl_error_max=0.00067272, vm_error_uv=1137.8, vsl_error_uv=672.72, bias_delta_mv=0.5498, bias_delta_uv=549.8, bias_mean_mv=797.53, settling_uv=2.2, unresolved_cells=0
snm ss_cold_low temp=-40 mismatch: lobe_upper=0.27016..0.33402(sigma 0.0132), lobe_lower=0.27854..0.33254(sigma 0.0123), hold_snm_mv=270.16..319.37(sigma 11.1)
snm ss_cold_low temp=125 mismatch: lobe_upper=0.31461..0.34447(sigma 0.00775), lobe_lower=0.31501..0.35374(sigma 0.00897), hold_snm_mv=314.61..332.58(sigma 4.83)
snm ff_hot_low temp=-40 mismatch: lobe_upper=0.29916..0.35372(sigma 0.0108), lobe_lower=0.31658..0.34841(sigma 0.00768), hold_snm_mv=299.16..341.86(sigma 7.86)
snm ff_hot_low temp=125 mismatch: lobe_upper=0.31246..0.34223(sigma 0.00775), lobe_lower=0.31319..0.35124(sigma 0.00885), hold_snm_mv=312.46..330.3(sigma 4.82)
snm sf_cold_low temp=-40 mismatch: lobe_upper=0.20754..0.27318(sigma 0.0137), lobe_lower=0.21728..0.27273(sigma 0.0125), hold_snm_mv=207.54..259.48(sigma 11.5)
snm sf_cold_low temp=125 mismatch: lobe_upper=0.28311..0.33401(sigma 0.0106), lobe_lower=0.30437..0.33518(sigma 0.00744), hold_snm_mv=283.11..328.09(sigma 7.53)
snm fs_hot_high temp=-40 mismatch: lobe_upper=0.30689..0.33976(sigma 0.008), lobe_lower=0.30752..0.35844(sigma 0.011), hold_snm_mv=306.89..331.81(sigma 6.04)
snm fs_hot_high temp=125 mismatch: lobe_upper=0.26275..0.29722(sigma 0.0081), lobe_lower=0.26629..0.3212(sigma 0.0116), hold_snm_mv=262.75..291.64(sigma 6.42)
snm ff_rc_high temp=-40 mismatch: lobe_upper=0.29916..0.35372(sigma 0.0108), lobe_lower=0.31658..0.34841(sigma 0.00768), hold_snm_mv=299.16..341.86(sigma 7.86)
snm ff_rc_high temp=125 mismatch: lobe_upper=0.31246..0.34223(sigma 0.00775), lobe_lower=0.31319..0.35124(sigma 0.00885), hold_snm_mv=312.46..330.3(sigma 4.82)
snm ss_rc_low temp=-40 mismatch: lobe_upper=0.27016..0.33402(sigma 0.0132), lobe_lower=0.27854..0.33254(sigma 0.0123), hold_snm_mv=270.16..319.37(sigma 11.1)
snm ss_rc_low temp=125 mismatch: lobe_upper=0.31461..0.34447(sigma 0.00775), lobe_lower=0.31501..0.35374(sigma 0.00897), hold_snm_mv=314.61..332.58(sigma 4.83)
startup ss_cold_low temp=-40: t_enable=1.0538e-06, t_start=1.0729e-06, drop_final=0.058058, vm_final=1.0962, vsl_final=0.30206, start_us=0.019152, reference_mv=58.058, vm_final_mv=1096.2, vsl_final_mv=302.06
startup ss_cold_low temp=125: t_enable=1.0507e-06, t_start=1.068e-06, drop_final=0.094741, vm_final=1.0977, vsl_final=0.30036, start_us=0.017313, reference_mv=94.741, vm_final_mv=1097.7, vsl_final_mv=300.36
startup ff_hot_low temp=-40: t_enable=1.0471e-06, t_start=1.0611e-06, drop_final=0.057878, vm_final=1.0953, vsl_final=0.30162, start_us=0.014072, reference_mv=57.878, vm_final_mv=1095.3, vsl_final_mv=301.62
startup ff_hot_low temp=125: t_enable=1.0488e-06, t_start=1.0613e-06, drop_final=0.093645, vm_final=1.0961, vsl_final=0.29991, start_us=0.01243, reference_mv=93.645, vm_final_mv=1096.1, vsl_final_mv=299.91
startup sf_cold_low temp=-40: t_enable=1.0426e-06, t_start=1.0586e-06, drop_final=0.057823, vm_final=1.0961, vsl_final=0.3016, start_us=0.01596, reference_mv=57.823, vm_final_mv=1096.1, vsl_final_mv=301.6
startup sf_cold_low temp=125: t_enable=1.0429e-06, t_start=1.0568e-06, drop_final=0.094632, vm_final=1.0979, vsl_final=0.29987, start_us=0.013828, reference_mv=94.632, vm_final_mv=1097.9, vsl_final_mv=299.87
startup fs_hot_high temp=-40: t_enable=1.0504e-06, t_start=1.0599e-06, drop_final=0.060418, vm_final=1.0957, vsl_final=0.30218, start_us=0.009521, reference_mv=60.418, vm_final_mv=1095.7, vsl_final_mv=302.18
startup fs_hot_high temp=125: t_enable=1.0522e-06, t_start=1.0624e-06, drop_final=0.09514, vm_final=1.0951, vsl_final=0.30057, start_us=0.01018, reference_mv=95.14, vm_final_mv=1095.1, vsl_final_mv=300.57
startup ff_rc_high temp=-40: t_enable=1.0443e-06, t_start=1.0525e-06, drop_final=0.059774, vm_final=1.096, vsl_final=0.30156, start_us=0.008183, reference_mv=59.774, vm_final_mv=1096, vsl_final_mv=301.56
startup ff_rc_high temp=125: t_enable=1.0461e-06, t_start=1.0546e-06, drop_final=0.095417, vm_final=1.0964, vsl_final=0.29996, start_us=0.00853, reference_mv=95.417, vm_final_mv=1096.4, vsl_final_mv=299.96
startup ss_rc_low temp=-40: t_enable=1.0538e-06, t_start=1.0727e-06, drop_final=0.058675, vm_final=1.096, vsl_final=0.30202, start_us=0.01893, reference_mv=58.675, vm_final_mv=1096, vsl_final_mv=302.02
startup ss_rc_low temp=125: t_enable=1.0507e-06, t_start=1.0678e-06, drop_final=0.095362, vm_final=1.0976, vsl_final=0.3003, start_us=0.017149, reference_mv=95.362, vm_final_mv=1097.5, vsl_final_mv=300.3
snm ss_cold_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.17973..0.24726(sigma 0.0144), lobe_lower=0.18619..0.25074(sigma 0.0147), hold_snm_mv=179.73..233.1(sigma 12.5)
snm ss_cold_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.26379..0.29294(sigma 0.00766), lobe_lower=0.26298..0.30527(sigma 0.00953), hold_snm_mv=262.98..282.42(sigma 5.01)
snm ff_hot_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.23165..0.2927(sigma 0.0125), lobe_lower=0.24027..0.29033(sigma 0.0115), hold_snm_mv=231.65..277.65(sigma 10.3)
snm ff_hot_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.25989..0.28999(sigma 0.00766), lobe_lower=0.26065..0.30268(sigma 0.0095), hold_snm_mv=259.89..279.72(sigma 5)
snm sf_cold_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.11969..0.18755(sigma 0.0145), lobe_lower=0.12619..0.1919(sigma 0.0148), hold_snm_mv=119.69..173.21(sigma 12.6)
snm sf_cold_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.24192..0.29152(sigma 0.0102), lobe_lower=0.26148..0.29072(sigma 0.00731), hold_snm_mv=241.92..283.2(sigma 7.07)
snm fs_hot_high temp=-40 vm_level=0.97 mismatch: lobe_upper=0.25188..0.28293(sigma 0.00812), lobe_lower=0.24971..0.29693(sigma 0.0106), hold_snm_mv=249.71..272.13(sigma 5.89)
snm fs_hot_high temp=125 vm_level=0.97 mismatch: lobe_upper=0.20472..0.23913(sigma 0.00812), lobe_lower=0.20747..0.26385(sigma 0.0118), hold_snm_mv=204.72..233.58(sigma 6.53)
snm ff_rc_high temp=-40 vm_level=0.97 mismatch: lobe_upper=0.23165..0.2927(sigma 0.0125), lobe_lower=0.24027..0.29033(sigma 0.0115), hold_snm_mv=231.65..277.65(sigma 10.3)
snm ff_rc_high temp=125 vm_level=0.97 mismatch: lobe_upper=0.25989..0.28999(sigma 0.00766), lobe_lower=0.26065..0.30268(sigma 0.0095), hold_snm_mv=259.89..279.72(sigma 5)
snm ss_rc_low temp=-40 vm_level=0.97 mismatch: lobe_upper=0.17973..0.24726(sigma 0.0144), lobe_lower=0.18619..0.25074(sigma 0.0147), hold_snm_mv=179.73..233.1(sigma 12.5)
snm ss_rc_low temp=125 vm_level=0.97 mismatch: lobe_upper=0.26379..0.29294(sigma 0.00766), lobe_lower=0.26298..0.30527(sigma 0.00953), hold_snm_mv=262.98..282.42(sigma 5.01)
row line_regulation, met on the schematic: 1.1822 mV (at most 20) at sf_cold_low temp=-40; 18 values from 0.5498 to 1.1822
row hold_snm, met on the schematic: 207.535 mV (at least 80) at sf_cold_low temp=-40 sample 18; 480 values from 207.54 to 341.86
row bias_startup, met on the schematic: 0.019152 us (at most 1) at ss_cold_low temp=-40; 12 values from 0.008183 to 0.019152
row line_array_written, met on the schematic: 0 cells (at most 0) at ss_cold_low temp=-40; 18 values from 0 to 0
row line_regulation_uv, met on the schematic: 1182.2 uV (at most 20000) at sf_cold_low temp=-40; 18 values from 549.8 to 1182.2
row vm_hot_error, missed on the schematic: 4084.28 uV (at most 3000) at fs_hot_high temp=125; 6 values from 1000 to 4084.3, 1 outside
row vsl_hot_error, met on the schematic: 1036.04 uV (at most 3000) at fs_hot_high temp=125; 6 values from 198.37 to 1036
row bias_reference, met on the schematic: 57.8226 mV (at least 45, at most 130) at sf_cold_low temp=-40; 12 values from 57.823 to 95.417
row startup_vm, met on the schematic: 1095.14 mV (at least 1060, at most 1140) at fs_hot_high temp=125; 12 values from 1095.1 to 1097.9
row startup_vsl, met on the schematic: 302.176 mV (at least 260, at most 340) at fs_hot_high temp=-40; 12 values from 299.87 to 302.18
row hold_snm_floor, met on the schematic: 119.6855 mV (at least 80) at sf_cold_low temp=-40 vm_level=0.97 sample 18; 480 values from 119.69 to 283.2
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.startup+line+snm/spec
# exit status 1, 268 s wall
$ signoff sim -j 4 signoff/crossings/zebret.toml stability --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
stability ss_cold_low iload=0: footer_ota_out_v=0.61276, footer_pass_vds_v=0.30206, header_ota_out_v=0.66459, header_pass_vds_v=0.52389, vm_v=1.0961, vsl_v=0.30206, unresolved_cells=0, footer_ugf_20p=3.0211e+05, footer_phase_20p=-99.877, header_ugf_20p=2.3272e+06, header_phase_20p=-97.68, footer_ugf_5p=3.2216e+05, footer_phase_5p=-103.22, header_ugf_5p=2.3314e+06, header_phase_5p=-98.854, footer_pm_deg=76.778, header_pm_deg=81.146, footer_gm_db=38.128, header_gm_db=26.534, footer_pm_20p_deg=80.123, footer_pm_5p_deg=76.778, header_pm_20p_deg=82.32, header_pm_5p_deg=81.146, footer_ugf_mhz=0.30211, header_ugf_mhz=2.3272, header_ugf_5p_mhz=2.3314
stability ss_cold_low iload=2e-05: footer_ota_out_v=0.69505, footer_pass_vds_v=0.30282, header_ota_out_v=0.55048, header_pass_vds_v=0.52492, vm_v=1.0951, vsl_v=0.30282, unresolved_cells=0, footer_ugf_20p=3.6629e+05, footer_phase_20p=-95.047, header_ugf_20p=5.518e+06, header_phase_20p=-60.905, footer_ugf_5p=3.6882e+05, footer_phase_5p=-95.425, header_ugf_5p=5.6877e+06, header_phase_5p=-60.751, footer_pm_deg=84.575, header_pm_deg=119.09, footer_gm_db=39.267, header_gm_db=11.61, footer_pm_20p_deg=84.953, footer_pm_5p_deg=84.575, header_pm_20p_deg=119.09, header_pm_5p_deg=119.25, footer_ugf_mhz=0.36629, header_ugf_mhz=5.518, header_ugf_5p_mhz=5.6877
stability ff_hot_low iload=0: footer_ota_out_v=0.34129, footer_pass_vds_v=0.2999, header_ota_out_v=1.1321, header_pass_vds_v=0.52389, vm_v=1.0961, vsl_v=0.2999, unresolved_cells=0, footer_ugf_20p=2.6329e+05, footer_phase_20p=-101.61, header_ugf_20p=1.8034e+06, header_phase_20p=-109.72, footer_ugf_5p=2.8607e+05, footer_phase_5p=-106.72, header_ugf_5p=1.7942e+06, header_phase_5p=-111.06, footer_pm_deg=73.277, header_pm_deg=68.935, footer_gm_db=31.769, header_gm_db=32.022, footer_pm_20p_deg=78.393, footer_pm_5p_deg=73.277, header_pm_20p_deg=70.278, header_pm_5p_deg=68.935, footer_ugf_mhz=0.26329, header_ugf_mhz=1.8034, header_ugf_5p_mhz=1.7942
stability ff_hot_low iload=2e-05: footer_ota_out_v=0.48424, footer_pass_vds_v=0.30293, header_ota_out_v=0.94762, header_pass_vds_v=0.52581, vm_v=1.0942, vsl_v=0.30293, unresolved_cells=0, footer_ugf_20p=3.5292e+05, footer_phase_20p=-94.199, header_ugf_20p=4.8695e+06, header_phase_20p=-67.524, footer_ugf_5p=3.5603e+05, footer_phase_5p=-94.698, header_ugf_5p=4.8717e+06, header_phase_5p=-67.617, footer_pm_deg=85.302, header_pm_deg=112.38, footer_gm_db=32.5, header_gm_db=16.109, footer_pm_20p_deg=85.801, footer_pm_5p_deg=85.302, header_pm_20p_deg=112.48, header_pm_5p_deg=112.38, footer_ugf_mhz=0.35292, header_ugf_mhz=4.8695, header_ugf_5p_mhz=4.8717
stability sf_cold_low iload=0: footer_ota_out_v=0.5363, footer_pass_vds_v=0.30157, header_ota_out_v=0.62956, header_pass_vds_v=0.52394, vm_v=1.0961, vsl_v=0.30157, unresolved_cells=0, footer_ugf_20p=3.1065e+05, footer_phase_20p=-99.337, header_ugf_20p=2.37e+06, header_phase_20p=-92.794, footer_ugf_5p=3.3779e+05, footer_phase_5p=-102.87, header_ugf_5p=2.3653e+06, header_phase_5p=-93.892, footer_pm_deg=77.134, header_pm_deg=86.108, footer_gm_db=38.368, header_gm_db=26.596, footer_pm_20p_deg=80.663, footer_pm_5p_deg=77.134, header_pm_20p_deg=87.206, header_pm_5p_deg=86.108, footer_ugf_mhz=0.31065, header_ugf_mhz=2.37, header_ugf_5p_mhz=2.3653
stability sf_cold_low iload=2e-05: footer_ota_out_v=0.61969, footer_pass_vds_v=0.30301, header_ota_out_v=0.51067, header_pass_vds_v=0.5298, vm_v=1.0902, vsl_v=0.30301, unresolved_cells=0, footer_ugf_20p=3.8112e+05, footer_phase_20p=-94.387, header_ugf_20p=6.6644e+06, header_phase_20p=-56.511, footer_ugf_5p=3.8469e+05, footer_phase_5p=-94.925, header_ugf_5p=6.676e+06, header_phase_5p=-57.109, footer_pm_deg=85.075, header_pm_deg=122.89, footer_gm_db=38.46, header_gm_db=15.775, footer_pm_20p_deg=85.613, footer_pm_5p_deg=85.075, header_pm_20p_deg=123.49, header_pm_5p_deg=122.89, footer_ugf_mhz=0.38112, header_ugf_mhz=6.6644, header_ugf_5p_mhz=6.676
stability fs_hot_high iload=0: footer_ota_out_v=0.42549, footer_pass_vds_v=0.30057, header_ota_out_v=1.5296, header_pass_vds_v=0.88486, vm_v=1.0951, vsl_v=0.30057, unresolved_cells=0, footer_ugf_20p=2.7259e+05, footer_phase_20p=-102.28, header_ugf_20p=1.8437e+06, header_phase_20p=-110.7, footer_ugf_5p=2.9606e+05, footer_phase_5p=-107.54, header_ugf_5p=1.8344e+06, header_phase_5p=-112.07, footer_pm_deg=72.463, header_pm_deg=67.929, footer_gm_db=30.968, header_gm_db=31.065, footer_pm_20p_deg=77.718, footer_pm_5p_deg=72.463, header_pm_20p_deg=69.302, header_pm_5p_deg=67.929, footer_ugf_mhz=0.27259, header_ugf_mhz=1.8437, header_ugf_5p_mhz=1.8344
stability fs_hot_high iload=2e-05: footer_ota_out_v=0.63292, footer_pass_vds_v=0.31348, header_ota_out_v=1.2502, header_pass_vds_v=0.88933, vm_v=1.0907, vsl_v=0.31348, unresolved_cells=0, footer_ugf_20p=3.7609e+05, footer_phase_20p=-93.067, header_ugf_20p=4.8795e+06, header_phase_20p=-55.668, footer_ugf_5p=3.2784e+05, footer_phase_5p=-94.432, header_ugf_5p=4.5836e+05, header_phase_5p=-81.125, footer_pm_deg=85.568, header_pm_deg=98.875, footer_gm_db=30.926, header_gm_db=18.058, footer_pm_20p_deg=86.933, footer_pm_5p_deg=85.568, header_pm_20p_deg=124.33, header_pm_5p_deg=98.875, footer_ugf_mhz=0.37609, header_ugf_mhz=4.8795, header_ugf_5p_mhz=0.45836
stability ff_rc_high iload=0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 20 more; see build/signoff/zebret.sim.stability/spec/stability/ff_rc_high_iload_0/run.log
stability ff_rc_high iload=2e-05: footer_ota_out_v=0.48293, footer_pass_vds_v=0.30327, header_ota_out_v=1.3183, header_pass_vds_v=0.88676, vm_v=1.0932, vsl_v=0.30327, unresolved_cells=0, footer_ugf_20p=3.0497e+05, footer_phase_20p=-93.234, header_ugf_20p=4.8762e+06, header_phase_20p=-63.342, footer_ugf_5p=3.0765e+05, footer_phase_5p=-93.682, header_ugf_5p=4.7683e+06, header_phase_5p=-63.483, footer_pm_deg=86.318, header_pm_deg=116.52, footer_gm_db=32.758, header_gm_db=15.735, footer_pm_20p_deg=86.766, footer_pm_5p_deg=86.318, header_pm_20p_deg=116.66, header_pm_5p_deg=116.52, footer_ugf_mhz=0.30497, header_ugf_mhz=4.8762, header_ugf_5p_mhz=4.7683
stability ss_rc_low iload=0: footer_ota_out_v=0.61801, footer_pass_vds_v=0.30202, header_ota_out_v=0.65678, header_pass_vds_v=0.52401, vm_v=1.096, vsl_v=0.30202, unresolved_cells=0, footer_ugf_20p=3.8519e+05, footer_phase_20p=-100.85, header_ugf_20p=2.9075e+06, header_phase_20p=-101.35, footer_ugf_5p=4.0893e+05, footer_phase_5p=-104.43, header_ugf_5p=2.8981e+06, header_phase_5p=-102.34, footer_pm_deg=75.57, header_pm_deg=77.662, footer_gm_db=36.279, header_gm_db=26.895, footer_pm_20p_deg=79.152, footer_pm_5p_deg=75.57, header_pm_20p_deg=78.653, header_pm_5p_deg=77.662, footer_ugf_mhz=0.38519, header_ugf_mhz=2.9075, header_ugf_5p_mhz=2.8981
stability ss_rc_low iload=2e-05: footer_ota_out_v=0.69541, footer_pass_vds_v=0.3032, header_ota_out_v=0.54696, header_pass_vds_v=0.5262, vm_v=1.0938, vsl_v=0.3032, unresolved_cells=0, footer_ugf_20p=4.6698e+05, footer_phase_20p=-96.106, header_ugf_20p=6.4898e+06, header_phase_20p=-64.842, footer_ugf_5p=4.709e+05, footer_phase_5p=-96.582, header_ugf_5p=6.4924e+06, header_phase_5p=-64.923, footer_pm_deg=83.418, header_pm_deg=115.08, footer_gm_db=38.282, header_gm_db=12.107, footer_pm_20p_deg=83.894, footer_pm_5p_deg=83.418, header_pm_20p_deg=115.16, header_pm_5p_deg=115.08, footer_ugf_mhz=0.46698, header_ugf_mhz=6.4898, header_ugf_5p_mhz=6.4924
row footer_phase_margin, not measured: 1 of 12 runs gave no value: at ff_rc_high iload=0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 20 more; see build/signoff/zebret.sim.stability/spec/stability/ff_rc_high_iload_0/run.log
row header_phase_margin, not measured: 1 of 12 runs gave no value: at ff_rc_high iload=0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 20 more; see build/signoff/zebret.sim.stability/spec/stability/ff_rc_high_iload_0/run.log
row stability_array_written, not measured: 1 of 12 runs gave no value: at ff_rc_high iload=0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 20 more; see build/signoff/zebret.sim.stability/spec/stability/ff_rc_high_iload_0/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.stability/spec
# exit status 1, 1807 s wall
$ signoff sim -j 4 signoff/crossings/zebret.toml array_rw --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
array_rw ss_cold_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.45194, vm_drop_max_mv=3.4249, vsl_rise_max_mv=9.4603
array_rw ff_hot_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.49832, vm_drop_max_mv=10.782, vsl_rise_max_mv=18.743
array_rw sf_cold_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.1192, vm_drop_max_mv=7.1482, vsl_rise_max_mv=13.237
array_rw fs_hot_high: bit_errors=0, read_errors=0, stray_wordline_mv=0.10938, vm_drop_max_mv=3.6531, vsl_rise_max_mv=18.5
array_rw ff_rc_high: bit_errors=0, read_errors=0, stray_wordline_mv=0.055437, vm_drop_max_mv=2.9245, vsl_rise_max_mv=10.25
array_rw ss_rc_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.45194, vm_drop_max_mv=4.1333, vsl_rise_max_mv=9.4603
row array_rw, met on the schematic: 0 bits (at most 0) at ss_cold_low; 6 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, write_driver, sense_amplifier and 5 more; runs in build/signoff/zebret.sim.array_rw/spec
# exit status 0, 709 s wall

Scratch folders are given relative to the project, as build/scratch/; these runs wrote them to a scratch folder outside the project.
