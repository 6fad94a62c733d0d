# Run times of the first cut

These are the times of single runs made with `signoff sim` on this machine
(8 cores, 24 GB) while other simulations shared it, so they are upper figures.
Each macro transient uses KLU, a time step of at most 2 ns, and about 2.8 GB of
memory.

| Run | Command | Wall time |
|---|---|---|
| retention at tt, pattern 0, KLU, time step at most 2 ns, beside one other run | `signoff sim build/dev/klu.toml retention --corner tt --at pattern=0` | 13 min 13 s |
| retention at tt, both patterns in parallel, time step at most 10 ns | `signoff sim signoff/zebret.toml retention --corner tt` | 10 min 53 s |
| sleep at tt, KLU, time step at most 10 ns | `signoff sim build/dev/fast.toml sleepfast --corner tt` | 3 min 34 s |
| sleep at tt and ff and wake at ss, in parallel | `signoff sim signoff/zebret.toml sleep wake` | 7 min 34 s |
| trim, one sample at ss and -40 C, one session with three operating points | `signoff sim signoff/zebret.toml trim --corner ss --samples 2 --at temp=-40` | about 20 s of CPU a sample |

The 10 ns time step was dropped after it put a false extra count into the
sequencer's SETTLE counter (design notes), so the macro transients now run
with at most 2 ns.

The CI wall time is recorded in runs/ci_time.md after the run on a clean clone.
