# model.md written by scripts/record_run.sh on 2026-12-25
# commit: 65133f5
# host: 8 cores
$ /usr/bin/time -f 'cpu: %U s user, %S s system, %e s wall' signoff sim -j 2 signoff/zebret.toml model --corner tt,ss,ff,sf,fs --out build/scratch/model/all
model tt: bias_error_mv=3.236, bias_error_uv=3236, ripple_rejection_db=30.67, wake_ns=3.6, idd_retain_ua=4.161, unresolved_cells=0
model ss: bias_error_mv=3.4048, bias_error_uv=3404.8, ripple_rejection_db=28.04, wake_ns=4.62, idd_retain_ua=3.3652, unresolved_cells=0
model ff: bias_error_mv=4.1764, bias_error_uv=4176.4, ripple_rejection_db=32.7, wake_ns=3.31, idd_retain_ua=6.1344, unresolved_cells=0
model sf: bias_error_mv=4.5083, bias_error_uv=4508.3, ripple_rejection_db=30.42, wake_ns=3.67, idd_retain_ua=4.5802, unresolved_cells=0
model fs: bias_error_mv=2.4953, bias_error_uv=2495.3, ripple_rejection_db=30.54, wake_ns=3.59, idd_retain_ua=3.9149, unresolved_cells=0
row model_agreement, met on the schematic: 4.5083 mV (at most 10) at sf; 5 values from 2.4953 to 4.5083
row ripple_rejection, missed on the schematic: 28.04 dB (at least 30) at ss; 5 values from 28.04 to 32.7, 1 outside
row model_array_written, met on the schematic: 0 cells (at most 0) at tt; 5 values from 0 to 0
row model_agreement_uv, met on the schematic: 4508.3 uV (at most 10000) at sf; 5 values from 2495.3 to 4508.3
Not a sign-off. Schematic of bitcell, precharge, sleep_switches, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__conb_1; runs in build/scratch/model/all/spec
cpu: 108.23 s user, 7.37 s system, 73.09 s wall
# exit status 0, 73 s wall
$ S=$PWD/build/scratch/model; rm -rf $S/faultcopy && mkdir -p $S/faultcopy && git ls-files | tar -cf - -T - | tar -xf - -C $S/faultcopy && cd $S/faultcopy && patch -p1 < tests/cases/faults/ladder_bits_crossed.patch && make build > $S/faultcopy_build.log 2>&1 && /usr/bin/time -f 'cpu: %U s user, %S s system, %e s wall' signoff sim signoff/zebret.toml model --corner tt --out $S/fault_tt; tail -9 $S/fault_tt/spec/model/tt/command.log
patching file layout/trim_ladder.tcl
model tt: bias_error_mv=14.905, bias_error_uv=14905, ripple_rejection_db=30.67, wake_ns=3.6, idd_retain_ua=4.1608, unresolved_cells=0
row model_agreement, missed on the schematic: 14.9053 mV (at most 10) at tt
row ripple_rejection, met on the schematic: 30.67 dB (at least 30) at tt
row model_array_written, met on the schematic: 0 cells (at most 0) at tt
row model_agreement_uv, missed on the schematic: 14905.3 uV (at most 10000) at tt
Not a sign-off. Schematic of bitcell, precharge, sleep_switches, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__conb_1; runs in build/scratch/model/fault_tt/spec
Command exited with non-zero status 1
cpu: 27.18 s user, 1.73 s system, 28.70 s wall
transistor load_11_11 (check): vm 1.125227 V, vsl 0.318015 V, bias 0.807212 V, model bias 0.795484 V
transistor array_center (check): vm 1.096712 V, vsl 0.301304 V, bias 0.795408 V, model bias 0.795467 V
worst condition: low_3_11
bias_error_mv = 14.9053
bias_error_uv = 14905.3
ripple_rejection_db = 30.67
wake_ns = 3.60
idd_retain_ua = 4.1608
unresolved_cells = 0
# exit status 0, 36 s wall

## Reading

The model agreement row is met at all five corners, worst 4.51 mV at sf,
against 10 mV. Worst condition at every corner is codes 11 and 11 with 20 uA
between the rails, a check condition. The fit uses codes 8 and 8, codes 0 and
15 crossed between the rails and 1.70 V; the checks are codes 3 and 11 crossed
at 1.62 and 1.98 V, codes 11 and 11 with 20 uA, and the center held by the
written array in its transient. No cell was unresolved at any corner.

The stretch row of 30 dB ripple rejection is met at four corners and missed
at ss (28.04 dB). The 1 ms record of runs/model_ripple.md gives the same
figure as the bench's 60 us record to 0.001 dB at every corner.

The five corners took 115.6 CPU-seconds with two jobs, about 23 CPU-seconds a
corner including signoff's own netlisting. One corner alone took 28.9
CPU-seconds in the second command.

With the planted fault ladder_bits_crossed applied to a copy and its layouts
rebuilt, the bench gives 14.91 mV at tt against 10 mV, so the model agreement
row fails. The fault was run at tt only here; CI runs it at every corner.

Scratch folders are given relative to the project, as build/scratch/; these runs wrote them to a scratch folder outside the project.
