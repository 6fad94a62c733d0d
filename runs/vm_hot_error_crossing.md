# VM error at the fs, 125 C, 1.98 V crossing

The corner crossing fs_hot_high (fs, 1.98 V corner supply, line bench at
125 C) holds VM 4.08 mV below its ladder tap over the whole 1.62 to 1.98 V
ramp, against the 3 mV of the project's row vm_hot_error, which is judged at
ff and 125 C (2.69 mV there). The figure is from `make corner-crossings` on
commit 4e4851b, and again on commit d9d7584 (runs/corner_crossings.md). VSL stays within 1.04 mV.

## Cause

The run's deck was run again with ngspice under signoff's start-up file, on a
scratch copy, printing the header devices' currents at the end of the ramp
(60 us, VDD 1.98 V). The extraction numbers the devices, and the ones below
were matched to the schematic by their nets and sizes.

| Device | Nets (d g s) | Current |
|---|---|---|
| xm1a, xm1b (mirror diode) | nd nd VDD | 373.5 nA each |
| xm2a, xm2b (mirror output) | gp nd VDD | 386.4 nA each |
| xi1a, xi1b (pair, sense side) | nd sense_vm tail | 373.4 nA each |
| xi2a, xi2b (pair, reference side) | gp vref2 tail | 390.9 nA each |
| xc1 (disable clamp, off) | gp reg_en VDD | 8.7 nA |

The mirror's output carries 3.4% more than its diode, because the diode sits
at 0.21 V source-drain and the output at 0.45 V (gp is 1.53 V), and the
disable clamp leaks 8.7 nA into gp. The pair must sink those 35 nA on the
reference side, so the loop settles with the sense input about 4 mV below the
tap. The error is an offset, not a lack of gain.

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | input pair lengths doubled (8/1 to 8/2 um a finger) in a scratch copy of the extracted header, to raise the OTA's gain | 4.19 mV, no better | the same deck with the changed netlist, ngspice under signoff's start-up file, 2026-12-24 |
| 2 | disable clamp xc1 lengthened from 0.15 to 0.5 um, same method | 3.48 mV | as attempt 1 |
| 3 | mirror lengthened from 4 to 8 um (all four halves), same method | 2.24 mV | as attempt 1 |
| 4 | attempts 2 and 3 together | 1.65 mV; the header phase margin at the ff_hot_low crossing (ff, 1.62 V, 125 C, no added load) falls from 57.7 to 52.6 degrees and its unity-gain frequency from 2.07 to 1.68 MHz | as attempt 1, and the crossing's stability deck with the same netlist change |
| 5 | attempt 4 drawn in the product: mirror xm1a, xm1b, xm2a, xm2b and dummies dm1, dm2 at 8/8 um a finger, xc1 at 0.42/0.5 um in a ring of its own, in the schematic and layout/header_regulator.tcl, and the mirror replicas in benches/regulators_op.sp | 1.64 mV at the crossing, 1.19 mV at ff and 125 C; header phase margin 56.98 degrees at ff, below 60 | commit 8960f29, see below |

Attempts 2 to 4 change only the extracted netlist, not the drawn layout. The
longer mirror lowers the pole at nd by about as much as it cuts the offset,
and the header's phase margin is 53.1 degrees at ff in CI against 50, so the
mirror cannot simply be lengthened. The disable clamp alone is not enough.
No change is in the product yet, and the case stands under corner_crossings
in signoff/pending.

## Attempt 5 in the drawn header

Attempt 4 was drawn in the header leaf on commit 8960f29. The mirror group
keeps W = 8 um a finger and its order (dm1, xm1a, xm2a, xm2b, xm1b, dm2), and
xc1 moved out of the shared switch ring into one of its own between xk4 and
xr5, so the gp tracks and the track order are unchanged.
`signoff run signoff/header_regulator.toml` ended in SIGNOFF PASS (area
8262.2 um2). The line runs below used `signoff sim signoff/crossings/zebret.toml
line --corner fs_hot_high --at temp=125` and `signoff sim signoff/zebret.toml
line --corner ff --at temp=125`, the baseline on commit 4d5f537, all on
2026-12-24.

| Run | Baseline (4d5f537) | Attempt 5 (8960f29) |
|---|---|---|
| vm_error_uv, fs_hot_high at 125 C | 4084.3 uV | 1635.1 uV |
| vm_hot_error, ff at 125 C | 2692.1 uV | 1189.0 uV |
| vsl_error_uv, fs_hot_high at 125 C | 1036.0 uV | 1043.5 uV |

The phase margins below are from `signoff sim signoff/zebret.toml stability
--corner tt,ss,ff,sf,fs -j 3` on commit 8960f29, the worse of the 5 and
20 pF pin loads.

The baseline was the same command on the reverted tree (commit 4fed601,
whose circuit equals that of 4d5f537), run after the revert on the same day.

| Corner | Header, bleed only | Header, 20 uA | Footer, bleed only | Footer, 20 uA | Header, bleed only, baseline | Header, 20 uA, baseline |
|---|---|---|---|---|---|---|
| tt | 63.53 deg | 109.18 deg | 75.21 deg | 85.12 deg | 72.05 deg | 114.68 deg |
| ss | 75.78 deg | 114.52 deg | 77.84 deg | 85.54 deg | 84.57 deg | 123.15 deg |
| ff | 56.98 deg | 102.66 deg | 72.02 deg | 84.11 deg | 64.00 deg | 106.95 deg |
| sf | 61.91 deg | 108.18 deg | 72.57 deg | 85.18 deg | 70.32 deg | 111.86 deg |
| fs | 68.58 deg | 109.97 deg | 77.01 deg | 84.60 deg | 75.78 deg | 117.06 deg |

The baseline footer margins are 72.01 to 85.53 degrees.

Every run settled with no unresolved cell. The header margin on the bleed
falls by 7 to 9 degrees from the baseline, and the header unity-gain
frequency at ff from 2.30 to 1.83 MHz, because the longer mirror lowers the pole at nd. The ff
margin of 56.98 degrees meets the row's 50 but not the 60 degrees this
change had to keep, so the circuit change was reverted on commit 4fed601 and
the header is drawn as before. The outputs of these runs are in
runs/vm_hot_error_attempt5.txt.

