# Attempts at the CI time

The whole CI is held to 150 CPU-minutes, so that it takes 30 minutes on 8
cores and lands from a 2-core machine inside 120 minutes. Each attempt below
names its change, its figure and the run that made it. The runs were made with
`signoff sim` on this machine (8 cores, 24 GB) on 2026-12-23, with other
simulations sharing it, from the working tree between commits 0d8ccb3 and
b73bbf9, whose array cells were being changed at the same time (the 24 bit
errors of attempts 1 to 3 came from that unfinished pin isolation, which the
later tree mends).

## Retention transient

Each retention run is one macro transient of about 3,350 transistors over
16.3 us, and ten of them run in CI.

| Attempt | Change | CPU time of one run at tt, pattern 0 | Kept |
|---|---|---|---|
| 1 | gear integration, time step at most 2 ns | 690 s | no: within the load spread of the unchanged bench (below) |
| 2 | gear integration, time step at most 10 ns | 855 s; the switches were never released (trelease not found) | no |
| 3 | `.options bypass=1`, trapezoidal, at most 2 ns | 1035 s | no |

The unchanged bench took 821.8 s of CPU at tt (commit b73bbf9's tree, run of
`signoff sim signoff/zebret.toml retention --corner tt --at pattern=0`). Most of
its 11,000 time points lie in the clocked write and read phases, not in the
10 us sleep, so a larger step in sleep cannot save much.

## Trim session

Each trim run is one ngspice session of one mismatch sample, which loads about
2,000 kit devices with their own mismatch draw and measures three points.

| Attempt | Change | Effect | Kept |
|---|---|---|---|
| 1 | measurements as gear transients from the written array in place of operating points (correctness, FC-1) | about 34 s of CPU a run, of which about 20 s is loading the deck | yes |
| 2 | settle for 6 us with steps of up to 1 us | the picked codes moved by up to 4 and the error after trim reached 34 mV | no |
| 3 | the code change inside one transient by stop and resume | libngspice crashed at resume | no |
| 4 | settle for 8 us with steps of up to 0.5 us | within 0.1 mV of the 12 us figure at tt, a third less transient time | yes |

The 600 trim runs therefore cost about 300 CPU-minutes on their own, twice the
whole budget, and the ten retention runs about 140. ci_time stays in
signoff/pending.
