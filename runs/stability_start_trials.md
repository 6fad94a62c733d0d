# Stability start at the two full-load crossings

On the final regulators the stability bench's start (`optran 1 0 0 200n 16u
0`) settled with all 256 cells unresolved at sf_cold_low with 20 uA and failed
with too small a time step at ff_rc_high with 20 uA (runs/corner_crossings.md).
Two other starts were tried on scratch copies of the bench on 2026-12-24,
each with the tree at commit 5107631 and only the optran line changed, with
`signoff sim -j 1 signoff/crossings/zebret.toml stability --corner
sf_cold_low,ff_rc_high --at iload=2e-5 --out DIR`.

| Start | sf_cold_low, 20 uA | ff_rc_high, 20 uA |
|---|---|---|
| 16 us in steps of up to 200 ns (the bench) | 256 unresolved | operating point failed |
| 16 us in steps of up to 100 ns | 256 unresolved | operating point failed |
| 32 us in steps of up to 400 ns | 0 unresolved, header 122.89 deg, footer 85.08 deg | 0 unresolved, header 116.52 deg, footer 86.32 deg |

The longer start, whose first step is 3.2 ns, converged at both. It has not
been run at the five sign-off corners or the other crossings, and CI had
already started on the bench as it is, so it is not in the bench yet.
