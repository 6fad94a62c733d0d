# model_ripple.md written by scripts/record_run.sh on 2026-12-25
# commit: fe1b7b6
# host: 8 cores
$ signoff sim -j 2 signoff/zebret.toml model --corner tt,ss,ff,sf,fs --out build/model
model tt: bias_error_mv=3.236, bias_error_uv=3236, ripple_rejection_db=30.67, wake_ns=3.6, idd_retain_ua=4.161, unresolved_cells=0
model ss: bias_error_mv=3.4048, bias_error_uv=3404.8, ripple_rejection_db=28.04, wake_ns=4.62, idd_retain_ua=3.3652, unresolved_cells=0
model ff: bias_error_mv=4.1764, bias_error_uv=4176.4, ripple_rejection_db=32.7, wake_ns=3.31, idd_retain_ua=6.1344, unresolved_cells=0
model sf: bias_error_mv=4.5083, bias_error_uv=4508.3, ripple_rejection_db=30.42, wake_ns=3.67, idd_retain_ua=4.5802, unresolved_cells=0
model fs: bias_error_mv=2.4953, bias_error_uv=2495.3, ripple_rejection_db=30.54, wake_ns=3.59, idd_retain_ua=3.9149, unresolved_cells=0
row model_agreement, met on the schematic: 4.5083 mV (at most 10) at sf; 5 values from 2.4953 to 4.5083
row ripple_rejection, missed on the schematic: 28.04 dB (at least 30) at ss; 5 values from 28.04 to 32.7, 1 outside
row model_array_written, met on the schematic: 0 cells (at most 0) at tt; 5 values from 0 to 0
row model_agreement_uv, met on the schematic: 4508.3 uV (at most 10000) at sf; 5 values from 2495.3 to 4508.3
Not a sign-off. Schematic of bitcell, precharge, sleep_switches, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__conb_1; runs in build/model/spec
# exit status 0, 82 s wall
$ build/venv/bin/python -m zebret.model records ripple --params build/model/spec/model/tt/zebret_params.svh --out build/model/ripple_tt --length-us 1000 --short-us 60
record: 1000 us of 100 kHz ripple, 50000 samples
rejection, whole record: 30.666 dB
rejection, last 60 us: 30.666 dB
difference: +0.000 dB
# exit status 0, 2 s wall
$ build/venv/bin/python -m zebret.model records ripple --params build/model/spec/model/ss/zebret_params.svh --out build/model/ripple_ss --length-us 1000 --short-us 60
record: 1000 us of 100 kHz ripple, 50000 samples
rejection, whole record: 28.043 dB
rejection, last 60 us: 28.043 dB
difference: +0.000 dB
# exit status 0, 3 s wall
$ build/venv/bin/python -m zebret.model records ripple --params build/model/spec/model/ff/zebret_params.svh --out build/model/ripple_ff --length-us 1000 --short-us 60
record: 1000 us of 100 kHz ripple, 50000 samples
rejection, whole record: 32.696 dB
rejection, last 60 us: 32.696 dB
difference: +0.000 dB
# exit status 0, 3 s wall
$ build/venv/bin/python -m zebret.model records ripple --params build/model/spec/model/sf/zebret_params.svh --out build/model/ripple_sf --length-us 1000 --short-us 60
record: 1000 us of 100 kHz ripple, 50000 samples
rejection, whole record: 30.424 dB
rejection, last 60 us: 30.424 dB
difference: +0.000 dB
# exit status 0, 3 s wall
$ build/venv/bin/python -m zebret.model records ripple --params build/model/spec/model/fs/zebret_params.svh --out build/model/ripple_fs --length-us 1000 --short-us 60
record: 1000 us of 100 kHz ripple, 50000 samples
rejection, whole record: 30.539 dB
rejection, last 60 us: 30.539 dB
difference: +0.000 dB
# exit status 0, 3 s wall
