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

## Second round

The attempts below were made on 2026-12-23 from the working tree after commit
15e2208, on this machine, with other simulations sharing it. Times are user
CPU seconds from ngspice's `rusage` or from `/usr/bin/time`, on the mismatch
draw of one sample at tt and 125 C unless the row says otherwise.

| Attempt | Change | Effect | Kept |
|---|---|---|---|
| trim 5 | the array check reads only saved vectors (`save` of the rails and the 512 storage nodes) | the unresolved count from 6.4 s to 0.3 s a measurement | yes |
| trim 6 | initial conditions on the supply, the reference, the ladder taps, the switch drivers and both OTAs, so that the uic start does not kick VM to 1.4 V | a 5 us settle from 9.3 s to 3.4 s, iterations of the whole session from 2,017 to 802 | yes |
| trim 7 | the rails read in place of their pins, and the check before and after trim in one transient with a PWL code step at 5 us | two transients a run instead of three; rails within 0.4 mV of a 15 us settle; eight runs at ff and ss, -40 and 125 C, 2 samples: 113 s user and 20 s system in all | yes |
| trim 8 | `chgtol = 1e-13` | a quarter fewer time points, but at ss, 125 C and 1.62 V one step jumped 64 cells out of their state | no |
| trim 9 | an operating point with nodesets on every working node, no gmin or source stepping | 26 to 30 s an operating point, through ngspice's transient fallback | no |
| stability 1 | the rail initial conditions of trim 6, operating point by `optran` over 8 us in steps of up to 100 ns instead of 30 us in 20 ns steps | one run at tt, iload 0, from 329 s (30 us with the same initial conditions) to 178 s; phase margins within 0.12 degrees | yes |
| snm 1 | butterfly sweeps in 4 mV steps instead of 2 mV | 80 runs at sf and -40 C from 129 s to 71 s; every margin within 0.01 mV | yes |
| retention 4 | time step at most 20 ns (commit 15e2208's bench, sources running through sleep) | 1,426 s; 64 bit errors and 647.3 mV | no |
| retention 5 | time step at most 50 ns (as attempt 4) | 1,549 s; 8 bit errors | no |
| retention 6 | clock, address and data sources run only in the write and read windows (pulse counts), time step still at most 2 ns | 0 bit errors, bias 647.2 and 793.7 mV, the same as the bench it replaces; its CPU time is taken from the clean-clone report (runs/ci_time.md) | yes |

Attempts 4 and 5 put bit errors into a run that has none with steps of at
most 2 ns, so the macro transients keep that step. Each macro transient holds up
to 4 GB, so make test now gives signoff one job for each 4.2 GiB.

## Third round

Made on 2026-12-24 from 08:50 to 09:35 UTC on this machine, with up to six
simulations sharing it. Each retention run is the deck that
`signoff sim signoff/zebret.toml retention --corner tt --at pattern=0` wrote
at 02:45 UTC for commit 0da314d (the retention circuit and bench are unchanged
since, apart from a layout comment), copied to a scratch folder, its `.tran`
line changed, and run with `ngspice -b` under signoff's start-up file
(SPICE_USERINIT_DIR). CPU time is user seconds from `/usr/bin/time`; time
points from ngspice's `rusage all`. The four runs of each pair ran at once, so
their times compare with each other, not with the clean-clone figures.

| Attempt | Change | CPU time | Time points | Figures | Kept |
|---|---|---|---|---|---|
| retention 7 (reference) | none: `.tran 2n 16300n`, so at most 2 ns | 889 s | 12,692 | 0 bit errors, 771.38 and 793.93 mV, release at 3451.3 ns | - |
| retention 8 | at most 5 ns (`.tran 2n 16300n 0 5n`) | 689 s | 8,168 | 0 bit errors, 771.38 and 793.93 mV | no (below) |
| retention 9 | at most 10 ns | 615 s | 6,758 | 0 bit errors, 771.36 and 793.93 mV | no (below) |
| retention 10 | at most 20 ns | 625 s | 6,014 | 18 bit errors: row 15 read back inverted, two bits of row 3 | no |
| retention 11 | at most 50 ns | 621 s | 5,647 | 0 bit errors, 772.47 and 793.96 mV, switches released 200 ns early | no |

A longer step saves at most 31% of a retention run, because the
write and read phases need short steps at every clock edge whatever the cap.
At 20 ns row 15 came back inverted and two bits of row 3 wrong. A rerun of
attempt 10 that saved the word lines of rows 3 and 15 (11:06 to 11:17 UTC)
showed word line 3 never rising in the write phase and word line 15 never
rising in the read phase: a word-line pulse is lost under long steps. A 10 ns
cap sits a factor of two from that failure at one corner and one pattern,
which is too little margin to trust at the other nine runs. The bench keeps
its 2 ns cap (doc/design_notes.rst, "Word lines lost under longer retention
steps").

One trim session at tt, 27 C, sample 1, profiled on the same day through
zebret.trim with each command timed: 15.2 s of CPU, of which loading the deck
took 4.7 s (4.1 s of it expanding the kit's subcircuits and parameters for
about 2,000 devices), the trim point's 5 us transient 5.4 s (604 Newton
iterations for 72 time points, 180 of them in the first 0.1 us after the
initial conditions) and the 8 us check transient 4.4 s. The load alone,
over the 600 sessions that the trim row's 40 samples, five corners and three
temperatures require, is 47 CPU-minutes; no change to a session was made.

With the 2 ns cap kept and the trim sessions unchanged, the bench time stays
about 420 CPU-minutes against 150: the ten retention runs and the 600 trim
sessions alone take about 340. ci_time stays in signoff/pending.
