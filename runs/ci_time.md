# CI time on a clean clone

`bash .ci/run` ran on a clean clone of the first cut with an empty HOME on this
machine (8 cores, 24 GB) from 06:42 to 07:54 UTC on 2026-12-23, 72 minutes in
all. The spec check of `signoff run signoff/zebret.toml` took 4,238 s of it.
Other simulations shared the machine during that run, and six of its ten
retention transients were stopped by the kernel for lack of memory, so the
figure is an upper one for the work and the run is no sign-off. After it,
make test limits signoff to as many jobs as fit in memory at 3.5 GB a job (six
here).

The CI budget of the specification is 30 minutes on 8 cores, which this first
cut misses. The 600 trim runs take about 20 s of CPU each, most of it in three
operating points of the array that converge only by gmin stepping, and each
macro transient takes about 13 minutes.
