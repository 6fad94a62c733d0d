# Zebret

Zebret is a 16x16 6T SRAM hard macro for SKY130 that keeps its data through
long sleeps on two regulated rails. A footer loop holds VSL at 0.30 V through an
nfet_01v8 pass device, and a header loop holds VM at 1.10 V through a pfet_01v8
pass device, so the cell bias VM - VSL stays at a trimmed 0.80 V from 1.62 to
1.98 V and from -40 to 125 C. A 400 kohm bleed from VM to VSL keeps both loops
biased when the array leaks little, and a minimum-current clamp on each pass
gate holds the loops near their operating point while the rails leave the full
supply. Sleep switches restore the full rails in active mode, and a synthesised
sleep sequencer orders isolation, regulator enable and switch release. In sleep
the CE, WE, A and D pins are isolated, so a floating bus costs no current. The
bias generator, the trim ladder and both regulators are drawn in Magic, and
every sign-off row simulates them from their extraction. The macro is meant for a low-power radio that keeps
its packet buffer through the sleeps between beacons.

## 1 Block diagram

The macro holds five analog blocks and one logic block.

```
 VREF --> trim_ladder --Vref1--> footer_regulator --VSL--+
          TRIM_SL[3:0]  Vref2--> header_regulator --VM---+
          TRIM_VM[3:0]            ^        ^             |
                   bias_generator +--------+             v
 SLEEP,CLK,RST_N --> sleep_sequencer --iso,reg_en,sw_on--> array
                                                         (bitcells, precharge, write drivers,
 CE,WE,ADDR[3:0],D[15:0] ------------------------------>  sense amplifiers, row decoder,
 Q[15:0] <----------------------------------------------   access control, sleep switches, bleed)
```

## 2 Ports

The ports are listed below. Digital ports are 1.8 V CMOS levels on VDD.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VREF | analog input | 1.20 V reference, top of the trim ladder |
| VM, VSL | analog output | regulated rails behind 100 kohm, for trim and test only |
| CLK | input | access clock, also clocks the sleep sequencer |
| RST_N | input | asynchronous reset, active low |
| SLEEP | input | retention request, asynchronous; a low pulse must last at least 1 ns |
| READY | output | high when the array accepts an access |
| CE, WE | input | access enable and write enable, captured at the rising edge of CLK |
| A[3:0] | input | row address, held while CLK is high |
| D[15:0], Q[15:0] | input, output | write data held while CLK is high, read data held until the next read |
| TRIM_SL[3:0], TRIM_VM[3:0] | input | static trim codes of Vref1 and Vref2, 5 mV a step, code 8 nominal |

## 3 Results

The figures below come from the sign-off run of a clean clone of commit
c710c91 (runs/signoff_zebret.md, fifth run, with its timing in
runs/ci_time.md), whose table is identical to that of the third run, of
b3ca603. The bias generator, the trim ladder and both regulators are
simulated from their extracted layout in every row, and the array, the sleep
switches, the sequencer and the standard cells from their netlists. Each
figure is the worst over the row's corners, samples and conditions.

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| retention, every corner, both patterns | 0 bits | 0 bits | every corner |
| line_regulation | 20 mV or less | 1.09 mV | sf, -40 C |
| trim, 40 samples | 30 mV or less | 6.47 mV | ss, 125 C |
| trim_spread_before (stretch) | none | 20.19 mV | fs, 125 C |
| hold_snm, 40 samples | 80 mV or more | 207.5 mV | sf, -40 C |
| hold_snm_floor, 0.67 V bias, 40 samples | 80 mV or more | 119.7 mV | sf, -40 C |
| footer_phase_margin | 50 degrees or more | 77.3 degrees | ff, no added load |
| header_phase_margin | 50 degrees or more | 53.1 degrees | ff, no added load |
| bias_startup | 1 us or less | 0.021 us | ss, -40 C |
| wake | 20 mV or less | 0.48 mV | ss |
| sleep_current | 10 uA or less | 6.46 uA | tt |
| sleep_current_hot (stretch) | 20 uA or less | 9.36 uA | ff |
| retention_bias_min | 700 mV or more | 765.3 mV | ss |
| sleep_entry_bias | 700 mV or more | 775.6 mV | tt |
| wake_entry_bias | 700 mV or more | 723.6 mV | ss |
| loop_headroom | 0 mV or more above 4kT/q + 50 mV | 15.0 mV | ff, 1.62 V, codes 0 |
| vm_hot_error, vsl_hot_error | 3 mV or less | 2.69 mV, 0.21 mV | ff, 125 C |
| bias_reference | 45 to 130 mV | 57.6 mV least, 96.7 mV most | ss, -40 C (least) |
| array_rw | 0 bits | 0 bits | tt |
| unresolved cells in line, stability, trim and the operating points | 0 | 0 | every point |

