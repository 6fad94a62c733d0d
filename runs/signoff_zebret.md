# Sign-off run of signoff/zebret.toml on a clean clone

| Item | Value |
|---|---|
| Command | `bash .ci/run` (`make test`, which runs `signoff run -j 5 signoff/zebret.toml`) |
| Commit | 871020e |
| Date | 2026-12-23, 21:51 to 23:21 UTC, empty HOME, shared/ beside the clone |
| Verdict | SIGNOFF FAIL: spec 27 of 38 items passed; lock and faults passed |

Every failed item but one was on signoff/pending: the model and sequencer rows
not built yet, retention_bias_min and sleep_entry_bias (the entry dip), and
loop_headroom with regulators_op_array_written (the bench probes devices by
name). The one that was not, trim_array_written, failed in 7 of 600 trim runs
(fs and ss at 125 C), where long gear steps left cells at their metastable
point. It was mended after this run (doc/design_notes.rst).

The table below is the run's build/signoff/zebret/spec/table.md, copied
unchanged. Its status says "on the schematic" because the array, the
switches and the standard cells are simulated from their netlists; the bias
generator, the trim ladder and both regulators are simulated from their
extraction in every row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Retention, checkerboard and inverse, typical corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Retention, checkerboard and inverse, every corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V | at most 20 | 1.0656 | mV | sf temp=-40 | 0.5265 | 1.0656 | met on the schematic |
| Cell bias error from 0.80 V after trim | at most 30 | 6.882 | mV | sf temp=125 sample 14 | 0.007 | 6.882 | met on the schematic |
| Cell bias error from 0.80 V before trim | no limit | 8.491 | mV | tt temp=-40 sample 1 | 0.005 | 20.06 | measured on the schematic (stretch) |
| Hold SNM at a 0.77 V cell bias | at least 80 | 207.54 | mV | sf temp=-40 sample 18 | 207.54 | 341.86 | met on the schematic |
| Footer loop phase margin | at least 50 | 76.725 | deg | ff iload=0 | 76.725 | 85.126 | met on the schematic |
| Header loop phase margin | at least 50 | 51.976 | deg | ff iload=0 | 51.976 | 108.92 | met on the schematic |
| Bias start-up time from regulator enable | at most 1 | 0.020755 | us | ss temp=-40 | 0.008652 | 0.020755 | met on the schematic |
| Rail error 200 ns after sleep exit | at most 20 | 0.474 | mV | ss | 0.474 | 0.474 | met on the schematic |
| Sleep current, VDD and VREF together | at most 10 | 6.4924 | uA | tt | 6.4924 | 6.4924 | met on the schematic |
| Sleep current at fast, 125 C and 1.98 V | at most 20 | 9.3666 | uA | ff | 9.3666 | 9.3666 | met on the schematic (stretch) |
| Model cell bias against transistors | at most 10 |  | mV |  |  |  | not measured |
| Rejection of 100 kHz supply ripple in the cell bias | at least 30 |  | dB |  |  |  | not measured (stretch) |
| Sequencer self-checking bench around the model | at most 0 |  | checks |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  | violations |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Least cell bias from switch release to wake | at least 700 | 647.25 | mV | tt pattern=0 | 647.25 | 766.73 | missed on the schematic |
| Settled cell bias just before wake, retention bench | at least 700, at most 900 | 790.08 | mV | fs pattern=0 | 790.08 | 798 | met on the schematic |
| Settled cell bias just before wake, sleep bench | at least 700, at most 900 | 795.48 | mV | tt | 795.48 | 795.48 | met on the schematic |
| Settled cell bias just before wake, wake bench | at least 700, at most 900 | 794.13 | mV | ss | 794.13 | 794.13 | met on the schematic |
| Least cell bias from switch release, sleep entry | at least 700 | 643.12 | mV | tt | 643.12 | 643.12 | missed on the schematic |
| Least cell bias from switch release, slow corner | at least 700 | 729.93 | mV | ss | 729.93 | 729.93 | met on the schematic |
| Cells unresolved in the line bench | at most 0 | 0 | cells | tt temp=-40 | 0 | 0 | met on the schematic |
| Cells unresolved at the stability operating point | at most 0 | 0 | cells | tt iload=0 | 0 | 0 | met on the schematic |
| Cells unresolved in any trim measurement | at most 0 | 141 | cells | fs temp=125 sample 14 | 0 | 141 | missed on the schematic |
| Cells unresolved at the loop operating points | at most 0 |  | cells |  |  |  | not measured |
| Least saturation margin of the loop devices above 4kT/q + 50 mV | at least 0 |  | mV |  |  |  | not measured |
| Cell bias error from 0.80 V after trim, in microvolts | at most 30000 | 6882 | uV | sf temp=125 sample 14 | 7 | 6882 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V, in microvolts | at most 20000 | 1065.6 | uV | sf temp=-40 | 526.5 | 1065.6 | met on the schematic |
| VM from its reference over the supply range, hot fast corner | at most 3000 | 2691.1 | uV | ff temp=125 | 2691.1 | 2691.1 | met on the schematic |
| VSL from its reference over the supply range, hot fast corner | at most 3000 | 209.69 | uV | ff temp=125 | 209.69 | 209.69 | met on the schematic |
| Drop across the bias resistor after start-up | at least 45, at most 130 | 57.595 | mV | ss temp=-40 | 57.595 | 96.651 | met on the schematic |
| VM after start-up and switch release | at least 1060, at most 1140 | 1095.2 | mV | fs temp=125 | 1095.2 | 1097.9 | met on the schematic |
| VSL after start-up and switch release | at least 260, at most 340 | 302.18 | mV | fs temp=-40 | 299.81 | 302.18 | met on the schematic |
| Hold SNM at a 0.67 V cell bias | at least 80 | 119.69 | mV | sf temp=-40 vm_level=0.97 sample 18 | 119.69 | 283.2 | met on the schematic |
| Row-keyed write and read of every row at full rails | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| ADDR and D level while the sleep current is measured | at least 45, at most 55 | 50.003 | % of VDD | tt | 50.003 | 50.003 | met on the schematic |
| Rail error 200 ns after sleep exit, in microvolts | at most 20000 | 474 | uV | ss | 474 | 474 | met on the schematic |

