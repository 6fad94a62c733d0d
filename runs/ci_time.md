# CI time on a clean clone

`bash .ci/run` ran on a clean clone of commit 871020e with an empty HOME and a
copy of shared/ beside it, on this machine (8 cores, 24 GB), from 21:51 to
23:21 UTC on 2026-12-23. make test gave signoff five jobs (one for each
4.2 GiB of memory). One other single-thread simulation (`make line-codes`)
shared the machine for the first 26 minutes. The run took 90 minutes of wall
time and ended in SIGNOFF FAIL on trim_array_written alone beside the pending
rows (runs/signoff_zebret.md).

| Step | Outcome |
|---|---|
| unit tests (pytest) | 58 passed |
| sequencer test, RTL and Yosys netlist | 237 and 226 checks passed; all five planted bugs caught |
| signoff/bias_generator.toml, footer_regulator.toml, header_regulator.toml, trim_ladder.toml | SIGNOFF PASS each, planted fault kick_via_missing caught |
| signoff/zebret.toml | spec 27 of 38 items passed in 5,056 s; planted fault footer_switch_gate caught |

signoff's report gives the time of each check, not of each bench. The CPU time
of each bench below is the sum over its runs of the time from the run's deck
(or command line) being written to its log being closed. Each run is one
ngspice thread, so this is its CPU time, plus what sharing the machine cost it.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| retention | 10 | 162.7 | 17.3 |
| trim | 600 | 163.1 | 0.5 |
| stability | 10 | 27.0 | 3.0 |
| sleep | 2 | 15.3 | 7.7 |
| wake | 1 | 8.1 | 8.1 |
| startup | 10 | 6.8 | 0.9 |
| regulators_op | 20 | 6.4 | 0.4 |
| snm | 800 | 5.9 | under 0.1 |
| array_rw | 1 | 5.2 | 5.2 |
| line | 15 | 5.2 | 0.5 |
| all benches | 1,469 | 405.6 | |

The planted fault reran startup_vsl at every corner (56 s of wall time), and
the unit tests, the sequencer tests, the builds and the four analog
configurations took about 4 minutes, so the whole run used about 420
CPU-minutes.

This misses the budget of 150 CPU-minutes and 30 minutes on 8 cores. On a
2-core machine the run would take about 210 minutes, well beyond CI's 120. The
ten retention transients (a 3,350-transistor macro over 16.3 us in steps of
at most 2 ns) and the 600 trim sessions (about 2,000 kit devices, each
loading its own model bins with its mismatch draw, 5 s of parsing a session)
take four fifths of it. The attempts are in runs/ci_time_attempts.md; ci_time
stays in signoff/pending.

A second clean-clone run, of commit 70de9c1 after the trim mend, exited 0 in
4,663 s (78 minutes) with SIGNOFF OPEN. Its benches took about 365
CPU-minutes by the same measure (retention 148.4, trim 150.1, stability 21.9,
sleep 14.6, wake 7.6, array_rw 5.0, regulators_op 4.9, snm 4.7, line 4.5,
startup 3.8), with a fresh clone's `make` sharing the machine for 14 minutes.

## Third run