The cell bias after switch release, which the minimum-current clamps hold,
was mended on the drawn regulators by keeping the header clamp's node short
(runs/entry_bias_attempts.md, attempt 4). The operating-point margins
(loop_headroom) are read on the extracted regulators through replica probes,
because the extraction renumbers the devices (runs/operating_points.txt). Line
regulation at trim codes 0 and 15 on both rails stays at 1.32 mV or less at
every corner and temperature, and VM within 2.78 mV of its tap at ff and
125 C (runs/line_codes.md).

The corner crossings run outside CI (runs/corner_crossings.md, commit
c9f78ae) met every row of startup, line, snm and array_rw except vm_hot_error
at fs, 125 C and 1.98 V, where VM stands 4.08 mV below its tap
(runs/vm_hot_error_crossing.md). That run's stability deck carried a raised
KLU pivot threshold, which measured both phase margins at all six crossings
(header 56.8 degrees or more, footer 77.7 or more) but lost the operating
point at sf, 125 C in CI; the threshold was taken out, so stability's
operating point at two crossings is open again. Both are in signoff/pending.

A retention run at tt with a 20 ns low pulse on SLEEP in RETAIN (`make
retention-glitch`, runs/retention_glitch.md, commit 889c814) read back with 0
bit errors: the switches closed 1.6 ns after the pulse began and stayed closed
for 2.25 us through WAKE and a new SETTLE, and the cell bias after the second
entry stayed at 775.6 mV or more.

The sequencer's tests pass on the RTL (237 checks) and on the Yosys netlist
(226 checks) and catch each of the five planted bugs. The four drawn leaves
each end in SIGNOFF PASS in their own configuration, and the planted layout
fault kick_via_missing is caught by LVS (runs/signoff_zebret.md).

### Standby against retention

Retention draws more current than standby at full rails everywhere in the
specified range for this 256-bit bank. The table below gives the macro's
current from VDD and VREF together in RETAIN and with SLEEP held low
(switches closed, regulators off, inputs driven low), with the clock stopped
and running at 10 MHz. Every figure is from `make standby-current`
(runs/standby_current.md, commit 1e5ecf1, the same regulators and array as
the final commit), on the extracted regulators and the array's netlist.

| Point | Standby, clock stopped | Retention, clock stopped | Standby, 10 MHz | Retention, 10 MHz |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | 1.25 uA | 5.35 uA | 4.90 uA | 6.54 uA |
| tt, 85 C, 1.80 V | 1.24 uA | 5.59 uA | 5.06 uA | 6.87 uA |
| ff, 125 C, 1.98 V | 2.51 uA | 7.63 uA | 7.51 uA | 9.44 uA |

The retention current with the clock stopped splits by block as follows. The
header figure is its own bias (OTA, clamp and logic) with the VM rail current
taken off, and the periphery figure includes the open header switch's leakage.