## Second run, after the trim mend

`bash .ci/run` ran again on a clean clone of commit 70de9c1 with an empty HOME,
from 23:24 to 00:42 UTC on 2026-12-23/24, with five jobs. It exited 0 in
4,663 s and ended in SIGNOFF OPEN: spec 28 of 38 items passed, and every
failed item is on signoff/pending. Its table equals the one above in every
row but one: cells unresolved in any trim measurement, 0 in all 600 runs, of
which 7 (the runs that failed above) repeated a measurement with fine steps.
The `make` of a fresh clone shared the machine for 14 minutes of this run.

## Third run, after the entry dip and the channel joins

`bash .ci/run` ran on a clean clone of commit b3ca603 with an empty HOME and
a copy of shared/ beside it, from 03:52 to 05:22 UTC on 2026-12-24, with five
jobs. It exited 0 in 5,402 s and ended in SIGNOFF OPEN: spec 32 of 38 items
passed, lock and faults passed (the planted fault footer_switch_gate caught),
and the six failed items (model_agreement and the five sequencer rows) are on
signoff/pending. The four drawn leaves each ended in SIGNOFF PASS, with the
planted layout fault kick_via_missing caught, the unit tests gave 60 passed,
and the sequencer test 237 checks on the RTL and 226 on the netlist with all
five planted bugs caught. `make operating-points` (one job) and `make
corner-crossings` (three jobs) shared the machine for the second half of the
run. Commits after b3ca603 change only doc/design_review.rst, the run
recorder scripts/record_run.sh and records under runs/.

The table below is the run's build/signoff/zebret/spec/table.md, copied
unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Retention, checkerboard and inverse, typical corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Retention, checkerboard and inverse, every corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V | at most 20 | 1.0868 | mV | sf temp=-40 | 0.5471 | 1.0868 | met on the schematic |
| Cell bias error from 0.80 V after trim | at most 30 | 6.466 | mV | ss temp=125 sample 13 | 0.002 | 6.466 | met on the schematic |
| Cell bias error from 0.80 V before trim | no limit | 10.653 | mV | tt temp=-40 sample 1 | 0.002 | 20.185 | measured on the schematic (stretch) |
| Hold SNM at a 0.77 V cell bias | at least 80 | 207.54 | mV | sf temp=-40 sample 18 | 207.54 | 341.86 | met on the schematic |
| Footer loop phase margin | at least 50 | 77.262 | deg | ff iload=0 | 77.262 | 85.867 | met on the schematic |
| Header loop phase margin | at least 50 | 53.074 | deg | ff iload=0 | 53.074 | 109.76 | met on the schematic |
| Bias start-up time from regulator enable | at most 1 | 0.020607 | us | ss temp=-40 | 0.008604 | 0.020607 | met on the schematic |
| Rail error 200 ns after sleep exit | at most 20 | 0.475 | mV | ss | 0.475 | 0.475 | met on the schematic |
| Sleep current, VDD and VREF together | at most 10 | 6.4635 | uA | tt | 6.4635 | 6.4635 | met on the schematic |
| Sleep current at fast, 125 C and 1.98 V | at most 20 | 9.3627 | uA | ff | 9.3627 | 9.3627 | met on the schematic (stretch) |
| Model cell bias against transistors | at most 10 |  | mV |  |  |  | not measured |
| Rejection of 100 kHz supply ripple in the cell bias | at least 30 |  | dB |  |  |  | not measured (stretch) |
| Sequencer self-checking bench around the model | at most 0 |  | checks |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  | violations |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Least cell bias from switch release to wake | at least 700 | 765.27 | mV | ss pattern=0 | 765.27 | 777.1 | met on the schematic |
| Settled cell bias just before wake, retention bench | at least 700, at most 900 | 790.53 | mV | fs pattern=0 | 790.53 | 798.01 | met on the schematic |
| Settled cell bias just before wake, sleep bench | at least 700, at most 900 | 795.46 | mV | tt | 795.46 | 795.46 | met on the schematic |
| Settled cell bias just before wake, wake bench | at least 700, at most 900 | 794.14 | mV | ss | 794.14 | 794.14 | met on the schematic |
| Least cell bias from switch release, sleep entry | at least 700 | 775.57 | mV | tt | 775.57 | 775.57 | met on the schematic |
| Least cell bias from switch release, slow corner | at least 700 | 723.63 | mV | ss | 723.63 | 723.63 | met on the schematic |
| Cells unresolved in the line bench | at most 0 | 0 | cells | tt temp=-40 | 0 | 0 | met on the schematic |
| Cells unresolved at the stability operating point | at most 0 | 0 | cells | tt iload=0 | 0 | 0 | met on the schematic |
| Cells unresolved in any trim measurement | at most 0 | 0 | cells | tt temp=-40 sample 1 | 0 | 0 | met on the schematic |
| Cells unresolved at the loop operating points | at most 0 | 0 | cells | tt trim_sl=0 trim_vm=0 vdd=1.62 | 0 | 0 | met on the schematic |
| Least saturation margin of the loop devices above 4kT/q + 50 mV | at least 0 | 15.043 | mV | ff trim_sl=0 trim_vm=0 vdd=1.62 | 15.043 | 139.62 | met on the schematic |
| Cell bias error from 0.80 V after trim, in microvolts | at most 30000 | 6466 | uV | ss temp=125 sample 13 | 2 | 6466 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V, in microvolts | at most 20000 | 1086.8 | uV | sf temp=-40 | 547.1 | 1086.8 | met on the schematic |
| VM from its reference over the supply range, hot fast corner | at most 3000 | 2691.4 | uV | ff temp=125 | 2691.4 | 2691.4 | met on the schematic |
| VSL from its reference over the supply range, hot fast corner | at most 3000 | 213.54 | uV | ff temp=125 | 213.54 | 213.54 | met on the schematic |
| Drop across the bias resistor after start-up | at least 45, at most 130 | 57.595 | mV | ss temp=-40 | 57.595 | 96.651 | met on the schematic |
| VM after start-up and switch release | at least 1060, at most 1140 | 1095.2 | mV | fs temp=125 | 1095.2 | 1097.9 | met on the schematic |
| VSL after start-up and switch release | at least 260, at most 340 | 302.18 | mV | fs temp=-40 | 299.81 | 302.18 | met on the schematic |
| Hold SNM at a 0.67 V cell bias | at least 80 | 119.69 | mV | sf temp=-40 vm_level=0.97 sample 18 | 119.69 | 283.2 | met on the schematic |
| Row-keyed write and read of every row at full rails | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| ADDR and D level while the sleep current is measured | at least 45, at most 55 | 50.018 | % of VDD | tt | 50.018 | 50.018 | met on the schematic |
| Rail error 200 ns after sleep exit, in microvolts | at most 20000 | 475 | uV | ss | 475 | 475 | met on the schematic |

