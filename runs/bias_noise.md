# bias_noise.md written by scripts/record_run.sh on 2026-12-25
# commit: ac9e8dd
# host: 8 cores
$ signoff sim -j 2 signoff/noise/zebret.toml noise --corner tt,ss,ff
noise tt: bias_mv=794.77, density_1khz_nv=479.51, density_1mhz_nv=123.42, noise_1hz_100mhz_uv=264.83, unresolved_cells=0
noise ss: bias_mv=793.83, density_1khz_nv=436.01, density_1mhz_nv=88.367, noise_1hz_100mhz_uv=250.26, unresolved_cells=0
noise ff: bias_mv=796.57, density_1khz_nv=544.5, density_1mhz_nv=158.35, noise_1hz_100mhz_uv=322.65, unresolved_cells=0
row noise_array_written, met on the schematic: 0 cells (at most 0) at tt; 3 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sleep_switches, bitcell, precharge; runs in build/signoff/zebret.sim.noise/spec
# exit status 0, 95 s wall
