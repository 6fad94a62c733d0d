# retention_glitch.md written by scripts/record_run.sh on 2026-12-24
# commit: 889c814
# host: 8 cores
$ signoff sim signoff/glitch/zebret.toml retention_glitch --corner tt
retention_glitch tt: trelease=3.4513e-06, tclose=5.0016e-06, treopen=7.2512e-06, bias_first=0.86658, bias_again=0.77557, bias_before_wake=0.79372, q0s=-0.0004421..1.7999, q1s=-0.0005899..1.7996, q2s=-0.00044066..1.7999, q3s=-0.0005899..1.8, q4s=-0.00044066..1.7999, q5s=-0.0005899..1.8, q6s=-0.00044066..1.7999, q7s=-0.0005899..1.8, q8s=-0.00044066..1.7999, q9s=-0.0005899..1.8, q10s=-0.00044066..1.7999, q11s=-0.0005899..1.8, q12s=-0.00044066..1.7999, q13s=-0.0005899..1.8, q14s=-0.00044066..1.7999, q15s=-0.0005899..1.8, bit_errors=0, bias_first_mv=866.58, bias_min_mv=775.57, bias_settled_mv=793.72, release_ns=3451.3, close_ns=1.553, closed_ns=2249.6, reopen_ns=7251.2
row glitch_retention, met on the schematic: 0 bits (at most 0) at tt
row glitch_switches_closed, met on the schematic: 2249.643 ns (at least 2000) at tt
row glitch_bias_min, met on the schematic: 775.5687 mV (at least 700) at tt
row glitch_bias_settled, met on the schematic: 793.7188 mV (at least 700, at most 900) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__conb_1, sleep_sequencer, sky130_fd_sc_hd__lpflow_inputiso0p_1 and 7 more; runs in build/signoff/zebret.sim.retention_glitch/spec
# exit status 0, 1028 s wall