## Fourth run, with a raised pivot threshold in the stability bench

`bash .ci/run` ran on a clean clone of commit 29bd2c3 with an empty HOME and
a copy of shared/ beside it, from 10:48 to 12:14 UTC on 2026-12-24, with five
jobs. It exited 2 in 5,179 s and ended in SIGNOFF FAIL: spec 29 of 38 items
passed, lock and faults passed (footer_switch_gate caught). Beside the six
pending rows, footer_phase_margin, header_phase_margin and
stability_array_written failed, none of them on signoff/pending: at sf,
125 C and 20 uA of added load the stability deck, which then set KLU's
relative pivot threshold to 1e-2, ended its operating-point transient at
VSL 8.9 V with all 256 cells unresolved, and no footer unity-gain crossing
was found. The other nine stability runs measured both margins (least
header 52.69 degrees at ff, footer 77.20). The threshold was taken out
after this run (commit e5cb2b6), which returns the bench to the one of the
third run. On that tree, `signoff sim -j 5 signoff/zebret.toml stability`
met both phase-margin rows and stability_array_written at all five corners
(header 53.07 degrees and footer 77.26 at ff, as in the third run;
runs/stability_after_revert.txt); the whole of CI has not been run on it. The
four drawn leaves each ended in SIGNOFF PASS, with
kick_via_missing caught; the unit tests gave 60 passed, and the sequencer
test 237 checks on the RTL and 226 on the netlist with all five planted bugs
caught. A retention run of a scratch deck (one job) shared the machine from
11:06 to 11:17.

Every other row matched the third run: retention 0 bits everywhere,
retention_bias_min 765.27 mV (ss), sleep_entry_bias 775.57 mV (tt),
wake_entry_bias 723.63 mV (ss), trim 6.466 mV, line 1.0868 mV, loop_headroom
15.043 mV, vm_hot_error 2.6914 mV, sleep 6.4635 uA, hold SNM 207.54 mV and
119.69 mV at 0.67 V.

## Fifth run, after the revert

`bash .ci/run` ran on a clean clone of commit c710c91 with an empty HOME and
a copy of shared/ beside it, from 12:46 to 13:54 UTC on 2026-12-24, with five
jobs and nothing else running. It exited 0 in 4,102 s and ended in SIGNOFF
OPEN: spec 32 of 38 items passed, lock and faults passed (footer_switch_gate
caught), and the six failed items (model_agreement and the five sequencer
rows) are on signoff/pending. The four drawn leaves each ended in SIGNOFF
PASS with kick_via_missing caught, the unit tests gave 60 passed, and the
sequencer test caught all five planted bugs. Its
build/signoff/zebret/spec/table.md is identical, line for line, to the third
run's table above.

## Sixth run, after the drawn-core repairs

