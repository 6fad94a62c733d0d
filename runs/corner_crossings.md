# Corner crossings

The stability bench was run at the six crossings on the final regulators
(commit 782d8e5 has the same circuits and benches as 5d7a570, on which the
first command started; the records differ only in docs and runs). The first
command was stopped at 21:16 UTC on 2026-12-24, with two of its twelve runs
unfinished, because the machine ran out of memory beside the clean-clone CI
run; its ten finished runs are read from their logs below, and the two
unfinished runs were made again by the second command. The phase margin is
the worse of the 5 and 20 pF pin loads.

$ signoff sim -j 2 signoff/crossings/zebret.toml stability --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low --out /tmp/runs/cross_stab

| Crossing | iload | Unresolved cells | VM | VSL | Header PM | Footer PM | Header GM | Footer GM |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0 | 0 | 1.0961 V | 0.2999 V | 68.93 deg | 73.28 deg | 32.0 dB | 31.8 dB |
| ff_hot_low | 2e-05 | 0 | 1.0942 V | 0.3029 V | 112.37 deg | 85.30 deg | 16.1 dB | 32.5 dB |
| ff_rc_high | 0 | 0 | 1.0962 V | 0.3001 V | 72.71 deg | 74.10 deg | 31.3 dB | 33.7 dB |
| ff_rc_high | 2e-05 | stopped unfinished | | | | | | |
| fs_hot_high | 0 | 0 | 1.0951 V | 0.3006 V | 67.93 deg | 72.46 deg | 31.1 dB | 31.0 dB |
| fs_hot_high | 2e-05 | 0 | 1.0934 V | 0.3042 V | 111.14 deg | 84.96 deg | 15.4 dB | 32.7 dB |
| sf_cold_low | 0 | 0 | 1.0961 V | 0.3016 V | 86.06 deg | 77.25 deg | 26.6 dB | 38.4 dB |
| sf_cold_low | 2e-05 | 256 | 1.0912 V | 0.3030 V | 123.53 deg | 85.30 deg | 15.7 dB | 38.4 dB |
| ss_cold_low | 0 | 0 | 1.0962 V | 0.3020 V | 81.19 deg | 76.78 deg | 26.5 dB | 38.1 dB |
| ss_cold_low | 2e-05 | 0 | 1.0952 V | 0.3038 V | 119.35 deg | 84.57 deg | 10.9 dB | 39.4 dB |
| ss_rc_low | 0 | 0 | 1.0960 V | 0.3020 V | 77.66 deg | 75.57 deg | 26.9 dB | 36.3 dB |
| ss_rc_low | 2e-05 | stopped unfinished | | | | | | |

# commit: 782d8e5 with uncommitted changes
# host: 8 cores
$ signoff sim -j 1 signoff/crossings/zebret.toml stability --corner ff_rc_high,ss_rc_low --at iload=2e-5 --out /tmp/runs/cross_stab2
stability ff_rc_high iload=2e-05: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see /tmp/runs/cross_stab2/spec/stability/ff_rc_high_iload_2e-05/run.log
stability ss_rc_low iload=2e-05: footer_ota_out_v=0.69557, footer_pass_vds_v=0.30337, header_ota_out_v=0.54685, header_pass_vds_v=0.52525, vm_v=1.0947, vsl_v=0.30337, unresolved_cells=0, footer_ugf_20p=4.669e+05, footer_phase_20p=-96.103, header_ugf_20p=6.5304e+06, header_phase_20p=-64.667, footer_ugf_5p=4.7081e+05, footer_phase_5p=-96.577, header_ugf_5p=6.5332e+06, header_phase_5p=-64.755, footer_pm_deg=83.423, header_pm_deg=115.25, footer_gm_db=38.434, header_gm_db=12.025, footer_pm_20p_deg=83.897, footer_pm_5p_deg=83.423, header_pm_20p_deg=115.33, header_pm_5p_deg=115.25, footer_ugf_mhz=0.4669, header_ugf_mhz=6.5304, header_ugf_5p_mhz=6.5332
row footer_phase_margin, not measured: 1 of 2 runs gave no value: at ff_rc_high iload=2e-05, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see /tmp/runs/cross_stab2/spec/stability/ff_rc_high_iload_2e-05/run.log
row header_phase_margin, not measured: 1 of 2 runs gave no value: at ff_rc_high iload=2e-05, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see /tmp/runs/cross_stab2/spec/stability/ff_rc_high_iload_2e-05/run.log
row stability_array_written, not measured: 1 of 2 runs gave no value: at ff_rc_high iload=2e-05, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see /tmp/runs/cross_stab2/spec/stability/ff_rc_high_iload_2e-05/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in /tmp/runs/cross_stab2/spec
# exit status 1, 1112 s wall

