# Sleep sequencer views: model bench, reset test and flow

## 1 Runs

Each bench was run once with `signoff sim signoff/zebret.toml BENCH --corner tt --out build/scratch/sequencer/BENCH` on 2026-12-25 at commit 3d9f723, after `make build`. CPU time is user plus system time of the whole command, taken with `/usr/bin/time`. The table below gives the figures and the verdict of each row.

| Bench | Figures | Row | Verdict | CPU time | Wall time |
|---|---|---|---|---|---|
| sequencer | checks 68, failures 0 | sequencer_bench | met, on a copy with the model's first cut (section 2) | 1.0 s | 0.7 s |
| sequencer_reset | samples 61, unknown_outputs 0 | sequencer_reset | met | 1.0 s | 0.7 s |
| sequencer_flow | drc_violations 0, setup_slack_ns 76.831, hold_slack_ns 0.093 | sequencer_routing, sequencer_setup_slack, sequencer_hold_slack | met | 63 s | 62 s |

The flow also printed 59 cells after routing (fill, tap and decap cells left out), the delay cell sleep_delay kept as sky130_fd_sc_hd__dlygate4sd3_1, and these slacks with the 5% derate at the 10 MHz clock.

| Corner | Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow | ss, 100 C, 1.60 V | 76.831 | 0.794 |
| fast | ff, -40 C, 1.95 V | 78.791 | 0.093 |

Together the three benches add about 1.1 CPU-minutes to CI.

## 2 Model bench

The real-number model is not in this tree yet. The sequencer bench was run in a copy of commit 3d9f723 (build/scratch/sequencer/merged) with model/zebret.sv and model/zebret_params_tt.svh taken from commit 17dfeb1 of the model, its first cut with placeholder typical parameters. Run in this tree, the same command exits with "model/zebret.sv not found" and prints no figure, so the row stays pending until the model is merged and the bench is run again.

## 3 Planted logic fault

tests/cases/faults/sw_on_from_synchronised_latch.patch was applied to a copy of rtl/sleep_sequencer.sv, and `benches/sequencer/run.sh COPY MODEL_DIR` was run on it with the same model files. The bench closed with `failures = 6` of 68 checks: the switches did not close when SLEEP fell, with or without the clock, nor on the least SLEEP low width of 2 ns, and the rails were not full 200 ns after SLEEP fell. The fault was not run through `signoff run`, whose fault check needs the model in the tree.

The four other patches of tests/cases/sequencer were run through the model bench in the same way. latch_never_cleared gave 18 failures, and latch_set_unqualified, settle_15_cycles and unused_to_retain gave none, because the model bench sends no runt pulse, counts no cycle of SETTLE and never reaches an unused state code. `make rtl-test` therefore stays as it is.

## 4 Model bench with the model in the tree

After the model was merged (commit 3c1e9b6, 2026-12-25), `signoff sim signoff/zebret.toml sequencer --corner tt --out build/scratch/seq` printed checks 68 and failures 0, and the row sequencer_bench was met. The planted fault sw_on_from_synchronised_latch, applied with `patch` to a copy of rtl/sleep_sequencer.sv and run as `SIGNOFF_DIR=build/scratch/fcopy/run benches/sequencer/run.sh build/scratch/fcopy/sleep_sequencer.sv`, closed with failures 5 of 68 checks (the switches did not close on SLEEP low without the clock, nor on the least low width), so the bench catches it with the generated typical parameters as well. The fault's run through `signoff run` is part of the next clean-clone run.

Scratch folders are given relative to the project, as build/scratch/; these runs wrote them to a scratch folder outside the project.
