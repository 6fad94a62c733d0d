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

Attempts 2 to 4 change only the extracted netlist, not the drawn layout. The
longer mirror lowers the pole at nd by about as much as it cuts the offset,
and the header's phase margin is 53.1 degrees at ff in CI against 50, so the
mirror cannot simply be lengthened. The disable clamp alone is not enough.
No change is in the product yet, and the case stands under corner_crossings
in signoff/pending.