The "with uncommitted changes" on the commit line above comes from the
record script, whose check of the tree fails for a record written outside
the repository; the tree was at 782d8e5 with only runs/standby_current.md
being written. The ss_rc_low run at 20 uA gave header 115.25 deg, footer
83.42 deg, header gain margin 12.0 dB, footer 38.4 dB, no unresolved cell.

In all, both phase margins were measured at every crossing and load but two:
at sf_cold_low with 20 uA the operating-point transient settled with all 256
cells unresolved, so its margins do not count, and at ff_rc_high with 20 uA
the operating-point transient failed. Every measured case meets 50 degrees;
the header's least is 67.93 deg (fs_hot_high, bleed only) and the footer's
72.46 deg (the same case).

The ff_rc_high run at 20 uA was stopped after its operating-point transient
had failed (timestep too small) and the analyses after it only repeated the
failure; the row verdicts above count it as not measured.

## Earlier record, startup, line, snm and array_rw

The benches below were last run at the crossings on commit c9f78ae, before
the header and footer repairs of the drawn core, and were not run again on
the final regulators.

# corner_crossings.md written by scripts/record_run.sh on 2026-12-24
# commit: c9f78ae
# host: 8 cores
$ signoff sim -j 2 signoff/crossings/zebret.toml startup line snm --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
line ss_cold_low temp=-40: bias_max=0.79502, bias_min=0.79411, bias_start=0.79411, bias_settling=0.79412, vm_error_max=0.0026281, vsl_error_max=0.0023781, vm_error_uv=2628.1, vsl_error_uv=2378.1, bias_delta_mv=0.9159, bias_delta_uv=915.9, bias_mean_mv=794.57, settling_uv=11, unresolved_cells=0
line ss_cold_low temp=27: bias_max=0.79616, bias_min=0.79546, bias_start=0.79546, bias_settling=0.79546, vm_error_max=0.0019046, vsl_error_max=0.0017849, vm_error_uv=1904.6, vsl_error_uv=1784.9, bias_delta_mv=0.707, bias_delta_uv=707, bias_mean_mv=795.81, settling_uv=0.3, unresolved_cells=0
line ss_cold_low temp=125: bias_max=0.79789, bias_min=0.79734, bias_start=0.79734, bias_settling=0.79734, vm_error_max=0.0011834, vsl_error_max=0.00068479, vm_error_uv=1183.4, vsl_error_uv=684.79, bias_delta_mv=0.5496, bias_delta_uv=549.6, bias_mean_mv=797.62, settling_uv=5.1, unresolved_cells=0
line ff_hot_low temp=-40: bias_max=0.79469, bias_min=0.79373, bias_start=0.79373, bias_settling=0.79374, vm_error_max=0.0035215, vsl_error_max=0.0019234, vm_error_uv=3521.5, vsl_error_uv=1923.4, bias_delta_mv=0.959, bias_delta_uv=959, bias_mean_mv=794.21, settling_uv=4.2, unresolved_cells=0
line ff_hot_low temp=27: bias_max=0.79583, bias_min=0.79505, bias_start=0.79505, bias_settling=0.79505, vm_error_max=0.0028187, vsl_error_max=0.001336, vm_error_uv=2818.7, vsl_error_uv=1336, bias_delta_mv=0.7781, bias_delta_uv=778.1, bias_mean_mv=795.44, settling_uv=4.2, unresolved_cells=0
line ff_hot_low temp=125: bias_max=0.79687, bias_min=0.79621, bias_start=0.79621, bias_settling=0.7962, vm_error_max=0.0028353, vsl_error_max=0.00023357, vm_error_uv=2835.3, vsl_error_uv=233.57, bias_delta_mv=0.664, bias_delta_uv=664, bias_mean_mv=796.54, settling_uv=8.6, unresolved_cells=0
line sf_cold_low temp=-40: bias_max=0.79557, bias_min=0.79448, bias_start=0.79448, bias_settling=0.79448, vm_error_max=0.0027507, vsl_error_max=0.0019069, vm_error_uv=2750.7, vsl_error_uv=1906.9, bias_delta_mv=1.0868, bias_delta_uv=1086.8, bias_mean_mv=795.02, settling_uv=3, unresolved_cells=0
line sf_cold_low temp=27: bias_max=0.79678, bias_min=0.79604, bias_start=0.79604, bias_settling=0.79604, vm_error_max=0.0018417, vsl_error_max=0.0012946, vm_error_uv=1841.7, vsl_error_uv=1294.6, bias_delta_mv=0.7442, bias_delta_uv=744.2, bias_mean_mv=796.41, settling_uv=3.7, unresolved_cells=0
line sf_cold_low temp=125: bias_max=0.7986, bias_min=0.79805, bias_start=0.79805, bias_settling=0.79805, vm_error_max=0.0010001, vsl_error_max=0.00020043, vm_error_uv=1000.1, vsl_error_uv=200.43, bias_delta_mv=0.5471, bias_delta_uv=547.1, bias_mean_mv=798.33, settling_uv=8.4, unresolved_cells=0
line fs_hot_high temp=-40: bias_max=0.79389, bias_min=0.79296, bias_start=0.79296, bias_settling=0.79297, vm_error_max=0.0035433, vsl_error_max=0.0026467, vm_error_uv=3543.3, vsl_error_uv=2646.7, bias_delta_mv=0.9283, bias_delta_uv=928.3, bias_mean_mv=793.42, settling_uv=9.1, unresolved_cells=0
line fs_hot_high temp=27: bias_max=0.79494, bias_min=0.79412, bias_start=0.79412, bias_settling=0.79412, vm_error_max=0.0029691, vsl_error_max=0.0020884, vm_error_uv=2969.1, vsl_error_uv=2088.4, bias_delta_mv=0.8215, bias_delta_uv=821.5, bias_mean_mv=794.53, settling_uv=3.4, unresolved_cells=0
line fs_hot_high temp=125: bias_max=0.79492, bias_min=0.79409, bias_start=0.79409, bias_settling=0.79409, vm_error_max=0.0040842, vsl_error_max=0.0010427, vm_error_uv=4084.2, vsl_error_uv=1042.7, bias_delta_mv=0.8202, bias_delta_uv=820.2, bias_mean_mv=794.5, settling_uv=5.6, unresolved_cells=0
line ff_rc_high temp=-40: bias_max=0.79485, bias_min=0.79382, bias_start=0.79382, bias_settling=0.79383, vm_error_max=0.0035485, vsl_error_max=0.0019134, vm_error_uv=3548.5, vsl_error_uv=1913.4, bias_delta_mv=1.0328, bias_delta_uv=1032.8, bias_mean_mv=794.33, settling_uv=7.3, unresolved_cells=0
line ff_rc_high temp=27: bias_max=0.79598, bias_min=0.79512, bias_start=0.79512, bias_settling=0.79511, vm_error_max=0.0028539, vsl_error_max=0.0013312, vm_error_uv=2853.9, vsl_error_uv=1331.2, bias_delta_mv=0.8601, bias_delta_uv=860.1, bias_mean_mv=795.55, settling_uv=9.1, unresolved_cells=0
line ff_rc_high temp=125: bias_max=0.79693, bias_min=0.79616, bias_start=0.79616, bias_settling=0.79613, vm_error_max=0.0029587, vsl_error_max=0.00024326, vm_error_uv=2958.7, vsl_error_uv=243.26, bias_delta_mv=0.7661, bias_delta_uv=766.1, bias_mean_mv=796.54, settling_uv=24.8, unresolved_cells=0
line ss_rc_low temp=-40: bias_max=0.79483, bias_min=0.79397, bias_start=0.79397, bias_settling=0.79398, vm_error_max=0.0025987, vsl_error_max=0.0023979, vm_error_uv=2598.7, vsl_error_uv=2397.9, bias_delta_mv=0.8581, bias_delta_uv=858.1, bias_mean_mv=794.4, settling_uv=4.1, unresolved_cells=0
line ss_rc_low temp=27: bias_max=0.79598, bias_min=0.79533, bias_start=0.79533, bias_settling=0.79533, vm_error_max=0.0018709, vsl_error_max=0.0017936, vm_error_uv=1870.9, vsl_error_uv=1793.6, bias_delta_mv=0.6422, bias_delta_uv=642.2, bias_mean_mv=795.65, settling_uv=0.7, unresolved_cells=0
line ss_rc_low temp=125: bias_max=0.79773, bias_min=0.79726, bias_start=0.79726, bias_settling=0.79725, vm_error_max=0.0011379, vsl_error_max=0.00067398, vm_error_uv=1137.9, vsl_error_uv=673.98, bias_delta_mv=0.4775, bias_delta_uv=477.5, bias_mean_mv=797.5, settling_uv=2.2, unresolved_cells=0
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
startup ss_cold_low temp=-40: t_enable=1.0539e-06, t_start=1.0742e-06, drop_final=0.058058, vm_final=1.0962, vsl_final=0.30206, start_us=0.020361, reference_mv=58.058, vm_final_mv=1096.2, vsl_final_mv=302.06
startup ss_cold_low temp=125: t_enable=1.0508e-06, t_start=1.0697e-06, drop_final=0.094742, vm_final=1.0977, vsl_final=0.30036, start_us=0.018909, reference_mv=94.742, vm_final_mv=1097.7, vsl_final_mv=300.36
startup ff_hot_low temp=-40: t_enable=1.0472e-06, t_start=1.0623e-06, drop_final=0.057878, vm_final=1.0953, vsl_final=0.30162, start_us=0.015131, reference_mv=57.878, vm_final_mv=1095.3, vsl_final_mv=301.62
startup ff_hot_low temp=125: t_enable=1.049e-06, t_start=1.0625e-06, drop_final=0.093645, vm_final=1.0961, vsl_final=0.29991, start_us=0.013563, reference_mv=93.645, vm_final_mv=1096.1, vsl_final_mv=299.91
startup sf_cold_low temp=-40: t_enable=1.0427e-06, t_start=1.0599e-06, drop_final=0.057823, vm_final=1.0961, vsl_final=0.3016, start_us=0.0172, reference_mv=57.823, vm_final_mv=1096.1, vsl_final_mv=301.6
startup sf_cold_low temp=125: t_enable=1.0431e-06, t_start=1.0582e-06, drop_final=0.094632, vm_final=1.0979, vsl_final=0.29987, start_us=0.01512, reference_mv=94.632, vm_final_mv=1097.9, vsl_final_mv=299.87
startup fs_hot_high temp=-40: t_enable=1.0505e-06, t_start=1.0608e-06, drop_final=0.060419, vm_final=1.0957, vsl_final=0.30217, start_us=0.010379, reference_mv=60.419, vm_final_mv=1095.7, vsl_final_mv=302.18
startup fs_hot_high temp=125: t_enable=1.0523e-06, t_start=1.0634e-06, drop_final=0.09514, vm_final=1.0951, vsl_final=0.30057, start_us=0.011105, reference_mv=95.14, vm_final_mv=1095.2, vsl_final_mv=300.56
startup ff_rc_high temp=-40: t_enable=1.0444e-06, t_start=1.0532e-06, drop_final=0.059774, vm_final=1.096, vsl_final=0.30156, start_us=0.008799, reference_mv=59.775, vm_final_mv=1096, vsl_final_mv=301.56
startup ff_rc_high temp=125: t_enable=1.0461e-06, t_start=1.0554e-06, drop_final=0.095418, vm_final=1.0964, vsl_final=0.29996, start_us=0.009263, reference_mv=95.418, vm_final_mv=1096.4, vsl_final_mv=299.96
startup ss_rc_low temp=-40: t_enable=1.0539e-06, t_start=1.074e-06, drop_final=0.058675, vm_final=1.096, vsl_final=0.30202, start_us=0.02013, reference_mv=58.675, vm_final_mv=1096, vsl_final_mv=302.02
startup ss_rc_low temp=125: t_enable=1.0508e-06, t_start=1.0695e-06, drop_final=0.095362, vm_final=1.0976, vsl_final=0.3003, start_us=0.01872, reference_mv=95.362, vm_final_mv=1097.5, vsl_final_mv=300.3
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
row line_regulation, met on the schematic: 1.0868 mV (at most 20) at sf_cold_low temp=-40; 18 values from 0.4775 to 1.0868
row hold_snm, met on the schematic: 207.535 mV (at least 80) at sf_cold_low temp=-40 sample 18; 480 values from 207.54 to 341.86
row bias_startup, met on the schematic: 0.020361 us (at most 1) at ss_cold_low temp=-40; 12 values from 0.008799 to 0.020361
row line_array_written, met on the schematic: 0 cells (at most 0) at ss_cold_low temp=-40; 18 values from 0 to 0
row line_regulation_uv, met on the schematic: 1086.8 uV (at most 20000) at sf_cold_low temp=-40; 18 values from 477.5 to 1086.8
row vm_hot_error, missed on the schematic: 4084.19 uV (at most 3000) at fs_hot_high temp=125; 6 values from 1000.1 to 4084.2, 1 outside
row vsl_hot_error, met on the schematic: 1042.68 uV (at most 3000) at fs_hot_high temp=125; 6 values from 200.43 to 1042.7
row bias_reference, met on the schematic: 57.823 mV (at least 45, at most 130) at sf_cold_low temp=-40; 12 values from 57.823 to 95.418
row startup_vm, met on the schematic: 1095.15 mV (at least 1060, at most 1140) at fs_hot_high temp=125; 12 values from 1095.2 to 1097.9
row startup_vsl, met on the schematic: 302.175 mV (at least 260, at most 340) at fs_hot_high temp=-40; 12 values from 299.87 to 302.18
row hold_snm_floor, met on the schematic: 119.6855 mV (at least 80) at sf_cold_low temp=-40 vm_level=0.97 sample 18; 480 values from 119.69 to 283.2
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.startup+line+snm/spec
# exit status 1, 791 s wall
$ signoff sim -j 2 signoff/crossings/zebret.toml stability --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
stability ss_cold_low iload=0: footer_ota_out_v=0.61253, footer_pass_vds_v=0.30223, header_ota_out_v=0.66464, header_pass_vds_v=0.52382, vm_v=1.0962, vsl_v=0.30223, unresolved_cells=0, footer_ugf=3.0105e+05, footer_phase=-99.96, footer_pm_deg=80.04, footer_ugf_mhz=0.30105, header_ugf=2.6118e+06, header_phase=-109.88, header_pm_deg=70.125, header_ugf_mhz=2.6118
stability ss_cold_low iload=2e-05: footer_ota_out_v=0.69584, footer_pass_vds_v=0.30426, header_ota_out_v=0.54168, header_pass_vds_v=0.52588, vm_v=1.0941, vsl_v=0.30426, unresolved_cells=0, footer_ugf=3.6386e+05, footer_phase=-94.58, footer_pm_deg=85.42, footer_ugf_mhz=0.36386, header_ugf=4.772e+06, header_phase=-71.641, header_pm_deg=108.36, header_ugf_mhz=4.772
stability ff_hot_low iload=0: footer_ota_out_v=0.34129, footer_pass_vds_v=0.29991, header_ota_out_v=1.1324, header_pass_vds_v=0.52394, vm_v=1.0961, vsl_v=0.29991, unresolved_cells=0, footer_ugf=2.624e+05, footer_phase=-101.65, footer_pm_deg=78.345, footer_ugf_mhz=0.2624, header_ugf=2.067e+06, header_phase=-122.42, header_pm_deg=57.575, header_ugf_mhz=2.067
stability ff_hot_low iload=2e-05: footer_ota_out_v=0.48424, footer_pass_vds_v=0.30287, header_ota_out_v=0.94773, header_pass_vds_v=0.52586, vm_v=1.0941, vsl_v=0.30287, unresolved_cells=0, footer_ugf=3.5234e+05, footer_phase=-94.195, footer_pm_deg=85.805, footer_ugf_mhz=0.35234, header_ugf=4.0773e+06, header_phase=-80.535, header_pm_deg=99.465, header_ugf_mhz=4.0773
stability sf_cold_low iload=0: footer_ota_out_v=0.53634, footer_pass_vds_v=0.30157, header_ota_out_v=0.62973, header_pass_vds_v=0.52392, vm_v=1.0961, vsl_v=0.30157, unresolved_cells=0, footer_ugf=3.1303e+05, footer_phase=-99.446, footer_pm_deg=80.554, footer_ugf_mhz=0.31303, header_ugf=2.6635e+06, header_phase=-104.76, header_pm_deg=75.239, header_ugf_mhz=2.6635
stability sf_cold_low iload=2e-05: footer_ota_out_v=0.61962, footer_pass_vds_v=0.30298, header_ota_out_v=0.51043, header_pass_vds_v=0.52941, vm_v=1.0906, vsl_v=0.30298, unresolved_cells=0, footer_ugf=3.7894e+05, footer_phase=-94.618, footer_pm_deg=85.382, footer_ugf_mhz=0.37894, header_ugf=5.0941e+06, header_phase=-69.984, header_pm_deg=110.02, header_ugf_mhz=5.0941
stability fs_hot_high iload=0: footer_ota_out_v=0.42563, footer_pass_vds_v=0.30057, header_ota_out_v=1.5298, header_pass_vds_v=0.88485, vm_v=1.0952, vsl_v=0.30057, unresolved_cells=0, footer_ugf=2.7178e+05, footer_phase=-102.33, footer_pm_deg=77.674, footer_ugf_mhz=0.27178, header_ugf=2.0841e+06, header_phase=-123.16, header_pm_deg=56.836, header_ugf_mhz=2.0841
stability fs_hot_high iload=2e-05: footer_ota_out_v=0.5647, footer_pass_vds_v=0.30436, header_ota_out_v=1.3478, header_pass_vds_v=0.88654, vm_v=1.0935, vsl_v=0.30436, unresolved_cells=0, footer_ugf=3.667e+05, footer_phase=-94.523, footer_pm_deg=85.477, footer_ugf_mhz=0.3667, header_ugf=3.9951e+06, header_phase=-82.122, header_pm_deg=97.878, header_ugf_mhz=3.9951
stability ff_rc_high iload=0: footer_ota_out_v=0.33417, footer_pass_vds_v=0.29991, header_ota_out_v=1.5114, header_pass_vds_v=0.88358, vm_v=1.0964, vsl_v=0.29991, unresolved_cells=0, footer_ugf=2.2742e+05, footer_phase=-101.03, footer_pm_deg=78.966, footer_ugf_mhz=0.22742, header_ugf=1.7706e+06, header_phase=-118.27, header_pm_deg=61.731, header_ugf_mhz=1.7706
stability ff_rc_high iload=2e-05: footer_ota_out_v=0.48365, footer_pass_vds_v=0.30258, header_ota_out_v=1.3159, header_pass_vds_v=0.88521, vm_v=1.0948, vsl_v=0.30258, unresolved_cells=0, footer_ugf=3.0492e+05, footer_phase=-93.227, footer_pm_deg=86.773, footer_ugf_mhz=0.30492, header_ugf=3.7038e+06, header_phase=-74.596, header_pm_deg=105.4, header_ugf_mhz=3.7038
stability ss_rc_low iload=0: footer_ota_out_v=0.61803, footer_pass_vds_v=0.30198, header_ota_out_v=0.65693, header_pass_vds_v=0.52407, vm_v=1.0959, vsl_v=0.30198, unresolved_cells=0, footer_ugf=3.8474e+05, footer_phase=-100.91, footer_pm_deg=79.094, footer_ugf_mhz=0.38474, header_ugf=3.3319e+06, header_phase=-113.2, header_pm_deg=66.798, header_ugf_mhz=3.3319
stability ss_rc_low iload=2e-05: footer_ota_out_v=0.69557, footer_pass_vds_v=0.30347, header_ota_out_v=0.54646, header_pass_vds_v=0.52524, vm_v=1.0947, vsl_v=0.30347, unresolved_cells=0, footer_ugf=4.6735e+05, footer_phase=-96.09, footer_pm_deg=83.91, footer_ugf_mhz=0.46736, header_ugf=5.8693e+06, header_phase=-78.235, header_pm_deg=101.77, header_ugf_mhz=5.8693
row footer_phase_margin, met on the schematic: 77.6741 deg (at least 50) at fs_hot_high iload=0; 12 values from 77.674 to 86.773
row header_phase_margin, met on the schematic: 56.8358 deg (at least 50) at fs_hot_high iload=0; 12 values from 56.836 to 110.02
row stability_array_written, met on the schematic: 0 cells (at most 0) at ss_cold_low iload=0; 12 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.stability/spec
# exit status 0, 762 s wall
$ signoff sim -j 2 signoff/crossings/zebret.toml array_rw --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
array_rw ss_cold_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.45195, vm_drop_max_mv=3.5662, vsl_rise_max_mv=9.4567
array_rw ff_hot_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.4983, vm_drop_max_mv=11.802, vsl_rise_max_mv=17.962
array_rw sf_cold_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.056297, vm_drop_max_mv=7.1896, vsl_rise_max_mv=13.063
array_rw fs_hot_high: bit_errors=0, read_errors=0, stray_wordline_mv=0.10936, vm_drop_max_mv=3.8357, vsl_rise_max_mv=18.501
array_rw ff_rc_high: bit_errors=0, read_errors=0, stray_wordline_mv=0.05539, vm_drop_max_mv=2.9681, vsl_rise_max_mv=10.271
array_rw ss_rc_low: bit_errors=0, read_errors=0, stray_wordline_mv=0.45195, vm_drop_max_mv=3.057, vsl_rise_max_mv=9.4567
row array_rw, met on the schematic: 0 bits (at most 0) at ss_cold_low; 6 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, write_driver, sense_amplifier and 5 more; runs in build/signoff/zebret.sim.array_rw/spec
# exit status 0, 1390 s wall