A third clean-clone run, of commit b3ca603 (after the entry-dip mend, the
channel joins of the regulator layouts and the line bench's 0.1 us steps),
exited 0 in 5,402 s (90 minutes) with SIGNOFF OPEN (runs/signoff_zebret.md).
`make operating-points` with one job and `make corner-crossings` with three
jobs shared the machine for its second half, so eight or nine simulations ran
at once on eight cores. By the same measure its benches took the times below.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| retention | 10 | 171.4 | 18.0 |
| trim | 600 | 169.5 | 0.6 |
| stability | 10 | 24.1 | 2.7 |
| sleep | 2 | 16.4 | 8.3 |
| wake | 1 | 8.4 | 8.4 |
| line | 15 | 7.4 | 0.6 |
| array_rw | 1 | 6.4 | 6.4 |
| regulators_op | 20 | 6.3 | 0.4 |
| snm | 800 | 5.5 | under 0.1 |
| startup | 10 | 4.5 | 0.5 |
| all benches | 1,469 | 419.8 | |

The line bench grew from 4.5 to 7.4 minutes with its shorter steps, and the
other benches ran 5 to 15% longer than in the second run for the shared
machine. The whole run, at about 425 CPU-minutes, would take about 215
minutes on a 2-core machine, against 150 CPU-minutes and 120 minutes of CI.
ci_time stays in signoff/pending.

## Fourth run

A fourth clean-clone run, of commit 29bd2c3, exited 2 in 5,179 s (86 minutes)
with SIGNOFF FAIL on the stability bench at sf (runs/signoff_zebret.md,
fourth run), with one scratch retention run sharing the machine for 11
minutes. By the same measure its benches took the times below.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| trim | 600 | 164.7 | 0.6 |
| retention | 10 | 160.6 | 17.4 |
| stability | 10 | 23.1 | 2.6 |
| sleep | 2 | 15.4 | 7.7 |
| wake | 1 | 8.1 | 8.1 |
| line | 15 | 7.3 | 0.6 |
| array_rw | 1 | 6.2 | 6.2 |
| regulators_op | 20 | 6.1 | 0.4 |
| snm | 800 | 5.5 | under 0.1 |
| startup | 10 | 4.8 | 0.6 |
| all benches | 1,469 | 401.7 | |

With about 5 minutes of builds, tests and leaf configurations and 1.4 of the
planted fault, the run used about 408 CPU-minutes, against 150; on 2 cores it
would take about 205 minutes. The attempts of this session on the retention
step and the trim session are in runs/ci_time_attempts.md (third round).

## Fifth run

A fifth clean-clone run, of commit c710c91, exited 0 in 4,102 s (68 minutes)
with SIGNOFF OPEN (runs/signoff_zebret.md, fifth run), with no other
simulation on the machine. By the same measure its benches took the times
below.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| retention | 10 | 134.3 | 14.2 |
| trim | 600 | 123.1 | 0.4 |
| stability | 10 | 19.3 | 2.1 |
| sleep | 2 | 12.8 | 6.4 |
| wake | 1 | 6.6 | 6.6 |
| line | 15 | 5.7 | 0.4 |
| array_rw | 1 | 4.9 | 4.9 |
| regulators_op | 20 | 4.5 | 0.3 |
| snm | 800 | 4.3 | under 0.1 |
| startup | 10 | 3.7 | 0.4 |
| all benches | 1,469 | 319.3 | |

With about 5 minutes of builds, tests and leaf configurations and about 1 of
the planted fault, the run used about 325 CPU-minutes against 150, and 68
minutes of wall time against 30 on 8 cores. On a 2-core machine it would take
about 165 minutes, beyond CI's 120. The lower figure than the earlier runs
comes from a quiet machine, not from a change to any bench. ci_time stays in
signoff/pending.

## Why 150 CPU-minutes is out of reach

The locked rows fix the work that CI must do, and two of them alone cost more
than 150 CPU-minutes on this machine. The retention row runs ten macro
transients (five corners, two patterns), and the trim row 600 ngspice
sessions (40 samples, five corners, three temperatures, one session each).

A retention run at tt with pattern 0 spends about 900 s of CPU, 89% of it in
the 6.3 us in which the clock runs for the write and the read. Those 126 clock
edges take about 55 time points each, whatever the step cap, at about 4.7
Newton iterations of all 3,350 devices a point, so the cost is set by the
number of edges the rows need and not by the 10 us sleep. Longer steps in the
quiet windows saved 11%, and a 20 ns cap lost a write and a read through
step-control artefacts (runs/ci_time_attempts.md, third round), so the 2 ns
cap stays where the clock runs. Ten runs take about 130 CPU-minutes (134.3 in
the fifth run).

A trim session loads about 2,000 kit devices with their own mismatch draws,
and 4.7 s of its 15 s is spent loading the deck before any analysis (third
round of the attempts). The 600 sessions take about 110 to 125 CPU-minutes
(123.1 in the fifth run), of which about 47 are loading alone.

Together these two rows need about 240 CPU-minutes before any other bench,
build or test runs, so the 150 CPU-minutes and 30 minutes on 8 cores cannot be
met while the rows stand as locked. The run is held instead to 360
CPU-minutes, 80 minutes of wall time on 8 cores with five jobs, and 24 GB, and
nothing added may push it past those. The best figure so far is the fifth
run's, about 325 CPU-minutes and 68 minutes. ci_time stays in signoff/pending
with this analysis.

## Sixth run

A sixth clean-clone run, of commit 782d8e5 (the drawn-core repairs), ran
from 21:11 to 22:21 UTC on 2026-12-24 with five jobs and exited 2 with
SIGNOFF FAIL, because the out-of-memory killer ended four of its ten
retention runs (tt with both patterns, ss and ff with pattern 1) at about
21:15, when a standby record, crossing stability runs and four helpers'
simulations shared the machine (runs/signoff_zebret.md, sixth run). By the
same measure its benches took the times below; the retention figure holds
six whole runs and four cut short.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| trim | 600 | 126.2 | 0.4 |
| retention | 10 | 108.9 | 19.8 |
| stability | 10 | 32.0 | 4.4 |
| sleep | 2 | 15.9 | 8.0 |
| wake | 1 | 8.4 | 8.4 |
| line | 15 | 7.9 | 0.7 |
| startup | 10 | 5.7 | 0.9 |
| array_rw | 1 | 5.7 | 5.7 |
| regulators_op | 20 | 5.2 | 0.4 |
| snm | 800 | 3.9 | 0.0 |
| all benches | 1469 | 319.6 | |

The stability bench now runs eight AC analyses a run instead of four (both
pin loads), and each reruns its operating-point transient, so it grew from
19.3 to 32.0 CPU-minutes. With the four retention runs whole (about 14
minutes each on a quiet machine) and the fifth run's figures for the benches
that the shared machine slowed, a quiet run comes to about 340 CPU-minutes,
under the 360 bound but close to it, and about 70 minutes of wall time
against the 80 allowed. Nothing else added in this change runs in CI: the
standby record, the crossings and the start trials are make targets or
recorded runs.

## Seventh run

The seventh clean-clone run, of commit 5ccc11e, ran from 01:12 to 02:27 UTC
on 2026-12-25 with five jobs and nothing else on the machine, and exited 0
with SIGNOFF OPEN on the pending rows alone (runs/signoff_zebret.md, seventh
run). Its wall time was 4,481 s (74.7 minutes). By the same measure its
benches took the times below.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| retention | 10 | 151.0 | 16.0 |
| trim | 600 | 112.1 | 0.3 |
| stability | 10 | 27.1 | 3.4 |
| sleep | 2 | 18.5 | 9.3 |
| wake | 1 | 9.4 | 9.4 |
| regulators_op | 20 | 8.8 | 0.9 |
| line | 15 | 6.0 | 0.5 |
| startup | 10 | 5.8 | 0.9 |
| array_rw | 1 | 5.6 | 5.6 |
| snm | 800 | 4.2 | under 0.1 |
| all benches | 1,469 | 348.5 | |

With the planted fault's rerun of startup_vsl at every corner (64 s of wall
time), the unit tests, the sequencer tests, the builds and the four analog
configurations, about 4 minutes more, the whole run used about 353
CPU-minutes and 74.7 minutes, within the 360 CPU-minutes and 80 minutes that
bound it, with little to spare. The stability bench's start at full load
(32 us in place of 16 us) did not raise its cost (27.1 against 32.0
CPU-minutes in the sixth run, which shared the machine). The retention runs
took 151.0 CPU-minutes with five jobs sharing the memory bandwidth, against
about 130 measured alone, so the floor analysis above still stands.