`bash .ci/run` ran on a clean clone of commit 782d8e5 with an empty HOME and
a copy of shared/ beside it, from 21:11 to 22:21 UTC on 2026-12-24, with five
jobs. It exited 2 with SIGNOFF FAIL: spec 28 of 38 items passed, lock and
faults passed (footer_switch_gate caught). The six model and sequencer rows
failed as on signoff/pending. The four retention rows were not measured,
because four of the ten retention runs (tt with both patterns, ss and ff with
pattern 1) were ended by the out-of-memory killer (ngspice exit code -9) at
about 21:15, when other simulations outside CI shared the machine. The four
drawn leaves each ended in SIGNOFF PASS with kick_via_missing caught, the
unit tests gave 60 passed, and the sequencer test caught all five planted
bugs. Every other row was met; the table below is the run's
build/signoff/zebret/spec/table.md, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Retention, checkerboard and inverse, typical corner | at most 0 |  | bits |  |  |  | not measured |
| Retention, checkerboard and inverse, every corner | at most 0 |  | bits |  |  |  | not measured |
| Cell bias change over 1.62 to 1.98 V | at most 20 | 1.1822 | mV | sf temp=-40 | 0.6453 | 1.1822 | met on the schematic |
| Cell bias error from 0.80 V after trim | at most 30 | 6.171 | mV | ff temp=-40 sample 19 | 0.003 | 6.171 | met on the schematic |
| Cell bias error from 0.80 V before trim | no limit | 8.88 | mV | tt temp=-40 sample 1 | 0.015 | 16.952 | measured on the schematic (stretch) |
| Hold SNM at a 0.77 V cell bias | at least 80 | 207.54 | mV | sf temp=-40 sample 18 | 207.54 | 341.86 | met on the schematic |
| Footer loop phase margin | at least 50 | 72.007 | deg | ff iload=0 | 72.007 | 85.531 | met on the schematic |
| Header loop phase margin | at least 50 | 63.999 | deg | ff iload=0 | 63.999 | 123.15 | met on the schematic |
| Bias start-up time from regulator enable | at most 1 | 0.019387 | us | ss temp=-40 | 0.008002 | 0.019387 | met on the schematic |
| Rail error 200 ns after sleep exit | at most 20 | 0.47 | mV | ss | 0.47 | 0.47 | met on the schematic |
| Sleep current, VDD and VREF together | at most 10 | 6.4679 | uA | tt | 6.4679 | 6.4679 | met on the schematic |
| Sleep current at fast, 125 C and 1.98 V | at most 20 | 9.3407 | uA | ff | 9.3407 | 9.3407 | met on the schematic (stretch) |
| Model cell bias against transistors | at most 10 |  | mV |  |  |  | not measured |
| Rejection of 100 kHz supply ripple in the cell bias | at least 30 |  | dB |  |  |  | not measured (stretch) |
| Sequencer self-checking bench around the model | at most 0 |  | checks |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  | violations |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Least cell bias from switch release to wake | at least 700 |  | mV |  |  |  | not measured |
| Settled cell bias just before wake, retention bench | at least 700, at most 900 |  | mV |  |  |  | not measured |
| Settled cell bias just before wake, sleep bench | at least 700, at most 900 | 795.45 | mV | tt | 795.45 | 795.45 | met on the schematic |
| Settled cell bias just before wake, wake bench | at least 700, at most 900 | 794.09 | mV | ss | 794.09 | 794.09 | met on the schematic |
| Least cell bias from switch release, sleep entry | at least 700 | 777.26 | mV | tt | 777.26 | 777.26 | met on the schematic |
| Least cell bias from switch release, slow corner | at least 700 | 732.31 | mV | ss | 732.31 | 732.31 | met on the schematic |
| Cells unresolved in the line bench | at most 0 | 0 | cells | tt temp=-40 | 0 | 0 | met on the schematic |
| Cells unresolved at the stability operating point | at most 0 | 0 | cells | tt iload=0 | 0 | 0 | met on the schematic |
| Cells unresolved in any trim measurement | at most 0 | 0 | cells | tt temp=-40 sample 1 | 0 | 0 | met on the schematic |
| Cells unresolved at the loop operating points | at most 0 | 0 | cells | tt trim_sl=0 trim_vm=0 vdd=1.62 | 0 | 0 | met on the schematic |
| Least saturation margin of the loop devices above 4kT/q + 50 mV | at least 0 | 15.043 | mV | ff trim_sl=0 trim_vm=0 vdd=1.62 | 15.043 | 139.62 | met on the schematic |
| Cell bias error from 0.80 V after trim, in microvolts | at most 30000 | 6171 | uV | ff temp=-40 sample 19 | 3 | 6171 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V, in microvolts | at most 20000 | 1182.2 | uV | sf temp=-40 | 645.3 | 1182.2 | met on the schematic |
| VM from its reference over the supply range, hot fast corner | at most 3000 | 2692.1 | uV | ff temp=125 | 2692.1 | 2692.1 | met on the schematic |
| VSL from its reference over the supply range, hot fast corner | at most 3000 | 215.58 | uV | ff temp=125 | 215.58 | 215.58 | met on the schematic |
| Drop across the bias resistor after start-up | at least 45, at most 130 | 57.594 | mV | ss temp=-40 | 57.594 | 96.651 | met on the schematic |
| VM after start-up and switch release | at least 1060, at most 1140 | 1095.1 | mV | fs temp=125 | 1095.1 | 1097.9 | met on the schematic |
| VSL after start-up and switch release | at least 260, at most 340 | 302.18 | mV | fs temp=-40 | 299.81 | 302.18 | met on the schematic |
| Hold SNM at a 0.67 V cell bias | at least 80 | 119.69 | mV | sf temp=-40 vm_level=0.97 sample 18 | 119.69 | 283.2 | met on the schematic |
| Row-keyed write and read of every row at full rails | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| ADDR and D level while the sleep current is measured | at least 45, at most 55 | 50.018 | % of VDD | tt | 50.018 | 50.018 | met on the schematic |
| Rail error 200 ns after sleep exit, in microvolts | at most 20000 | 470 | uV | ss | 470 | 470 | met on the schematic |

The six retention runs that finished read back with 0 bit errors. Their
cell bias, with the plateaus just before the falling edges and the least and
most bias on the 1 us supply edges, is below (mV).

| Run | Least bias | Settled | Plateau at 1.98 V | Plateau at 1.62 V | Least on a falling edge | Most on a rising edge |
|---|---|---|---|---|---|---|
| ff, pattern 0 | 773.6 | 793.0 | 791.4 | 797.6 | 773.6 | 813.9 |
| fs, pattern 0 | 762.9 | 790.1 | 787.9 | 794.7 | 762.9 | 813.1 |
| fs, pattern 1 | 762.9 | 790.1 | 787.9 | 794.7 | 762.9 | 813.1 |
| sf, pattern 0 | 767.8 | 798.0 | 790.1 | 799.7 | 767.8 | 818.2 |
| sf, pattern 1 | 767.8 | 798.0 | 790.1 | 799.7 | 767.8 | 818.2 |
| ss, pattern 0 | 754.4 | 794.3 | 784.9 | 795.7 | 754.4 | 816.9 |

## Seventh run, after the stability start and the crossings

