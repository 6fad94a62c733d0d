# Leaf cells moved to xschem schematics

The eleven leaf cells are xschem schematics with symbols under xschem/, and
make netlists them into build/spice/cells. The runs below compare the
netlists and the tt figures of the former hand-written leaves (commit
9e91c19) with those of the schematics (commit aa8f2fa). They were made on
2026-12-25 between 05:29 and 06:15 UTC, each from its own tree with an
unchanged build of the drawn core and the sequencer.

## 1 Netlists

Each netlist of commit aa8f2fa was compared with the former netlist of the
same cell by a script outside the tree, device by device: instance order,
model, nodes, W, L, nf, multiplicity and the junction parameters. Every cell
keeps its ports in the same order, and every device its name, place in the
order, model, nodes, W and L. No wire load is carried by a leaf netlist, in
the old ones or the new.

| Cell | Devices | Differences |
|---|---|---|
| access_control | 22 | none |
| bias_generator | 42 | ad and as 0.1218 in place of 0.122 on 6 devices; nrd, nrs written |
| bitcell | 6 | nrd, nrs written |
| footer_regulator | 51 | ad and as 0.1218 in place of 0.122 on 12 devices; nrd, nrs written |
| header_regulator | 38 | ad and as 0.1218 in place of 0.122 on 10 devices; nrd, nrs written |
| precharge | 3 | nrd, nrs written |
| row_decoder | 49 | none |
| sense_amplifier | 13 | nrd, nrs written |
| sleep_switches | 45 | nrd, nrs written |
| trim_ladder | 382 | ad and as 0.1218 in place of 0.122 on 136 devices; nrd, nrs written |
| write_driver | 5 | nrd, nrs written |

The kit's symbols give ad and as as 0.29 W and pd and ps as 2 (W + 0.29) for
one finger. The former netlists gave the same values, except 0.122 for the
0.42 um devices of the four drawn leaves, which are simulated from their
extraction. The symbols also write nf=1, sa=sb=sd=0 and m=1, all equal to the
models' defaults. nrd and nrs are written as 0.14/W, the models' own default,
which the former netlists and the extraction get by leaving them out; the
kit's symbol default of 0.29/W, and 0, each moved the stability figures at tt
(section 4).

## 2 Drawn leaves

`signoff run -j 2 signoff/NAME.toml --out build/scratch/xschem/drawn/NAME` on commit
aa8f2fa gave SIGNOFF PASS for all four, and netgen reported "Circuits match
uniquely" for each.

| Cell | Verdict | LVS | Area (um2) | Wiring (fF) | Row figure |
|---|---|---|---|---|---|
| bias_generator | PASS | match | 3026.06 | 185.02 | reference_drop 57.5922 mV |
| trim_ladder | PASS | match | 11366.33 | 811.12 | tap_error 17.0275 |
| footer_regulator | PASS | match | 8996.64 | 578.89 | vsl_alone 295.953 mV |
| header_regulator | PASS | match | 7091.65 | 456.20 | vm_alone 1092.9 mV |

The same four runs on commit 9e91c19, with the former netlists, gave the same
verdicts and the same figures.

## 3 Benches at tt

Each bench was run as `signoff sim -j 2 signoff/zebret.toml BENCH --corner tt
--out build/scratch/xschem/{before,after}_runs/BENCH` in both trees, and snm also
with `--samples 0` for its nominal figure. Every figure that the benches
print was equal in both trees, to the printed digits.

| Bench | Figures compared | Equal | Row figures (both trees) |
|---|---|---|---|
| snm, nominal | 3 | 3 | hold_snm_mv 344.29 |
| snm, 80 samples a point | 160 sampled values | 160 | hold_snm 288.6039 mV, hold_snm_floor 206.3297 mV |
| line | 39 | 39 | line_regulation 1.0311 mV, vm_hot_error 1803.27 uV, vsl_hot_error 488.127 uV, 0 cells unresolved |
| startup | 18 | 18 | bias_startup 0.011589 us, bias_reference 59.1711 mV, startup_vm 1096.07 mV, startup_vsl 301.851 mV |
| stability | 54 | 54 | footer_phase_margin 75.3864 deg, header_phase_margin 72.0491 deg, 0 cells unresolved |
| regulators_op | 68 | 68 | loop_headroom 64.7447 mV, 0 cells unresolved |

The instance order of every leaf is unchanged, so the sampled snm rows drew
the same samples as before. Sampled rows of the other benches were not run
here. The retention, sleep, wake and array_rw benches were not run.

## 4 Diffusion resistance

Two earlier versions of the schematics were run through the stability bench
at tt. With nrd and nrs at 0 (commit 44d7cb2), the header margin at no added
load was 71.449 deg against 72.0491, and the footer margin 75.2039 deg
against 75.3864. The other benches of section 3 moved by at most 1.1e-4 of
each figure, except line's settling_uv at 27 C (1.1 against 1.2 uV). With the
kit's symbol default of 0.29/W (commit 4ba40f6, `signoff sim -j 1
signoff/zebret.toml stability --corner tt --at iload=0`), the header margin
was 71.3976 deg and the footer margin 75.165 deg. A stability run with that
netlist at 20 uA was stopped after 5 minutes, twice the usual time, and gave
no figure. Both values moved the rails' operating point by about 0.4 mV,
which the transient start of the bench carries into the margins. The
committed 0.14/W gives the former figures exactly.

## 5 Planted fault

The fault footer_switch_gate now patches xschem/sleep_switches.sch and
rebuilds the netlists with `make netlists`. Applied by hand to a copy of
commit aa8f2fa, with `make netlists` and then `signoff sim -j 1
signoff/zebret.toml startup --corner tt`, startup_vsl missed with 0.3295 mV
against at least 260 mV at -40 C (0.5013 mV at 125 C), while the other rows
of the bench were met. The fault was not run through `signoff run` at every
corner.

## 6 Time

The eleven netlists take 0.93 s of wall time and 0.8 s of CPU from a clean
build (0.52 s user, 0.28 s system), about 0.013 CPU-minutes of CI, and a full
`make build` of a fresh clone with an empty HOME took 7.3 s wall. The planted
fault footer_switch_gate now rebuilds the netlists in its copy (0.76 s wall).
The bench times did not change beyond the machine's spread (stability 292 s
user before, 297 s after).

Scratch folders are given relative to the project, as build/scratch/; these runs wrote them to a scratch folder outside the project.