## Eighth run

The eighth clean-clone run, of commit 25ad29e, ran from 06:16 to 07:32 UTC on
2026-12-25 with five jobs and nothing else on the machine, and exited 0 with
SIGNOFF PASS on every configuration (runs/signoff_zebret.md, eighth run).
This time the whole of `bash .ci/run` was run under `/usr/bin/time -v`, which
adds up the CPU time of every process that the run started and waited for.

| Measure | Figure |
|---|---|
| Wall time | 4,545 s (75.7 minutes) |
| User time | 19,975.4 s |
| System time | 815.5 s |
| CPU time, user and system | 20,790.9 s (346.5 minutes) |
| Largest resident set of one process | 2.86 GiB |

By the run folders' timestamps, as in the runs above, its benches took the
times below. These are the wall times of single-threaded runs that shared
the machine's memory bandwidth, so they add up to more than the CPU time
that the benches used.

| Bench | Runs | Minutes by timestamps | Longest run, minutes |
|---|---|---|---|
| retention | 10 | 142.3 | 15.3 |
| trim | 600 | 115.8 | 0.3 |
| stability | 10 | 30.4 | 3.5 |
| sleep | 2 | 16.1 | 8.2 |
| wake | 1 | 8.2 | 8.3 |
| array_rw | 1 | 5.7 | 5.7 |
| line | 15 | 5.7 | 0.5 |
| regulators_op | 20 | 5.0 | 0.4 |
| snm | 800 | 4.3 | under 0.1 |
| startup | 10 | 4.1 | 0.5 |
| model | 5 | 2.2 | 0.6 |
| sequencer_flow | 1 | 1.1 | 1.1 |
| sequencer, sequencer_reset | 2 | under 0.1 | under 0.1 |
| all benches | 1,477 | 340.9 | |

The three planted faults took 179 s of wall time, with the startup bench
rerun at every corner and temperature, the model bench at every corner after
the ladder's layout was rebuilt, and the sequencer bench once. The whole run
used 346.5 CPU-minutes and 75.7 minutes, within the 360 CPU-minutes and 80
minutes that bound it. The model, the sequencer's three benches and the two
new faults fit because the figure of 353 CPU-minutes given for the seventh
run was read from timestamps, which count a run's waits for memory as CPU
time; the eighth run's figure is the first measured CPU time of a whole run.