`bash .ci/run` ran on a clean clone of commit 5ccc11e with an empty HOME and
a copy of shared/ beside it, from 01:12 to 02:27 UTC on 2026-12-25, with five
jobs and nothing else running on the machine. It exited 0 in 4,481 s with
SIGNOFF OPEN: spec 32 of 38 items passed, lock and faults passed
(footer_switch_gate caught), and the six items open are the model and
sequencer rows on signoff/pending. The four drawn leaves each ended in
SIGNOFF PASS, the unit tests gave 67 passed, and the sequencer test passed
237 (RTL) and 226 (gates) checks and caught all five planted bugs. signoff
noted on the stability bench that its operating point converged only by
ngspice's transient fallback; that start is the bench's own choice
(runs/stability_start_trials.md), and every stability run left no cell
unresolved. The table below is the run's build/signoff/zebret/spec/table.md,
copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Retention, checkerboard and inverse, typical corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Retention, checkerboard and inverse, every corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V | at most 20 | 1.1822 | mV | sf temp=-40 | 0.6453 | 1.1822 | met on the schematic |
| Cell bias error from 0.80 V after trim | at most 30 | 6.171 | mV | ff temp=-40 sample 19 | 0.003 | 6.171 | met on the schematic |
| Cell bias error from 0.80 V before trim | no limit | 8.88 | mV | tt temp=-40 sample 1 | 0.015 | 16.952 | measured on the schematic (stretch) |
| Hold SNM at a 0.77 V cell bias | at least 80 | 207.54 | mV | sf temp=-40 sample 18 | 207.54 | 341.86 | met on the schematic |
| Footer loop phase margin | at least 50 | 72.007 | deg | ff iload=0 | 72.007 | 85.572 | met on the schematic |
| Header loop phase margin | at least 50 | 63.999 | deg | ff iload=0 | 63.999 | 122.99 | met on the schematic |
| Bias start-up time from regulator enable | at most 1 | 0.019387 | us | ss temp=-40 | 0.008002 | 0.019387 | met on the schematic |
| Rail error 200 ns after sleep exit | at most 20 | 0.47 | mV | ss | 0.47 | 0.47 | met on the schematic |
| Sleep current, VDD and VREF together | at most 10 | 6.4679 | uA | tt | 6.4679 | 6.4679 | met on the schematic |
| Sleep current at fast, 125 C and 1.98 V | at most 20 | 9.3407 | uA | ff | 9.3407 | 9.3407 | met on the schematic (stretch) |
| Model cell bias against transistors | at most 10 |  | mV |  |  |  | not measured |
| Rejection of 100 kHz supply ripple in the cell bias | at least 30 |  | dB |  |  |  | not measured (stretch) |
| Sequencer self-checking bench around the model | at most 0 |  | checks |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  | violations |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Least cell bias from switch release to wake | at least 700 | 754.45 | mV | ss pattern=0 | 754.45 | 773.58 | met on the schematic |
| Settled cell bias just before wake, retention bench | at least 700, at most 900 | 790.09 | mV | fs pattern=0 | 790.09 | 798.02 | met on the schematic |
| Settled cell bias just before wake, sleep bench | at least 700, at most 900 | 795.45 | mV | tt | 795.45 | 795.45 | met on the schematic |
| Settled cell bias just before wake, wake bench | at least 700, at most 900 | 794.09 | mV | ss | 794.09 | 794.09 | met on the schematic |
| Least cell bias from switch release, sleep entry | at least 700 | 777.26 | mV | tt | 777.26 | 777.26 | met on the schematic |
| Least cell bias from switch release, slow corner | at least 700 | 732.31 | mV | ss | 732.31 | 732.31 | met on the schematic |
| Cells unresolved in the line bench | at most 0 | 0 | cells | tt temp=-40 | 0 | 0 | met on the schematic |
| Cells unresolved at the stability operating point | at most 0 | 0 | cells | tt iload=0 | 0 | 0 | met on the schematic |
| Cells unresolved in any trim measurement | at most 0 | 0 | cells | tt temp=-40 sample 1 | 0 | 0 | met on the schematic |
| Cells unresolved at the loop operating points | at most 0 | 0 | cells | tt trim_sl=0 trim_vm=0 vdd=1.62 | 0 | 0 | met on the schematic |
| Least saturation margin of the loop devices above 4kT/q + 50 mV | at least 0 | 15.043 | mV | ff trim_sl=0 trim_vm=0 vdd=1.62 | 15.043 | 139.62 | met on the schematic |
| Cell bias error from 0.80 V after trim, in microvolts | at most 30000 | 6171 | uV | ff temp=-40 sample 19 | 3 | 6171 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V, in microvolts | at most 20000 | 1182.2 | uV | sf temp=-40 | 645.3 | 1182.2 | met on the schematic |
| VM from its reference over the supply range, hot fast corner | at most 3000 | 2692.1 | uV | ff temp=125 | 2692.1 | 2692.1 | met on the schematic |
| VSL from its reference over the supply range, hot fast corner | at most 3000 | 215.58 | uV | ff temp=125 | 215.58 | 215.58 | met on the schematic |
| Drop across the bias resistor after start-up | at least 45, at most 130 | 57.594 | mV | ss temp=-40 | 57.594 | 96.651 | met on the schematic |
| VM after start-up and switch release | at least 1060, at most 1140 | 1095.1 | mV | fs temp=125 | 1095.1 | 1097.9 | met on the schematic |
| VSL after start-up and switch release | at least 260, at most 340 | 302.18 | mV | fs temp=-40 | 299.81 | 302.18 | met on the schematic |
| Hold SNM at a 0.67 V cell bias | at least 80 | 119.69 | mV | sf temp=-40 vm_level=0.97 sample 18 | 119.69 | 283.2 | met on the schematic |
| Row-keyed write and read of every row at full rails | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| ADDR and D level while the sleep current is measured | at least 45, at most 55 | 50.018 | % of VDD | tt | 50.018 | 50.018 | met on the schematic |
| Rail error 200 ns after sleep exit, in microvolts | at most 20000 | 470 | uV | ss | 470 | 470 | met on the schematic |

