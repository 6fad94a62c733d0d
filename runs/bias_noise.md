# bias_noise.md written by scripts/record_run.sh on 2026-12-25
# commit: 5f450ae
# host: 8 cores
$ signoff sim -j 2 signoff/noise/zebret.toml noise --corner tt,ss,ff
