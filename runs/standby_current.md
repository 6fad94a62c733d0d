# standby_current.md written by scripts/record_run.sh on 2026-12-24
# commit: 1e5ecf1
# host: 8 cores
$ signoff sim -j 3 signoff/standby/zebret.toml standby