Every retention run read back with 0 bit errors. Its cell bias, with the
plateaus just before the falling edges and the least and most bias on the
1 us supply edges, is below (mV).

| Run | Bit errors | Least bias | Settled | Plateau at 1.98 V | Plateau at 1.62 V | Least on a falling edge | Most on a rising edge |
|---|---|---|---|---|---|---|---|
| ff, pattern 0 | 0 | 773.6 | 793.0 | 791.4 | 797.6 | 773.6 | 813.9 |
| ff, pattern 1 | 0 | 773.6 | 793.0 | 791.4 | 797.6 | 773.6 | 813.9 |
| fs, pattern 0 | 0 | 762.9 | 790.1 | 787.9 | 794.7 | 762.9 | 813.1 |
| fs, pattern 1 | 0 | 762.9 | 790.1 | 787.9 | 794.7 | 762.9 | 813.1 |
| sf, pattern 0 | 0 | 767.8 | 798.0 | 790.1 | 799.7 | 767.8 | 818.2 |
| sf, pattern 1 | 0 | 767.8 | 798.0 | 790.1 | 799.7 | 767.8 | 818.2 |
| ss, pattern 0 | 0 | 754.4 | 794.3 | 784.9 | 795.7 | 754.4 | 816.9 |
| ss, pattern 1 | 0 | 754.4 | 794.3 | 784.9 | 795.7 | 754.4 | 816.9 |
| tt, pattern 0 | 0 | 766.9 | 793.6 | 787.5 | 796.9 | 766.9 | 815.1 |
| tt, pattern 1 | 0 | 766.9 | 793.6 | 787.5 | 796.9 | 766.9 | 815.1 |

## The README's commands on a fresh clone

A fresh clone of commit 5ccc11e, with an empty HOME and shared/ beside it,
ran the README's two commands one after the other on 2026-12-25, with nothing
else on the machine. `make` exited 0 from 02:30 to 02:44 UTC: one retention
run at tt with 0 bit errors and a least bias of 766.9 mV, and
build/retention_rails.png drawn. `make test` exited 0 from 02:47 to 04:01 UTC
with the same verdicts as the seventh run: 67 unit tests passed, the
sequencer test passed 237 and 226 checks and caught all five planted bugs,
the four leaves ended in SIGNOFF PASS, and zebret ended in SIGNOFF OPEN with
spec 32 of 38 items passed and only the six pending model and sequencer rows
open. Its table.md has the same figures as the seventh run's.


## Eighth run, with the model, the sequencer's views and the leaf schematics

