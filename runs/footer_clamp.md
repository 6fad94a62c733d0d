# Footer clamp, pre-bias replica and trim ladder disable

The footer's minimum-current clamp was redrawn so that its clamp copy (xk1),
source follower (xk6), switch (xk7) and sink (xk2 to xk5) sit together at the
right end of the pass fingers, and the sink became a quarter unit (four
2/2 um units in series, about 62 nA, so the clamp holds the pass at about
1 uA). The pre-bias replica was tried with one and with two copies of a pass
finger, and one copy (4 uA in the pass) was kept. A foot switch on the trim ladder was tried on the schematic and not
kept. Every run below was made on 2026-12-24 on this machine (8 cores, shared
with other simulations) with `export TMPDIR=/tmp`.

## 1 Commits

The runs name these commits.

| Commit | Tree |
|---|---|
| a4946e3 | before: clamp across the row, 1/8-unit sink, replica of one finger |
| 4078522, 6ce6b8d | clamp placed together, quarter-unit sink, replica of two fingers (6ce6b8d changes a comment only) |
| ebc8520 | as 6ce6b8d with a replica of one finger (4 uA in the pass), trial |
| 363fc0f | as ebc8520 with the replica's reason in a comment, final |
| 48389e3 | trim ladder cut at its foot by reg_en, schematic only, trial |

## 2 Clamp node after extraction

The capacitance of knode and gp was summed from the extracted netlist of the
ss run of `signoff run signoff/footer_regulator.toml -j 1 --out DIR`, which
ended in SIGNOFF PASS on every tree below.

| Tree | knode total | knode to gp | gp total | Cell area |
|---|---|---|---|---|
| a4946e3 | 60.52 fF | 24.69 fF | 96.01 fF | 9201 um^2 |
| 4078522 | 15.50 fF | 3.15 fF | 83.36 fF | 9063.6 um^2 |
| ebc8520, 363fc0f | 15.50 fF | 3.15 fF | 83.18 fF | |

The reason for four units in series was checked with the kit's ss models at
-40 C (ngspice `showmod`, scratch deck with the models of the wake run): Pclm
is -1.210 for a single 1/4 um pfet, -0.158 for 2/8 um, +0.399 for 1/8 um and
+0.133 for the 2/2 um unit.

## 3 Macro figures

Each figure comes from one `signoff sim signoff/zebret.toml BENCH --corner
CORNER --out DIR` run on the extraction of the drawn leaves, one macro
transient at a time.

| Row | Bench, corner | a4946e3 | 4078522 (two fingers, 2 uA) | ebc8520 (one finger, 4 uA) |
|---|---|---|---|---|
| sleep_entry_bias | sleep, tt | 775.11 mV | 775.64 mV | 775.28 mV |
| sleep_current | sleep, tt | 6.457 uA | 6.469 uA | 6.471 uA |
| sleep_bias_settled | sleep, tt | 795.45 mV | 795.45 mV | 795.45 mV |
| wake_entry_bias | wake, ss | 720.99 mV | 731.29 mV | 741.15 mV |
| wake | wake, ss | 0.474 mV | 0.472 mV | 0.472 mV |
| wake_bias_settled | wake, ss | 794.14 mV | 794.10 mV | 794.08 mV |

The replica of one finger gives 9.9 mV more bias after switch release at ss
and the same at tt within 0.4 mV, so it was kept. The wake runs took 7 min
30 s to 8 min 24 s and the sleep runs 7 min 7 s to 8 min 17 s of wall time.

## 4 Footer loop at the final tree

The stability bench was run with `signoff sim signoff/zebret.toml stability
--corner ff,ss -j 2 --out DIR`. Each figure is the worse of the 5 and 20 pF
pin loads.

| Corner, load | Phase margin a4946e3 | Phase margin 4078522 | Phase margin 363fc0f | Gain margin a4946e3 | Gain margin 4078522 | Gain margin 363fc0f |
|---|---|---|---|---|---|---|
| ff, bleed only | 71.92 deg | 72.00 deg | 72.00 deg | 29.88 dB | 29.87 dB | 29.87 dB |
| ff, 20 uA | 84.11 deg | 84.12 deg | 84.12 deg | 32.83 dB | 32.95 dB | 32.97 dB |
| ss, bleed only | 77.79 deg | 77.85 deg | 77.83 deg | 39.37 dB | 40.22 dB | 39.25 dB |
| ss, 20 uA | 85.55 deg | 85.54 deg | 85.54 deg | 38.97 dB | 39.91 dB | 40.00 dB |

The header's margin in the same runs was 47.52 deg (a4946e3), 47.55 deg
(4078522) and 47.53 deg (363fc0f) at ff with bleed only, below its 50
degrees. The header is not changed here. The run on 363fc0f took 14 min 22 s
of wall time on a loaded machine.

The other benches were run on 6ce6b8d and again on 363fc0f, and the two
trees gave the same figures within the last digit shown, except where both
are given.

| Row | Command | Figure |
|---|---|---|
| startup_vsl, startup_vm, bias_startup | `signoff sim signoff/zebret.toml startup --corner ss,ff -j 1` | VSL 299.81 to 302.10 mV, VM 1095.7 to 1097.8 mV, start 8.2 to 19.7 ns, all met |
| vsl_hot_error | `signoff sim signoff/zebret.toml line --corner ff --at temp=125` | 220.8 uV (6ce6b8d), 220.9 uV (363fc0f); vm_hot_error 2691 uV, line_regulation 0.578 mV |
| loop_headroom | `signoff sim signoff/zebret.toml regulators_op --corner ff --at vdd=1.62 --at trim_sl=0,15 --at trim_vm=0,15 -j 1` | 15.04 mV least (footer pass at trim_sl 0), 88.03 mV most |
| trim | `signoff sim signoff/zebret.toml trim --corner tt --samples 2`, 363fc0f only | 3.138 mV worst of 6 (0.141 to 3.138 mV), spread before trim 12.84 mV |

## 5 Trim ladder cut by reg_en

A foot switch (nfet, 4/0.15 um) between the ladder's first unit and VSS was
tried on commit 48389e3 with a testbench that holds reg_en low for 2 us and
then raises it, code 8 on both trees. The record is
runs/ladder_disable_trial.txt. A tap counts as settled once it stays within
1 mV of its value 10 us later.

| Corner | VREF current, reg_en low | VREF current, reg_en high | Settling after reg_en |
|---|---|---|---|
| tt, 27 C | 0.075 nA | 1.248 uA | 1449 ns |
| ss, -40 C, high resistance | 0.095 nA | 1.160 uA | 2277 ns |
| ff, 125 C, low resistance | 0.93 nA | 1.343 uA | 1148 ns |

The sequencer releases the switches 16 cycles at 10 MHz (1.6 us) after
reg_en rises, so at ss the taps would still be several millivolts off at
release. Both 1 pF tap filters must recharge through up to 180 kohm, and
while vref1 falls from VREF its filter current also lifts vref2 through the
ladder. A scratch copy of the same netlist with the switch moved to the
middle of the ladder (between t120 and xr121) settled in 1406 ns at ss and
moved vref1 by 0.45 mV, still without margin against 1.6 us. The ladder
therefore stays on, and the reason is written beside it in its netlist. Its
own sign-off (`signoff run signoff/trim_ladder.toml -j 1`) ended in SIGNOFF
PASS on 4078522 (tap error 17.0 uV worst).
