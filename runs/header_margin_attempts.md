# Header phase margin attempts

The header loop had 47.5 degrees of phase margin at ff, 125 C and 1.98 V on
the bleed current alone, with the VM pin at 5 pF and the array's n-well and
strap estimate on the rail. The aim was 60 degrees or more at every corner,
at both load currents and both pin loads, on the extracted layout, with the
footer left as it was.

## Starting point

Commit a4946e3, extracted header, `signoff sim signoff/zebret.toml stability
--corner ff -j 2` and `--corner tt,ss,sf,fs -j 2`, 2026-12-24. The phase
margin is the worse of the 5 pF and 20 pF pin loads, the gain margin the
worse of both, and the unity-gain frequency is at 20 pF.

| Corner | PM, bleed only | PM, 20 uA | GM, bleed only | GM, 20 uA | UGF, bleed only | UGF, 20 uA |
|---|---|---|---|---|---|---|
| tt | 54.51 deg | 100.33 deg | 33.2 dB | 19.0 dB | 2.31 MHz | 4.77 MHz |
| ss | 67.92 deg | 108.37 deg | 28.7 dB | 14.2 dB | 2.15 MHz | 4.05 MHz |
| ff | 47.52 deg | 91.46 deg | 32.5 dB | 19.4 dB | 2.54 MHz | 5.06 MHz |
| sf | 53.47 deg | 98.63 deg | 33.1 dB | 18.8 dB | 2.15 MHz | 4.66 MHz |
| fs | 58.55 deg | 102.02 deg | 32.1 dB | 17.5 dB | 2.53 MHz | 4.76 MHz |

The extracted gp net carried 67.85 fF (9.84 fF of it to en_b).

## Attempt 1: nulling resistor and gp capacitance on the extracted netlist

The extracted header of the starting point was edited in scratch copies of
the stability deck at ff with the bleed alone and at ss with 20 uA, and run
with ngspice under signoff's start-up file. The nulling resistor was
lengthened, gp's extracted capacitances were scaled, and the Miller capacitor
was widened.

| Change | PM at ff, bleed only, 5 pF | GM at ss, 20 uA |
|---|---|---|
| none (check of the method) | 47.58 deg | 14.2 dB |
| Rz stripes 17.85 to 24.55 um | 54.58 deg | not run |
| Rz 24.55 um, gp capacitance halved | 56.92 deg | 10.3 dB |
| Rz 24.55 um, gp capacitance removed | 59.57 deg | 9.4 dB |
| Rz 30 um, gp capacitance removed | 65.09 deg | 8.2 dB |
| Rz 24.55 um, gp halved, Cc 18.5 x 18.5 um | 66.10 deg | 10.2 dB |
| Rz 21 um, gp halved, Cc 18.5 x 18.5 um | 61.87 deg | 11.4 dB |
| Rz 24.55 um, gp halved, mirror 8/4 in place of 16/4 | 62.02 deg | 9.4 dB |

A larger resistor alone buys margin on the bleed but costs gain margin at
full load. Above the zero the loop gain flattens at about gm1*Rz/2 (the
mirror pole halves the OTA's gain there), and at 20 uA that plateau sits
only a few dB below unity, so the crossing moves up towards the poles of gp
and the mirror and the gain margin at ss, -40 C and high resistance falls
from 14.2 to about 9 dB. A larger Miller capacitor lowers the bleed-only
crossing without raising that plateau. The narrower mirror lowered VM by
2.6 mV at ff and was not kept.

## Attempt 2: drawn (commit c2e7fe8)

Changes:
- nulling resistor 4 x 23 um of res_high_po_0p35 (92 um, about 97 kohm at tt
  and 27 C) in place of 4 x 17.85 um;
- Miller capacitor 21.4 x 16 um in place of 16 x 16 um (0.7 pF);
- row reordered so that every device on gp (pass fingers, clamp copy xk1,
  disable clamp xc1, replica switches xr4 and xr5, clamp pull-down xk3, input
  pair, mirror) lies between the nulling resistor and the middle of the
  mirror, with the logic at the far end;
- en_b and its two devices removed;
- tracks ordered gp, cz, vbp, VDD, nd, VSS, vm, knode, rep from the row,
  so that gp's neighbours are short or unused and the logic runs outside.

`signoff run signoff/header_regulator.toml` ended in SIGNOFF PASS. The
extracted gp net carries 44.93 fF (17.51 fF to VSS, 13.67 fF to VDD, no
logic net above 3.4 fF).

Command: `signoff sim signoff/zebret.toml stability --corner tt,ss,ff,sf,fs
-j 2`, commit c2e7fe8, 2026-12-24.

| Corner | PM, bleed only | PM, 20 uA | GM, bleed only | GM, 20 uA | UGF, bleed only |
|---|---|---|---|---|---|
| tt | 71.46 deg | 114.65 deg | 31.2 dB | 16.1 dB | not read |
| ss | 84.59 deg | 123.07 deg | 26.0 dB | 11.4 dB | 2.00 MHz |
| ff | 64.04 deg | 106.93 deg | 31.2 dB | 16.4 dB | 2.30 MHz |
| sf | 70.34 deg | void | 30.8 dB | void | not read |
| fs | 75.80 deg | 117.04 deg | 30.4 dB | 14.7 dB | not read |

The fs runs of that command were ended by the host's out-of-memory killer
and were rerun alone with `--corner fs -j 2` on the same commit. At sf with
20 uA the bench's transient operating point settled in a false state (VSL at
14 mV, 256 unresolved cells), so the footer measure failed and that run's
figures are void. At the starting point the same case settled correctly. The
cause is not yet known, and the case is open. The footer's margins are
unchanged (71.93 and 84.11 degrees at ff, 76.78 and 84.64 at fs). Outputs
are in runs/header_margin_stability.txt.