| Block | tt, 27 C | tt, 85 C | ff, 125 C |
|---|---|---|---|
| bleed | 1.98 uA | 1.92 uA | 2.12 uA |
| header OTA and clamp | 1.29 uA | 1.47 uA | 1.79 uA |
| trim ladder, from VREF | 1.25 uA | 1.21 uA | 1.34 uA |
| bias generator | 0.56 uA | 0.62 uA | 0.81 uA |
| footer OTA and clamp | 0.27 uA | 0.34 uA | 0.47 uA |
| periphery | 3.5 nA | 22.7 nA | 1.01 uA |
| cells on VM | 2.8 nA | 4.2 nA | 22 nA |
| sequencer | 0.7 nA | 1.0 nA | 46 nA |

The loops' own bias (bleed, both OTAs and the bias generator, about 4.1 to
5.2 uA) is what retention adds, while the 256 cells leak only about 2 to 52 nA at
full rails, and the periphery stays on VDD in both modes. Per bank, retention
saves the difference between the cells at full rails and at the retention
bias: nothing at tt and 27 C (the array side draws 0.7 nA more in RETAIN),
about 0.7 nA at 85 C and about 30 nA at ff and 125 C. One pair of regulators
would therefore have to serve about 170 such banks at ff and 125 C, and
about 6,000 at tt and 85 C, before retention saved current. The trim ladder
draws its VREF current in every mode, because a ladder switched off with the
regulators needs 2.3 us at ss and -40 C to settle its taps, against the
1.6 us from reg_en to switch release (runs/ladder_disable_trial.txt).

## 4 Use

Two commands serve the project.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer netlist, the drawn core and the project's Python environment, and runs the retention bench at the typical corner with the checkerboard. It prints the bit errors and the least cell bias, and draws VDD, VM and VSL through one sleep into build/retention_rails.png. It exits non-zero when a row of that run is missed. |
| `make test` | Runs CI: the unit tests, the sequencer test on the RTL and on the synthesised netlist with its planted bugs, `signoff run` on each configuration in signoff/, and the list of open items in signoff/pending. |

Recorded runs outside CI write their output under runs/, failures included:
`make line-codes` (line regulation at trim codes 0 and 15 on both rails),
`make corner-crossings`, `make retention-glitch` (one retention run at tt with
a 20 ns low pulse on SLEEP in RETAIN, judged by the rows of
signoff/glitch/zebret.toml), `make standby-current` (supply current in RETAIN
against standby at full rails, clock stopped and running, split by block,
judged by the rows of signoff/standby/zebret.toml), `make trim-extremes`, `make array-check` and `make
layout-png` (the pictures of the drawn leaves in doc/).

The Python packages are listed in requirements.txt, and make installs them into
build/venv. The simulations need ngspice 45, Yosys with read_slang, Icarus
Verilog, Magic, KLayout, Netgen and the sky130A kit under $PDK_ROOT.

The project needs `signoff`, its sign-off tool, on the PATH. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list of open items in signoff/pending.

## 5 Layout of the repository

The folders are used as follows.

| Folder | Contents |
|---|---|
| spice/cells/ | leaf cells, one hand-written subcircuit a file |
| layout/ | Magic Tcl scripts of the drawn core, built into build/layout by make |
| spice/ | the levels above the leaves: bitcell_array, array, regulators, zebret |
| rtl/ | the sleep sequencer in SystemVerilog |
| scripts/ | sequencer synthesis and its netlist writer, written array state, layout pictures, run recorder |
| benches/ | ngspice decks of the sign-off benches, and the trim circuit |
| zebret/ | the trim procedure and the rail plot |
| tests/ | unit tests, the sequencer testbench, and test inputs and planted faults in tests/cases/ |
| signoff/ | the locked limits, the macro's configuration, one configuration of kind analog for each drawn leaf, the corner crossings (signoff/crossings, run outside CI) and the open items |
| doc/ | design review and design notes |
| runs/ | records of runs made outside CI |
