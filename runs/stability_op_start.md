# Stability operating point from a longer first step

The stability testbench takes its operating point from a transient (optran) that starts from the written array state and the initial conditions of the rails. From commit 5d460f1 this transient runs for 16 us in steps of up to 200 ns, in place of 8 us in steps of up to 100 ns. AC analyses and solver options are unchanged, and the initial conditions in the shared rails include are unchanged.

## 1 Cause

The transient starts every transistor charge at zero bias, because no DC iteration precedes it, while the listed nodes start at their initial conditions. Its first step is a ten-thousandth of its length (0.8 ns over 8 us). At sf, -40 C, 1.62 V and at ff, 125 C, 1.98 V with high passives that step left a singular matrix at vm, each retry at an eighth of the step failed the same way, and every node ended at nan after 556 s of CPU. The reading is that the displacement currents of the inconsistent charges grow as the step shrinks, which the results below support but do not prove. A start with the sense nodes added to the initial conditions failed the same way. A supply-ramped start (ramp 2 us, 10 us in all) converged at sf, -40 C, 1.62 V with the rails in place but left all 256 cells unresolved. A first step of 1.6 ns (16 us in steps of up to 200 ns) converged with no cell unresolved.

## 2 Results

Each row below is one stability run with the committed bench. Phase margins are the worse of the 5 pF and 20 pF pin loads. Rows marked "not run" have no figure.

| corner | iload | operating point | unresolved_cells | vm_v (V) | vsl_v (V) | header_pm_deg | footer_pm_deg |
|---|---|---|---|---|---|---|---|
| tt | 0 | converged | 0 | 1.0967 | 0.30131 | 54.51 | 75.10 |
| tt | 20 uA | converged | 0 | 1.0952 | 0.30304 | 100.38 | 85.13 |
| ss | 0 | converged | 0 | 1.0963 | 0.30226 | 67.91 | 77.81 |
| ss | 20 uA | converged | 0 | 1.0944 | 0.30347 | 108.43 | 85.55 |
| ff | 0 | converged | 0 | 1.0964 | 0.2998 | 47.61 | 71.92 |
| ff | 20 uA | converged | 0 | 1.0949 | 0.30234 | 91.44 | 84.11 |
| sf | 0 | converged | 0 | 1.0979 | 0.29985 | 53.47 | 72.45 |
| sf | 20 uA | converged | 0 | 1.0959 | 0.30226 | 98.62 | 85.18 |
| fs | 0 | converged | 0 | 1.0957 | 0.30216 | 58.55 | 76.78 |
| fs | 20 uA | converged | 0 | 1.0945 | 0.30357 | 102.08 | 84.64 |
| sf_cold_low | 0 | converged | 0 | 1.0952 | 0.30164 | 69.16 | 77.19 |
| sf_cold_low | 20 uA | converged | 0 | 1.0904 | 0.30325 | 107.72 | 85.01 |
| ff_rc_high | 0 | converged | 0 | 1.0967 | 0.29974 | 56.64 | 73.98 |
| ff_rc_high | 20 uA | converged | 0 | 1.0945 | 0.30281 | 103.04 | 86.34 |
| ss_cold_low | 0 | not run | | | | | |
| ss_cold_low | 20 uA | not run | | | | | |
| ff_hot_low | 0 | not run | | | | | |
| ff_hot_low | 20 uA | not run | | | | | |
| fs_hot_high | 0 | not run | | | | | |
| fs_hot_high | 20 uA | not run | | | | | |
| ss_rc_low | 0 | not run | | | | | |
| ss_rc_low | 20 uA | not run | | | | | |

The header margin at ff, 125 C and no added load (47.61 degrees, 48.64 at 20 pF) misses the row's 50 degrees. The operating point there (VM 1.0964 V, VSL 0.2998 V) is that of earlier records, and no run of the previous start at ff was made with the present AC analyses.

The crossings ss_cold_low, ff_hot_low, fs_hot_high and ss_rc_low were not run with this start.

## 3 Cost

One stability run (one operating point and eight AC analyses, each of which reruns the transient) at tt, 1.8 V, 27 C and no added load took 170.7 s of CPU (165.8 s user, 4.9 s system) with the 8 us start and 174.9 s (172.1 s user, 2.9 s system) with the 16 us start, 2.5 % more. The second figure was taken while other runs shared the machine. The phase margins of the two starts at tt agree within 0.003 degrees (header 54.5064 and 54.5085, footer 75.1039 and 75.1019).

## 4 Runs

| record | command | commit | date (UTC) | verdict |
|---|---|---|---|---|
| stability_op_start_before_tt.txt | signoff sim signoff/zebret.toml stability --corner tt --at iload=0 | a4946e3 | 2026-12-24 19:55 | rows met |
| stability_op_start_crossings.txt | signoff sim signoff/crossings/zebret.toml stability --corner sf_cold_low,ff_rc_high | 5d460f1 | 2026-12-24 19:58 | rows met |
| stability_op_start_corners.txt | signoff sim signoff/zebret.toml stability --corner tt --at iload=0, then --corner sf,tt,ss,ff,fs | 5d460f1 | 2026-12-24 20:02 | tt met; second command exit 1, six runs killed for memory |
| stability_op_start_corners_rerun.txt | signoff sim -j 2 signoff/zebret.toml stability --corner sf,ff,tt,ss --at iload=0,2e-5 | 5d460f1 | 2026-12-24 20:20 | header_phase_margin missed at ff, iload 0; other rows met |
