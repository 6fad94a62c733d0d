# Attempts at the trim run time

The trim rows take 600 runs, each one ngspice session with three operating
points of the regulators, the 256-cell array and the sleep switches. The array
makes every operating point fall back to gmin stepping (about 1,300 Newton
iterations). Each attempt below was timed on one sample at ss and -40 C.

| Attempt | Change | Effect | Kept |
|---|---|---|---|
| 1 | KLU in place of the default sparse solver | the first operating point from 13.6 s to 1.2 s, the run from about 32 s to about 20 s of CPU | yes |
| 2 | codes and supply set by `alter` on DC sources instead of `alterparam` and `reset` | no measurable change: the time is in the operating points, not in parsing | yes, it is simpler |
| 3 | `.options rshunt=1e10` | no faster at ss, and it moved VM and VSL by 3 mV | no |
| 4 | `.nodeset` on every cell node | the iterations fell from 1,320 to 52, but each iteration took 40 times longer | no |
| 5 | `itl1` of 300 to 500, `gmin` of 1e-10, looser `vntol` and `abstol` | no fewer iterations | no |
