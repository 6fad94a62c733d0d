# Attempts at the cell bias after switch release

The project's rows sleep_entry_bias, wake_entry_bias and retention_bias_min
hold the least cell bias from switch release at 700 mV or more. Each attempt
below names its change, its figure and the run that made it.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | pass gates pre-biased from a replica while reg_en and sw_on are high, released with sw_on (the plan's fix of DR-4) | 628.9 mV at ss, 711.7 mV at tt (sleep bench); 637.8 mV at ss and 678.4 mV at fs (retention bench) | `bash .ci/run` on a clean clone, runs/ci_time.md |
| 2 | attempt 1 plus a minimum-current clamp on each pass gate: a copy of one pass finger against a 1/8-unit sink holds the pass near 0.25 uA while the OTA is saturated, and is idle in regulation | 747.2 mV at ss, 767.3 mV at tt on a copy of the sleep bench; phase margins 85.7 degrees or more at tt, ss and ff; line 7.56 mV at tt and 125 C | `signoff sim` from a scratch configuration on the changed regulator cells; not run at sf and fs or in the retention bench, so not in the product yet |
| 3 | attempt 2 in the product, with the regulators extracted from the drawn core (no change to the clamp) | 647.2 mV at tt, pattern 0 (retention bench, twice: the committed bench and the bench with quiet sources in sleep, which gave the same figure); 643.1 mV at tt and 729.9 mV at ss (sleep and wake deck) | `signoff sim signoff/zebret.toml retention --corner tt --at pattern=0` and `signoff sim -j 2 signoff/zebret.toml sleep wake --corner tt,ss`, on commit 15e2208's decks, 2026-12-23 |
| 4 | the cause found in the sleep bench's waveforms at tt: the header clamp node (knode) carried 59 fF after extraction, 25 fF of it to gp, because the channel joins carried its tracks to the right edge of the cell, so its 31 nA sink needed about 1.5 us to turn the clamp on. Channel joins now stand beside each net's last terminal, the clamp copy sits next to the rest of the clamp, and the sink is 1/4 unit (62 nA, pass held at about 0.5 uA). knode now carries 15.5 fF | sleep bench: 775.6 mV at tt and 777.4 mV at fs; retention bench, pattern 0: 771.4 mV at tt, 765.3 mV at ss, 777.1 mV at ff, 772.9 mV at sf and 769.5 mV at fs, 0 bit errors at every corner; sleep and wake deck: 723.6 mV at ss (wake_entry_bias), 785.7 mV at ff and 772.8 mV at sf | `signoff sim -j 2 signoff/zebret.toml sleep --corner tt,fs`, `signoff sim -j 3 signoff/zebret.toml retention --at pattern=0` and `signoff sim -j 1 signoff/zebret.toml sleep wake --corner ss,ff,sf`, on the tree of commit 0da314d, 2026-12-24; the retention report's rows are below |

After attempt 3 the rows retention_bias_min and sleep_entry_bias stand in
signoff/pending. In the retention run at tt, VM fell from 1.80 V at switch
release (3.45 us) to its target by 5.2 us at about 0.4 V/us, while VDD rose to
1.98 V, and went on to 0.95 V at 5.53 us before the header loop caught it. The
bias then settled at 793.7 mV. In the clean-clone run of the same benches
(runs/ci_time.md) the least bias was 647.2 mV at tt, 664.4 mV at fs, 733.4 mV
at sf, 765.0 mV at ss and 766.7 mV at ff, the same for both patterns. Its
cause is given with attempt 4.

Attempt 4 mends the dip at every corner run. The report of its retention run
(signoff sim, not a sign-off) gave:

```
row retention_typical, met on the schematic: 0 bits (at most 0) at tt pattern=0.0
row retention, met on the schematic: 0 bits (at most 0) at tt pattern=0.0; 5 values from 0 to 0
row retention_bias_min, met on the schematic: 765.2676 mV (at least 700) at ss pattern=0.0; 5 values from 765.27 to 777.1
row retention_bias_settled, met on the schematic: 790.527 mV (at least 700, at most 900) at fs pattern=0.0; 5 values from 790.53 to 798.01
```

signoff's "on the schematic" names the cells that have no layout (array,
switches, sequencer, standard cells); the four regulator leaves ran extracted.
