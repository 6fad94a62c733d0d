# Stability start at the two full-load crossings

On the final regulators the stability bench's start (`optran 1 0 0 200n 16u
0`) settled with all 256 cells unresolved at sf_cold_low with 20 uA and failed
with too small a time step at ff_rc_high with 20 uA (runs/corner_crossings.md).
Two other starts were tried on scratch copies of the bench on 2026-12-24,
each with the tree at commit 5107631 and only the optran line changed, with
`signoff sim -j 1 signoff/crossings/zebret.toml stability --corner
sf_cold_low,ff_rc_high --at iload=2e-5 --out DIR`.

| Start | sf_cold_low, 20 uA | ff_rc_high, 20 uA |
|---|---|---|
| 16 us in steps of up to 200 ns (the bench) | 256 unresolved | operating point failed |
| 16 us in steps of up to 100 ns | 256 unresolved | operating point failed |
| 32 us in steps of up to 400 ns | 0 unresolved, header 122.89 deg, footer 85.08 deg | 0 unresolved, header 116.52 deg, footer 86.32 deg |

The longer start, whose first step is 3.2 ns, converged at both. It has not
been run at the five sign-off corners or the other crossings, and CI had
already started on the bench as it is, so it is not in the bench yet.

## The 32 us start at every corner and crossing

On 2026-12-24 the bench's start was set to 32 us in 400 ns steps (commit
dd6c6b1) and run at the five sign-off corners and the six crossings, both
load currents. The sign-off corners were run by hand, not through the record
script, from 23:53 UTC:

$ signoff sim -j 3 signoff/zebret.toml stability --out build/scratch/stab5
stability tt iload=0: footer_ota_out_v=0.50007, footer_pass_vds_v=0.30154, header_ota_out_v=1.0494, header_pass_vds_v=0.70406, vm_v=1.0959, vsl_v=0.30154, unresolved_cells=0, footer_ugf_20p=3.062e+05, footer_phase_20p=-100.59, header_ugf_20p=2.1003e+06, header_phase_20p=-107.2, footer_ugf_5p=3.2781e+05, footer_phase_5p=-104.8, header_ugf_5p=2.091e+06, header_phase_5p=-108.55, footer_pm_deg=75.201, header_pm_deg=71.455, footer_gm_db=34.462, header_gm_db=31.163, footer_pm_20p_deg=79.406, footer_pm_5p_deg=75.201, header_pm_20p_deg=72.797, header_pm_5p_deg=71.455, footer_ugf_mhz=0.3062, header_ugf_mhz=2.1004, header_ugf_5p_mhz=2.091
stability tt iload=2e-05: footer_ota_out_v=0.60475, footer_pass_vds_v=0.30324, header_ota_out_v=0.89556, header_pass_vds_v=0.70441, vm_v=1.0956, vsl_v=0.30324, unresolved_cells=0, footer_ugf_20p=3.8776e+05, footer_phase_20p=-94.429, header_ugf_20p=6.147e+06, header_phase_20p=-64.976, footer_ugf_5p=3.9107e+05, footer_phase_5p=-94.869, header_ugf_5p=6.0112e+06, header_phase_5p=-65.405, footer_pm_deg=85.131, header_pm_deg=114.59, footer_gm_db=34.574, header_gm_db=15.653, footer_pm_20p_deg=85.571, footer_pm_5p_deg=85.131, header_pm_20p_deg=115.02, header_pm_5p_deg=114.59, footer_ugf_mhz=0.38776, header_ugf_mhz=6.1471, header_ugf_5p_mhz=6.0112
stability ss iload=0: footer_ota_out_v=0.60844, footer_pass_vds_v=0.30212, header_ota_out_v=0.67118, header_pass_vds_v=0.52371, vm_v=1.0963, vsl_v=0.30212, unresolved_cells=0, footer_ugf_20p=2.4381e+05, footer_phase_20p=-99.067, header_ugf_20p=1.9299e+06, header_phase_20p=-94.323, footer_ugf_5p=2.6109e+05, footer_phase_5p=-102.15, header_ugf_5p=1.9242e+06, header_phase_5p=-95.417, footer_pm_deg=77.853, header_pm_deg=84.583, footer_gm_db=40.317, header_gm_db=26.727, footer_pm_20p_deg=80.933, footer_pm_5p_deg=77.853, header_pm_20p_deg=85.677, header_pm_5p_deg=84.583, footer_ugf_mhz=0.24381, header_ugf_mhz=1.9299, header_ugf_5p_mhz=1.9242
stability ss iload=2e-05: footer_ota_out_v=0.69564, footer_pass_vds_v=0.30421, header_ota_out_v=0.54897, header_pass_vds_v=0.52589, vm_v=1.0941, vsl_v=0.30421, unresolved_cells=0, footer_ugf_20p=2.9418e+05, footer_phase_20p=-94.119, header_ugf_20p=5.0489e+06, header_phase_20p=-56.945, footer_ugf_5p=2.9636e+05, footer_phase_5p=-94.428, header_ugf_5p=5.0471e+06, header_phase_5p=-57.01, footer_pm_deg=85.572, header_pm_deg=122.99, footer_gm_db=40.178, header_gm_db=11.589, footer_pm_20p_deg=85.881, footer_pm_5p_deg=85.572, header_pm_20p_deg=123.06, header_pm_5p_deg=122.99, footer_ugf_mhz=0.29418, header_ugf_mhz=5.0489, header_ugf_5p_mhz=5.0471
stability ff iload=0: footer_ota_out_v=0.35026, footer_pass_vds_v=0.2998, header_ota_out_v=1.4917, header_pass_vds_v=0.88364, vm_v=1.0964, vsl_v=0.2998, unresolved_cells=0, footer_ugf_20p=3.483e+05, footer_phase_20p=-102.63, header_ugf_20p=2.3031e+06, header_phase_20p=-114.74, footer_ugf_5p=3.7441e+05, footer_phase_5p=-107.99, header_ugf_5p=2.2832e+06, header_phase_5p=-116.04, footer_pm_deg=72.007, header_pm_deg=63.96, footer_gm_db=30.106, header_gm_db=31.141, footer_pm_20p_deg=77.367, footer_pm_5p_deg=72.007, header_pm_20p_deg=65.26, header_pm_5p_deg=63.96, footer_ugf_mhz=0.3483, header_ugf_mhz=2.3031, header_ugf_5p_mhz=2.2832
stability ff iload=2e-05: footer_ota_out_v=0.48485, footer_pass_vds_v=0.30207, header_ota_out_v=1.317, header_pass_vds_v=0.8856, vm_v=1.0944, vsl_v=0.30207, unresolved_cells=0, footer_ugf_20p=4.6835e+05, footer_phase_20p=-95.297, header_ugf_20p=5.8975e+06, header_phase_20p=-72.972, footer_ugf_5p=4.7246e+05, footer_phase_5p=-95.891, header_ugf_5p=5.8718e+06, header_phase_5p=-73.026, footer_pm_deg=84.109, header_pm_deg=106.97, footer_gm_db=32.903, header_gm_db=17.589, footer_pm_20p_deg=84.703, footer_pm_5p_deg=84.109, header_pm_20p_deg=107.03, header_pm_5p_deg=106.97, footer_ugf_mhz=0.46835, header_ugf_mhz=5.8975, header_ugf_5p_mhz=5.8718
stability sf iload=0: footer_ota_out_v=0.33919, footer_pass_vds_v=0.29985, header_ota_out_v=1.0335, header_pass_vds_v=0.52209, vm_v=1.0979, vsl_v=0.29985, unresolved_cells=0, footer_ugf_20p=3.0863e+05, footer_phase_20p=-102.11, header_ugf_20p=1.9476e+06, header_phase_20p=-108.41, footer_ugf_5p=3.3189e+05, footer_phase_5p=-107.44, header_ugf_5p=1.9375e+06, header_phase_5p=-109.68, footer_pm_deg=72.561, header_pm_deg=70.319, footer_gm_db=31.623, header_gm_db=30.838, footer_pm_20p_deg=77.887, footer_pm_5p_deg=72.561, header_pm_20p_deg=71.594, header_pm_5p_deg=70.319, footer_ugf_mhz=0.30862, header_ugf_mhz=1.9476, header_ugf_5p_mhz=1.9375
stability sf iload=2e-05: footer_ota_out_v=0.47925, footer_pass_vds_v=0.30219, header_ota_out_v=0.85174, header_pass_vds_v=0.52426, vm_v=1.0957, vsl_v=0.30219, unresolved_cells=0, footer_ugf_20p=4.1878e+05, footer_phase_20p=-94.287, header_ugf_20p=5.9323e+06, header_phase_20p=-68.039, footer_ugf_5p=4.2207e+05, footer_phase_5p=-94.814, header_ugf_5p=5.9301e+06, header_phase_5p=-68.129, footer_pm_deg=85.186, header_pm_deg=111.87, footer_gm_db=31.823, header_gm_db=16.129, footer_pm_20p_deg=85.713, footer_pm_5p_deg=85.186, header_pm_20p_deg=111.96, header_pm_5p_deg=111.87, footer_ugf_mhz=0.41879, header_ugf_mhz=5.9323, header_ugf_5p_mhz=5.9301
stability fs iload=0: footer_ota_out_v=0.62103, footer_pass_vds_v=0.30223, header_ota_out_v=1.1289, header_pass_vds_v=0.8844, vm_v=1.0956, vsl_v=0.30223, unresolved_cells=0, footer_ugf_20p=2.8329e+05, footer_phase_20p=-99.855, header_ugf_20p=2.3497e+06, header_phase_20p=-103.19, footer_ugf_5p=3.0263e+05, footer_phase_5p=-103.15, header_ugf_5p=2.3441e+06, header_phase_5p=-104.22, footer_pm_deg=76.85, header_pm_deg=75.782, footer_gm_db=38.594, header_gm_db=30.293, footer_pm_20p_deg=80.145, footer_pm_5p_deg=76.85, header_pm_20p_deg=76.81, header_pm_5p_deg=75.782, footer_ugf_mhz=0.28329, header_ugf_mhz=2.3497, header_ugf_5p_mhz=2.3441
stability fs iload=2e-05: footer_ota_out_v=0.70424, footer_pass_vds_v=0.30355, header_ota_out_v=1.0084, header_pass_vds_v=0.88524, vm_v=1.0948, vsl_v=0.30355, unresolved_cells=0, footer_ugf_20p=3.4166e+05, footer_phase_20p=-95, header_ugf_20p=5.8017e+06, header_phase_20p=-62.904, footer_ugf_5p=3.4434e+05, footer_phase_5p=-95.364, header_ugf_5p=5.8134e+06, header_phase_5p=-62.966, footer_pm_deg=84.636, header_pm_deg=117.03, footer_gm_db=39.653, header_gm_db=14.802, footer_pm_20p_deg=85.001, footer_pm_5p_deg=84.636, header_pm_20p_deg=117.1, header_pm_5p_deg=117.03, footer_ugf_mhz=0.34166, header_ugf_mhz=5.8017, header_ugf_5p_mhz=5.8134
row footer_phase_margin, met on the schematic: 72.0072 deg (at least 50) at ff iload=0; 10 values from 72.007 to 85.572
row header_phase_margin, met on the schematic: 63.9604 deg (at least 50) at ff iload=0; 10 values from 63.96 to 122.99
row stability_array_written, met on the schematic: 0 cells (at most 0) at tt iload=0; 10 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/scratch/stab5/spec

At the crossings the same start ran as the second command of `make
corner-crossings RUN_JOBS=4` (runs/corner_crossings.md, commit dd6c6b1):
eleven of the twelve runs settled with no cell unresolved, but ff_rc_high at
bleed current, which the 16 us start settles, failed with too small a time
step ("Error: Transient op failed, timestep too small"). So neither length
settles every point:

| Start | Sign-off corners, bleed | Sign-off corners, 20 uA | Crossings, bleed | Crossings, 20 uA |
|---|---|---|---|---|
| 16 us, 200 ns steps | 5 of 5 (CI, commit 782d8e5) | 5 of 5 (CI, commit 782d8e5) | 6 of 6 | 4 of 6 (sf_cold_low, ff_rc_high fail) |
| 32 us, 400 ns steps | 5 of 5 (above) | 5 of 5 (above) | 5 of 6 (ff_rc_high fails) | 6 of 6 |

## A second start after a failed first, tried and dropped

A bench that took the 16 us start and, where it left any cell unresolved,
took the 32 us start in its place, was run at ff_rc_high and sf_cold_low with
both loads (scratch runs in build/scratch/stabfb and build/scratch/stabfb2 on 2026-12-25, tree
at dd6c6b1 with the bench edited). The second start settled both
full-load cases with no cell unresolved and the AC analyses ran, but a first
start that fails leaves "Error: Transient op failed" in the log, which voids
the run (ff_rc_high, 20 uA: rows not measured), and the plot numbers of the
AC analyses moved with the extra operating point, so the bench now reads them
through plot names kept in variables. The fallback was dropped.

## The start chosen by the load current

The bench (commit 3ab5b82) takes the 16 us start at bleed current and the
32 us start with load current, which the table above shows settles every
corner and crossing. A check at the two hard crossings, both loads, run on
2026-12-25 on the tree just before that commit, whose bench and scripts it
commits unchanged:

$ signoff sim -j 3 signoff/crossings/zebret.toml stability --corner ff_rc_high,sf_cold_low --out build/scratch/stabpl
stability ff_rc_high iload=0: start_us=16, footer_ota_out_v=0.33414, footer_pass_vds_v=0.30007, header_ota_out_v=1.5116, header_pass_vds_v=0.88379, vm_v=1.0962, vsl_v=0.30007, unresolved_cells=0, footer_ugf_20p=2.2807e+05, footer_phase_20p=-100.99, header_ugf_20p=1.5857e+06, header_phase_20p=-105.45, footer_ugf_5p=2.479e+05, footer_phase_5p=-105.9, header_ugf_5p=1.5548e+06, header_phase_5p=-107.29, footer_pm_deg=74.096, header_pm_deg=72.706, footer_gm_db=33.652, header_gm_db=31.32, footer_pm_20p_deg=79.014, footer_pm_5p_deg=74.096, header_pm_20p_deg=74.549, header_pm_5p_deg=72.706, footer_ugf_mhz=0.22807, header_ugf_mhz=1.5857, header_ugf_5p_mhz=1.5548
stability ff_rc_high iload=2e-05: start_us=32, footer_ota_out_v=0.48293, footer_pass_vds_v=0.30327, header_ota_out_v=1.3183, header_pass_vds_v=0.88676, vm_v=1.0932, vsl_v=0.30327, unresolved_cells=0, footer_ugf_20p=3.0497e+05, footer_phase_20p=-93.234, header_ugf_20p=4.8762e+06, header_phase_20p=-63.342, footer_ugf_5p=3.0765e+05, footer_phase_5p=-93.682, header_ugf_5p=4.7683e+06, header_phase_5p=-63.483, footer_pm_deg=86.318, header_pm_deg=116.52, footer_gm_db=32.758, header_gm_db=15.735, footer_pm_20p_deg=86.766, footer_pm_5p_deg=86.318, header_pm_20p_deg=116.66, header_pm_5p_deg=116.52, footer_ugf_mhz=0.30497, header_ugf_mhz=4.8762, header_ugf_5p_mhz=4.7683
stability sf_cold_low iload=0: start_us=16, footer_ota_out_v=0.53618, footer_pass_vds_v=0.3016, header_ota_out_v=0.62972, header_pass_vds_v=0.52392, vm_v=1.0961, vsl_v=0.3016, unresolved_cells=0, footer_ugf_20p=3.161e+05, footer_phase_20p=-99.462, header_ugf_20p=2.3738e+06, header_phase_20p=-92.874, footer_ugf_5p=3.3316e+05, footer_phase_5p=-102.75, header_ugf_5p=2.3676e+06, header_phase_5p=-93.943, footer_pm_deg=77.255, header_pm_deg=86.057, footer_gm_db=38.423, header_gm_db=26.602, footer_pm_20p_deg=80.538, footer_pm_5p_deg=77.255, header_pm_20p_deg=87.126, header_pm_5p_deg=86.057, footer_ugf_mhz=0.3161, header_ugf_mhz=2.3738, header_ugf_5p_mhz=2.3676
stability sf_cold_low iload=2e-05: start_us=32, footer_ota_out_v=0.61969, footer_pass_vds_v=0.30301, header_ota_out_v=0.51067, header_pass_vds_v=0.5298, vm_v=1.0902, vsl_v=0.30301, unresolved_cells=0, footer_ugf_20p=3.8112e+05, footer_phase_20p=-94.387, header_ugf_20p=6.6644e+06, header_phase_20p=-56.511, footer_ugf_5p=3.8469e+05, footer_phase_5p=-94.925, header_ugf_5p=6.676e+06, header_phase_5p=-57.109, footer_pm_deg=85.075, header_pm_deg=122.89, footer_gm_db=38.46, header_gm_db=15.775, footer_pm_20p_deg=85.613, footer_pm_5p_deg=85.075, header_pm_20p_deg=123.49, header_pm_5p_deg=122.89, footer_ugf_mhz=0.38112, header_ugf_mhz=6.6644, header_ugf_5p_mhz=6.676
row footer_phase_margin, met on the schematic: 74.0961 deg (at least 50) at ff_rc_high iload=0; 4 values from 74.096 to 86.318
row header_phase_margin, met on the schematic: 72.7055 deg (at least 50) at ff_rc_high iload=0; 4 values from 72.706 to 122.89
row stability_array_written, met on the schematic: 0 cells (at most 0) at ff_rc_high iload=0; 4 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/scratch/stabpl/spec

The whole crossing run on this bench is in runs/corner_crossings.md; the
sign-off corners are run by CI.

Scratch folders are given relative to the project, as build/scratch/; these runs wrote them to a scratch folder outside the project.