`bash .ci/run` ran on a clean clone of commit 25ad29e with an empty HOME and
a copy of shared/ beside it, from 06:16 to 07:32 UTC on 2026-12-25, with five
jobs and nothing else running on the machine, under `/usr/bin/time -v`. It
exited 0 in 4,545 s, and every configuration ended in SIGNOFF PASS: zebret
with spec 40 of 40 items, lock and faults passed, and the four drawn leaves
with their DRC, LVS, extraction and rows. The three planted faults were
caught: sw_on_from_synchronised_latch by sequencer_bench (5 failed checks),
ladder_bits_crossed by model_agreement (14.905 to 14.958 mV at every corner
against 10 mV) and footer_switch_gate, now a patch to the sleep switches'
schematic, by startup_vsl (0.30 to 0.60 mV at every point against at least
260 mV). The unit tests gave 121 passed, and the sequencer test passed 237
(RTL) and 226 (gates) checks and caught all five planted bugs. The stretch
row ripple_rejection was missed at ss (28.04 dB against 30 dB), which gates
nothing and stands in signoff/pending. signoff noted again that the
stability bench's operating point converged only by ngspice's transient
fallback, which is the bench's own start (runs/stability_start_trials.md).
The table below is the run's build/signoff/zebret/spec/table.md, copied
unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Retention, checkerboard and inverse, typical corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Retention, checkerboard and inverse, every corner | at most 0 | 0 | bits | tt pattern=0 | 0 | 0 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V | at most 20 | 1.1822 | mV | sf temp=-40 | 0.6453 | 1.1822 | met on the schematic |
| Cell bias error from 0.80 V after trim | at most 30 | 6.171 | mV | ff temp=-40 sample 19 | 0.003 | 6.171 | met on the schematic |
| Cell bias error from 0.80 V before trim | no limit | 8.88 | mV | tt temp=-40 sample 1 | 0.015 | 16.952 | measured on the schematic (stretch) |
| Hold SNM at a 0.77 V cell bias | at least 80 | 207.54 | mV | sf temp=-40 sample 18 | 207.54 | 341.86 | met on the schematic |
| Footer loop phase margin | at least 50 | 72.007 | deg | ff iload=0 | 72.007 | 85.572 | met on the schematic |
| Header loop phase margin | at least 50 | 63.999 | deg | ff iload=0 | 63.999 | 122.99 | met on the schematic |
| Bias start-up time from regulator enable | at most 1 | 0.019387 | us | ss temp=-40 | 0.008002 | 0.019387 | met on the schematic |
| Rail error 200 ns after sleep exit | at most 20 | 0.47 | mV | ss | 0.47 | 0.47 | met on the schematic |
| Sleep current, VDD and VREF together | at most 10 | 6.4679 | uA | tt | 6.4679 | 6.4679 | met on the schematic |
| Sleep current at fast, 125 C and 1.98 V | at most 20 | 9.3407 | uA | ff | 9.3407 | 9.3407 | met on the schematic (stretch) |
| Model cell bias against transistors | at most 10 | 4.5083 | mV | sf | 2.4953 | 4.5083 | met on the schematic |
| Rejection of 100 kHz supply ripple in the cell bias | at least 30 | 28.04 | dB | ss | 28.04 | 32.7 | missed on the schematic (stretch) |
| Sequencer self-checking bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Sequencer routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 | 76.831 | ns | tt | 76.831 | 76.831 | met |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 | 0.093 | ns | tt | 0.093 | 0.093 | met |
| Least cell bias from switch release to wake | at least 700 | 754.45 | mV | ss pattern=0 | 754.45 | 773.58 | met on the schematic |
| Settled cell bias just before wake, retention bench | at least 700, at most 900 | 790.09 | mV | fs pattern=0 | 790.09 | 798.02 | met on the schematic |
| Settled cell bias just before wake, sleep bench | at least 700, at most 900 | 795.45 | mV | tt | 795.45 | 795.45 | met on the schematic |
| Settled cell bias just before wake, wake bench | at least 700, at most 900 | 794.09 | mV | ss | 794.09 | 794.09 | met on the schematic |
| Least cell bias from switch release, sleep entry | at least 700 | 777.26 | mV | tt | 777.26 | 777.26 | met on the schematic |
| Least cell bias from switch release, slow corner | at least 700 | 732.31 | mV | ss | 732.31 | 732.31 | met on the schematic |
| Cells unresolved in the line bench | at most 0 | 0 | cells | tt temp=-40 | 0 | 0 | met on the schematic |
| Cells unresolved at the stability operating point | at most 0 | 0 | cells | tt iload=0 | 0 | 0 | met on the schematic |
| Cells unresolved in any trim measurement | at most 0 | 0 | cells | tt temp=-40 sample 1 | 0 | 0 | met on the schematic |
| Cells unresolved in the model bench's array transient | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| Cells unresolved at the loop operating points | at most 0 | 0 | cells | tt trim_sl=0 trim_vm=0 vdd=1.62 | 0 | 0 | met on the schematic |
| Least saturation margin of the loop devices above 4kT/q + 50 mV | at least 0 | 15.043 | mV | ff trim_sl=0 trim_vm=0 vdd=1.62 | 15.043 | 139.62 | met on the schematic |
| Cell bias error from 0.80 V after trim, in microvolts | at most 30000 | 6171 | uV | ff temp=-40 sample 19 | 3 | 6171 | met on the schematic |
| Cell bias change over 1.62 to 1.98 V, in microvolts | at most 20000 | 1182.2 | uV | sf temp=-40 | 645.3 | 1182.2 | met on the schematic |
| Model cell bias against transistors, in microvolts | at most 10000 | 4508.3 | uV | sf | 2495.3 | 4508.3 | met on the schematic |
| VM from its reference over the supply range, hot fast corner | at most 3000 | 2692.1 | uV | ff temp=125 | 2692.1 | 2692.1 | met on the schematic |
| VSL from its reference over the supply range, hot fast corner | at most 3000 | 215.58 | uV | ff temp=125 | 215.58 | 215.58 | met on the schematic |
| Drop across the bias resistor after start-up | at least 45, at most 130 | 57.594 | mV | ss temp=-40 | 57.594 | 96.651 | met on the schematic |
| VM after start-up and switch release | at least 1060, at most 1140 | 1095.1 | mV | fs temp=125 | 1095.1 | 1097.9 | met on the schematic |
| VSL after start-up and switch release | at least 260, at most 340 | 302.18 | mV | fs temp=-40 | 299.81 | 302.18 | met on the schematic |
| Hold SNM at a 0.67 V cell bias | at least 80 | 119.69 | mV | sf temp=-40 vm_level=0.97 sample 18 | 119.69 | 283.2 | met on the schematic |
| Row-keyed write and read of every row at full rails | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| ADDR and D level while the sleep current is measured | at least 45, at most 55 | 50.018 | % of VDD | tt | 50.018 | 50.018 | met on the schematic |
| Rail error 200 ns after sleep exit, in microvolts | at most 20000 | 470 | uV | ss | 470 | 470 | met on the schematic |

Every figure that the seventh run also measured is the same to the printed
digit, the sampled trim and hold SNM rows included, so the leaf netlists that
xschem now writes give the former circuits (runs/xschem_leaves.md). The
whole run used 346.5 CPU-minutes (runs/ci_time.md, eighth run).

## The README's commands on a fresh clone, eighth run

A fresh clone of commit 5938529, with an empty HOME and nothing else on the
machine but one short noise run of 95 s, ran the README's two commands as a
new user would, each under `/usr/bin/time -v`.

| Command | Time | Exit | Result |
|---|---|---|---|
| `make` | 07:36 to 07:50 UTC, 13 min 50 s | 0 | retention at tt with the checkerboard, 0 bit errors, least bias 766.86 mV, settled bias 793.65 mV, rails drawn into build/retention_rails.png |
| `make test` | 07:50 to 09:04 UTC, 74 min 14 s, 342.4 CPU-minutes | 0 | 122 unit tests passed; sequencer test 237 and 226 checks passed, 0 mutants missed; SIGNOFF PASS on bias_generator, trim_ladder, footer_regulator, header_regulator and zebret (spec 40 of 40, faults 3 of 3) |

Its build/signoff/zebret/spec/table.md is identical to the eighth clean-clone
run's table above. The commits between 25ad29e and 5938529 changed only the
datasheet and its generators, the Makefile's datasheet target and the review
documents.

## Fresh clone of the last code commit, partial

A fresh clone of commit 14fd94f, which moves the sequencer netlist check of
the reset test and the flow into scripts/sequencer_netlist.sh, was run with
an empty HOME from 09:09 to 09:25 UTC on 2026-12-25. `make` exited 0 in 13
min 25 s (retention at tt, 0 bit errors, least bias 766.86 mV). `make unit
rtl-test` exited 0 (122 tests passed; sequencer test 237 and 226 checks, 0
mutants missed). `signoff run` on each of the four drawn leaves ended in
SIGNOFF PASS, and `signoff sim signoff/zebret.toml model sequencer
sequencer_reset sequencer_flow --corner tt` met every row (model 3.236 mV,
68 checks with no failure, no unknown output, 0 routing violations, setup
76.831 ns, hold 0.093 ns). The whole `bash .ci/run` was not run on this
commit, because it takes 76 minutes and the session did not have them left;
the last whole run is the fresh clone's `make test` of commit 5938529 above.

