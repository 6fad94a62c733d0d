# Retention runs made again after the sixth clean-clone run

Four retention runs of the sixth clean-clone run (commit 782d8e5) were ended
by the out-of-memory killer. They were run again on 2026-12-24 from 22:22 to
22:38 UTC in the same clean clone (commit 782d8e5, its build
unchanged), with nothing else running on the machine, by the two commands
below. The "with uncommitted changes" on the commit lines comes from the
record script, whose check of the tree fails for a record written outside
the repository; the clone was clean. All four read back with 0 bit errors.

| Run | Bit errors | Least bias | Settled | Plateau at 1.98 V | Plateau at 1.62 V | Least on a falling edge | Most on a rising edge |
|---|---|---|---|---|---|---|---|
| tt, pattern 0 | 0 | 766.9 mV | 793.6 mV | 787.5 mV | 796.9 mV | 766.9 mV | 815.1 mV |
| tt, pattern 1 | 0 | 766.9 mV | 793.6 mV | 787.5 mV | 796.9 mV | 766.9 mV | 815.1 mV |
| ss, pattern 1 | 0 | 754.4 mV | 794.3 mV | 784.9 mV | 795.7 mV | 754.4 mV | 816.9 mV |
| ff, pattern 1 | 0 | 773.6 mV | 793.0 mV | 791.4 mV | 797.6 mV | 773.6 mV | 813.9 mV |

With the six runs that finished in the sixth run, every corner and pattern
read back with 0 bit errors, and the least cell bias is 754.4 mV (ss), which
meets retention_bias_min's 700 mV.

# ret_redo_tt.md written by scripts/record_run.sh on 2026-12-24
# commit: 782d8e5 with uncommitted changes
# host: 8 cores
$ signoff sim -j 2 signoff/zebret.toml retention --corner tt --at pattern=0,1 --out build/scratch/runs/ret_redo_tt
retention tt pattern=0.0: tisolate=1.7509e-06, trelease=3.4512e-06, bias_lowest=0.76686, bias_before_wake=0.79365, bias_high=0.78751, bias_low=0.79686, bias_fall1=0.76686, bias_fall2=0.77002, bias_rise=0.81513, q0s=-0.00044502..1.7999, q1s=-0.00058988..1.8, q2s=-0.00044502..1.7999, q3s=-0.00058988..1.8, q4s=-0.00044502..1.7999, q5s=-0.00058988..1.8, q6s=-0.00044502..1.7999, q7s=-0.00058988..1.8, q8s=-0.00044502..1.7999, q9s=-0.00058988..1.8, q10s=-0.00044502..1.7999, q11s=-0.00058988..1.8, q12s=-0.00044502..1.7999, q13s=-0.00058988..1.8, q14s=-0.00044502..1.7999, q15s=-0.00058988..1.8, bit_errors=0, bias_min_mv=766.86, bias_settled_mv=793.65, isolate_ns=1750.9, release_ns=3451.2 and 6 more
retention tt pattern=1.0: tisolate=1.7509e-06, trelease=3.4512e-06, bias_lowest=0.76686, bias_before_wake=0.79365, bias_high=0.78751, bias_low=0.79686, bias_fall1=0.76686, bias_fall2=0.77002, bias_rise=0.81513, q0s=-0.00058988..1.8, q1s=-0.00044507..1.7999, q2s=-0.00058988..1.8, q3s=-0.00044507..1.7999, q4s=-0.00058988..1.8, q5s=-0.00044507..1.7999, q6s=-0.00058988..1.8, q7s=-0.00044507..1.7999, q8s=-0.00058988..1.8, q9s=-0.00044507..1.7999, q10s=-0.00058988..1.8, q11s=-0.00044507..1.7999, q12s=-0.00058988..1.8, q13s=-0.00044507..1.7999, q14s=-0.00058988..1.8, q15s=-0.00044507..1.7999, bit_errors=0, bias_min_mv=766.86, bias_settled_mv=793.65, isolate_ns=1750.9, release_ns=3451.2 and 6 more
row retention_typical, met on the schematic: 0 bits (at most 0) at tt pattern=0.0; 2 values from 0 to 0
row retention, met on the schematic: 0 bits (at most 0) at tt pattern=0.0; 2 values from 0 to 0
row retention_bias_min, met on the schematic: 766.8561 mV (at least 700) at tt pattern=0.0; 2 values from 766.86 to 766.86
row retention_bias_settled, met on the schematic: 793.6478 mV (at least 700, at most 900) at tt pattern=0.0; 2 values from 793.65 to 793.65
Not a sign-off. Schematic of sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__conb_1, sleep_sequencer, sky130_fd_sc_hd__lpflow_inputiso0p_1 and 7 more; runs in build/scratch/runs/ret_redo_tt/spec
# exit status 0, 897 s wall

