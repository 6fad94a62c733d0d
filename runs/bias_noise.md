# bias_noise.md written by scripts/record_run.sh on 2026-12-25
# commit: 5f450ae
# host: 8 cores
$ signoff sim -j 2 signoff/noise/zebret.toml noise --corner tt,ss,ff
noise tt: bias_mv=795.16, density_1khz_nv=479.11, density_1mhz_nv=123.45, noise_1hz_100mhz_uv=263.06, unresolved_cells=0
noise ss: bias_mv=794.19, density_1khz_nv=435.94, density_1mhz_nv=88.635, noise_1hz_100mhz_uv=250.85, unresolved_cells=256
noise ff: bias_mv=796.56, density_1khz_nv=544.22, density_1mhz_nv=158.31, noise_1hz_100mhz_uv=322.61, unresolved_cells=0
row noise_array_written, missed on the schematic: 256 cells (at most 0) at ss; 3 values from 0 to 256, 1 outside
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.noise/spec
# exit status 1, 124 s wall