## Ninth run

The ninth clean-clone run, of commit 1f1279f, ran from 05:18 to 06:35 UTC on
2026-12-26 with five jobs and nothing else on the machine, and exited 0 with
SIGNOFF PASS on every configuration (runs/signoff_zebret.md, ninth run). The
whole of `bash .ci/run` ran under `/usr/bin/time -v`, with an empty HOME and
only PATH, PDK_ROOT and PYTHON_EXE in its environment.

| Measure | Figure |
|---|---|
| Wall time | 4,592 s (76.5 minutes) |
| User time | 19,927.1 s |
| System time | 901.0 s |
| CPU time, user and system | 20,828.1 s (347.1 minutes) |
| Largest resident set of one process | 2.86 GiB |

By the run folders' timestamps, taken as the span from a run folder's oldest
to its newest file, its benches took the times below. The sequencer_flow
folder holds the synthesised netlist copied from the build with its own
time, so its span is taken from its first file written by the run (06:20:54)
to its last (06:22:01).

| Bench | Runs | Minutes by timestamps | Longest run, minutes |
|---|---|---|---|
| retention | 10 | 137.4 | 14.5 |
| trim | 600 | 116.2 | 0.3 |
| stability | 10 | 33.6 | 3.9 |
| sleep | 2 | 14.3 | 7.2 |
| wake | 1 | 7.4 | 7.4 |
| line | 15 | 5.7 | 0.4 |
| array_rw | 1 | 5.3 | 5.3 |
| regulators_op | 20 | 5.3 | 0.4 |
| snm | 800 | 5.3 | under 0.1 |
| startup | 10 | 3.9 | 0.4 |
| model | 5 | 1.8 | 0.4 |
| sequencer_flow | 1 | 1.1 | 1.1 |
| sequencer, sequencer_reset | 2 | under 0.1 | under 0.1 |
| all benches | 1,477 | 337.4 | |

The three planted faults took 248 s of wall time. Since the eighth run no
circuit, limit or sign-off configuration changed; the commits between changed
the documents and their generators, the noise bench outside CI, and moved the
sequencer netlist check into one script. The whole run used 347.1
CPU-minutes against the eighth run's 346.5, within the 360 CPU-minutes and
80 minutes that bound it.

## Tenth run

The tenth clean-clone run, of commit 6d2457d, ran from 08:13 to 09:33 UTC on
2026-12-26 with five jobs, an empty HOME and only PATH, PDK_ROOT and
PYTHON_EXE in its environment, under `/usr/bin/time -v`, and exited 0 with
SIGNOFF PASS on every configuration (runs/signoff_zebret.md, tenth run). For
its first 14 minutes it shared the machine with the fresh clone's `make`
(13.9 CPU-minutes, one retention transient), so its benches competed for
memory bandwidth with a sixth process in that time.

| Measure | Figure |
|---|---|
| Wall time | 4,767 s (79.5 minutes) |
| User time | 20,684.9 s |
| System time | 892.1 s |
| CPU time, user and system | 21,576.9 s (359.6 minutes) |
| Largest resident set of one process | 2.86 GiB |

By the run folders' timestamps, taken as in the ninth run (the sequencer_flow
span leaves out the netlist copied from the build):

| Bench | Runs | Minutes by timestamps | Longest run, minutes |
|---|---|---|---|
| retention | 10 | 142.7 | 16.0 |
| trim | 600 | 117.3 | 0.3 |
| stability | 10 | 36.0 | 4.2 |
| sleep | 2 | 14.9 | 7.5 |
| wake | 1 | 7.6 | 7.6 |
| line | 15 | 7.0 | 0.7 |
| regulators_op | 20 | 5.7 | 0.4 |
| array_rw | 1 | 5.1 | 5.1 |
| snm | 800 | 4.9 | under 0.1 |
| startup | 10 | 4.1 | 0.5 |
| model | 5 | 1.9 | 0.5 |
| sequencer_flow | 1 | 1.4 | 1.4 |
| sequencer, sequencer_reset | 2 | under 0.1 | under 0.1 |
| all benches | 1,477 | 348.8 | |

The three planted faults took 284 s of wall time. The commit changed no
circuit, bench, limit or configuration against the ninth run, so the 12.5
CPU-minutes and 3 minutes more than the ninth run's 347.1 CPU-minutes and
76.5 minutes come from the shared start, as the longer retention and
stability times show. The run stays within the 360 CPU-minutes and 80
minutes that bound it, by 0.4 CPU-minutes and 0.5 minutes; the quiet ninth
run is the figure of this tree alone.