# ret_redo_ssff.md written by scripts/record_run.sh on 2026-12-24
# commit: 782d8e5 with uncommitted changes
# host: 8 cores
$ signoff sim -j 2 signoff/zebret.toml retention --corner ss,ff --at pattern=1 --out build/scratch/runs/ret_redo_ssff
retention ss pattern=1.0: tisolate=1.751e-06, trelease=3.4517e-06, bias_lowest=0.75445, bias_before_wake=0.79433, bias_high=0.78492, bias_low=0.79571, bias_fall1=0.75445, bias_fall2=0.75701, bias_rise=0.81688, q0s=-0.00017721..1.6201, q1s=-0.00029731..1.62, q2s=-0.00017721..1.6201, q3s=-0.00029731..1.62, q4s=-0.00017721..1.6201, q5s=-0.00029731..1.62, q6s=-0.00017721..1.6201, q7s=-0.00029731..1.62, q8s=-0.00017721..1.6201, q9s=-0.00029731..1.62, q10s=-0.00017721..1.6201, q11s=-0.00029731..1.62, q12s=-0.00017721..1.6201, q13s=-0.00029731..1.62, q14s=-0.00017721..1.6201, q15s=-0.00029731..1.62, bit_errors=0, bias_min_mv=754.45, bias_settled_mv=794.33, isolate_ns=1751, release_ns=3451.7 and 6 more
retention ff pattern=1.0: tisolate=1.7508e-06, trelease=3.4511e-06, bias_lowest=0.77358, bias_before_wake=0.79298, bias_high=0.79143, bias_low=0.79755, bias_fall1=0.77358, bias_fall2=0.77609, bias_rise=0.81394, q0s=-0.00078209..1.9801, q1s=-0.00062732..1.98, q2s=-0.00078209..1.9801, q3s=-0.00062732..1.98, q4s=-0.00078209..1.9801, q5s=-0.00062732..1.98, q6s=-0.00078209..1.9801, q7s=-0.00062732..1.98, q8s=-0.00078209..1.9801, q9s=-0.00062732..1.98, q10s=-0.00078209..1.9801, q11s=-0.00062732..1.98, q12s=-0.00078209..1.9801, q13s=-0.00062732..1.98, q14s=-0.00078209..1.9801, q15s=-0.00062732..1.98, bit_errors=0, bias_min_mv=773.58, bias_settled_mv=792.98, isolate_ns=1750.8, release_ns=3451.1 and 6 more
row retention_typical, met on the schematic: 0 bits (at most 0) at ss pattern=1.0; 2 values from 0 to 0
row retention, met on the schematic: 0 bits (at most 0) at ss pattern=1.0; 2 values from 0 to 0
row retention_bias_min, met on the schematic: 754.4478 mV (at least 700) at ss pattern=1.0; 2 values from 754.45 to 773.58
row retention_bias_settled, met on the schematic: 792.9765 mV (at least 700, at most 900) at ff pattern=1.0; 2 values from 792.98 to 794.33
Not a sign-off. Schematic of sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__conb_1, sleep_sequencer, sky130_fd_sc_hd__lpflow_inputiso0p_1 and 7 more; runs in build/scratch/runs/ret_redo_ssff/spec
# exit status 0, 952 s wall

Scratch folders are given relative to the project, as build/scratch/; these runs wrote them to a scratch folder outside the project.
