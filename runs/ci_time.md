# CI time on a clean clone

`bash .ci/run` was started on a clean clone of commit 6ab16ce with an empty
HOME and a copy of shared/ beside it, on this machine (8 cores, 24 GB), at
16:17 UTC on 2026-12-23, with six sign-off jobs. It had not finished at
17:34 UTC, when this record was written, so it gives no verdict for
signoff/zebret.toml and no CPU time from a report. What it had done by then:

| Step | Outcome |
|---|---|
| unit tests (pytest) | 58 passed |
| sequencer test, RTL and Yosys netlist | 237 and 226 checks passed; all five planted bugs caught |
| signoff run signoff/bias_generator.toml | SIGNOFF PASS, planted fault kick_via_missing caught |
| signoff run signoff/footer_regulator.toml | SIGNOFF PASS |
| signoff run signoff/header_regulator.toml | SIGNOFF PASS |
| signoff run signoff/trim_ladder.toml | SIGNOFF PASS |
| signoff run signoff/zebret.toml | retention (10 runs) and line (15 runs) done, trim at 324 of 600 runs after 70 minutes |

From the single runs timed while designing (runs/ci_time_attempts.md) the
whole run is estimated at about 580 CPU-minutes: trim about 300 (600 sessions,
about 20 s of each in loading its mismatch draw), retention about 140,
stability about 70 (ten operating points by transient, each redone for the
four AC sweeps), and the rest about 70. On 8 cores that is about 130 minutes
of wall time with six jobs, and the job count now follows memory at 3.2 GiB a
job (seven here), about 115 minutes. This misses the budget of 150
CPU-minutes and 30 minutes by far, and a 2-core machine could not land it.
ci_time stays in signoff/pending.