## Ninth run, after the corrections to three documented statements

`bash .ci/run` ran on a clean clone of commit 1f1279f with an empty HOME,
only PATH, PDK_ROOT and PYTHON_EXE in its environment and a copy of shared/
beside it, from 05:18 to 06:35 UTC on 2026-12-26, with five jobs and nothing
else running on the machine, under `/usr/bin/time -v`. It exited 0 in 4,592
s, and every configuration ended in SIGNOFF PASS: zebret with spec 40 of 40
items, lock and faults 3 of 3 passed, and the four drawn leaves with their
DRC, LVS, extraction and rows. The three planted faults were caught:
sw_on_from_synchronised_latch by sequencer_bench (5 failed checks),
ladder_bits_crossed by model_agreement (14.905 to 14.958 mV at every corner
against 10 mV) and footer_switch_gate by startup_vsl (0.30 to 0.60 mV at
every point against at least 260 mV). The unit tests gave 126 passed, and the
sequencer test passed 237 (RTL) and 226 (gates) checks and caught all five
planted bugs. The stretch row ripple_rejection was missed at ss (28.04 dB
against 30 dB), which gates nothing and stands in signoff/pending. signoff
noted again that the stability bench's operating point converged only by
ngspice's transient fallback, which is the bench's own start
(runs/stability_start_trials.md). The run's
build/signoff/zebret/spec/table.md is identical, line for line, to the eighth
run's table above (compared with diff; sha256
e1293dfe7fdf2d513df78d0ae9f6c1cec8b5f0580b5b8276df9622b2e892d829), so it is
not copied again. The whole run used 347.1 CPU-minutes (runs/ci_time.md,
ninth run).

The eighth run's record holds no table of the four drawn leaves. The ninth
run's leaf tables follow, each its build/signoff/NAME/spec/table.md copied
unchanged. The datasheet's five tables of characteristics were regenerated
from the ninth run's folders with the characteristics generator of the commit
after 6955206; they give the same rows as the eighth run to every printed
digit, and only the generator's header line changed.

bias_generator:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drop across the degeneration resistors, settled after enable | at least 40, at most 130 | 57.592 | mV | ss | 57.592 | 96.65 | met |

trim_ladder:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst tap error against its ratio of VREF, codes 0, 8 and 15 of both trees | at most 2500 | 17.027 | uV | ff | 10.962 | 17.027 | met |

footer_regulator:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VSL settled under the bleed load, leaf alone | at least 285, at most 315 | 295.95 | mV | ff | 295.95 | 298.76 | met |

header_regulator:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VM settled under the bleed load, leaf alone | at least 1085, at most 1115 | 1092.9 | mV | fs | 1092.9 | 1094.9 | met |

## The README's commands on a fresh clone, ninth run

A fresh clone of commit 1f1279f, with an empty HOME, only PATH, PDK_ROOT and
PYTHON_EXE in its environment and nothing else on the machine, ran the
README's two commands as a new user would, each under `/usr/bin/time -v`, on
2026-12-26.

| Command | Time | Exit | Result |
|---|---|---|---|
| `make` | 06:39 to 06:52 UTC, 12 min 58 s, 13.0 CPU-minutes | 0 | retention at tt with the checkerboard, 0 bit errors, least bias 766.86 mV, settled bias 793.65 mV, rails drawn into build/retention_rails.png |
| `make test` | 06:52 to 08:08 UTC, 75 min 45 s, 349.3 CPU-minutes | 0 | 126 unit tests passed; sequencer test 237 and 226 checks passed, 0 mutants missed; SIGNOFF PASS on bias_generator, trim_ladder, footer_regulator, header_regulator and zebret (spec 40 of 40, faults 3 of 3) |

Its build/signoff/zebret/spec/table.md is identical to the eighth and ninth
clean-clone runs' tables above.

## Tenth run, after the records and tables were cleared of machine folders

`bash .ci/run` ran on a clean clone of commit 6d2457d with an empty HOME,
only PATH, PDK_ROOT and PYTHON_EXE in its environment and a copy of shared/
beside it, from 08:13 to 09:33 UTC on 2026-12-26, with five jobs, under
`/usr/bin/time -v`. For its first 14 minutes a second fresh clone ran the
README's `make` beside it. It exited 0 in 4,767 s, and every configuration
ended in SIGNOFF PASS: zebret with spec 40 of 40 items, lock and faults 3 of
3 passed, and the four drawn leaves. The three planted faults were caught as
in the ninth run: sw_on_from_synchronised_latch by sequencer_bench (5 failed
checks), ladder_bits_crossed by model_agreement (14.905 to 14.958 mV against
10 mV) and footer_switch_gate by startup_vsl (0.30 to 0.60 mV against at
least 260 mV). The unit tests gave 127 passed, and the sequencer test passed
237 (RTL) and 226 (gates) checks and caught all five planted bugs. Its
build/signoff/zebret/spec/table.md is identical, line for line, to the eighth
and ninth runs' tables (compared with diff). The whole run used 359.6
CPU-minutes (runs/ci_time.md, tenth run).

The fresh clone of commit 6d2457d, with an empty HOME, ran `make` from 08:13
to 08:27 UTC: exit 0 in 13 min 55 s, 13.9 CPU-minutes; retention at tt with
the checkerboard, 0 bit errors, least bias 766.86 mV, settled bias 793.65 mV,
rails drawn into build/retention_rails.png. `make test` was not run on this
clone: it runs the same steps as `bash .ci/run` above, which passed, and the
ninth run's fresh clone ran it whole (above).
