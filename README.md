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

The datasheet (doc/datasheet.rst) gives the ports, operating conditions, the
sleep sequence with its timing, every characteristic with its run, the trim
procedure, the supply current, the layout of the core and the main curves.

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
| SLEEP | input | retention request, asynchronous; a low pulse must last at least 2 ns |
| READY | output | high when the array accepts an access |
| CE, WE | input | access enable and write enable, captured at the rising edge of CLK |
| A[3:0] | input | row address, held while CLK is high |
| D[15:0], Q[15:0] | input, output | write data held while CLK is high, read data held until the next read |
| TRIM_SL[3:0], TRIM_VM[3:0] | input | static trim codes of Vref1 and Vref2, 5 mV a step, code 8 nominal |

## 3 Results

Every figure below is the worst over the row's corners, samples and
conditions. The bias generator, the trim ladder and both regulators are
simulated from their extracted layout in every row (marked extracted), and
the array, the sleep switches, the sequencer and the standard cells from
their netlists. Eighth run means the clean-clone sign-off run of commit
25ad29e (runs/signoff_zebret.md, eighth run), in which every configuration
ended in SIGNOFF PASS.

| Row | Limit | Figure | Margin | Worst at | Source | Run |
|---|---|---|---|---|---|---|
| retention, every corner, both patterns | 0 bits | 0 bits | met | every corner | extracted | eighth run |
| retention_bias_min | 700 mV or more | 754.4 mV | 54.4 mV | ss, falling supply edge | extracted | eighth run |
| line_regulation | 20 mV or less | 1.18 mV | 18.8 mV | sf, -40 C | extracted | eighth run |
| trim, 40 samples | 30 mV or less | 6.17 mV | 23.8 mV | ff, -40 C | extracted | eighth run |
| trim_spread_before (stretch) | none | 16.95 mV | | | extracted | eighth run |
| hold_snm, 40 samples | 80 mV or more | 207.5 mV | 127.5 mV | sf, -40 C | schematic (cell) | eighth run |
| hold_snm_floor, 0.67 V bias | 80 mV or more | 119.7 mV | 39.7 mV | sf, -40 C | schematic (cell) | eighth run |
| footer_phase_margin | 50 degrees or more | 72.0 degrees | 22.0 degrees | ff, bleed only, 5 pF pin | extracted | eighth run |
| header_phase_margin | 50 degrees or more | 64.0 degrees | 14.0 degrees | ff, bleed only, 5 pF pin | extracted | eighth run |
| bias_startup | 1 us or less | 0.019 us | 0.98 us | ss, -40 C | extracted | eighth run |
| wake | 20 mV or less | 0.47 mV | 19.5 mV | ss | extracted | eighth run |
| sleep_current | 10 uA or less | 6.47 uA | met | tt; clock running, standard cells without parasitics, see the datasheet, section 6 | extracted | eighth run |
| sleep_current_hot (stretch) | 20 uA or less | 9.34 uA | met | ff; clock running, standard cells without parasitics, see the datasheet, section 6 | extracted | eighth run |
| sleep_entry_bias | 700 mV or more | 777.3 mV | 77.3 mV | tt | extracted | eighth run |
| wake_entry_bias | 700 mV or more | 732.3 mV | 32.3 mV | ss | extracted | eighth run |
| loop_headroom | 0 mV or more above 4kT/q + 50 mV | 15.0 mV | 15.0 mV | ff, 1.62 V, codes 0 | extracted | eighth run |
| vm_hot_error | 3 mV or less | 2.69 mV | 0.31 mV | ff, 125 C | extracted | eighth run |
| vsl_hot_error | 3 mV or less | 0.22 mV | 2.78 mV | ff, 125 C | extracted | eighth run |
| bias_reference | 45 to 130 mV | 57.6 to 96.7 mV | 12.6 mV | ss, -40 C | extracted | eighth run |
| array_rw | 0 bits | 0 bits | met | tt | schematic | eighth run |
| unresolved cells in line, stability, trim and the operating points | 0 | 0 | met | every point | extracted | eighth run |
| model_agreement | 10 mV or less | 4.51 mV | 5.49 mV | sf | model against extracted core | eighth run |
| ripple_rejection (stretch) | 30 dB or more | 28.04 dB | missed by 1.96 dB | ss | model | eighth run |
| sequencer_bench | 0 failures | 0 of 68 checks | met | | RTL with the model | eighth run |
| sequencer_reset | 0 unknown outputs | 0 | met | | gate netlist | eighth run |
| sequencer_routing | 0 violations | 0 | met | | routed layout | eighth run |
| sequencer_setup_slack, 5% derate | 0 ns or more | 76.83 ns | 76.83 ns | slow | routed layout | eighth run |
| sequencer_hold_slack, 5% derate | 0 ns or more | 0.093 ns | 0.093 ns | fast | routed layout | eighth run |

The header was repaired for the stated pin range (doc/design_notes.rst,
section 4). The stability bench runs each loop at 5 pF and at 20 pF on the
pins, with an estimate of the array's n-well (0.3 pF) and rail straps on the
rails, and the rows judge the worse. The header now has 64.0 degrees or more
at every corner and load (71.5 at tt, 84.6 at ss, 70.3 at sf, 75.8 at fs),
against 47.5 degrees at ff before the repair with the same loads, and its
least gain margin is 11.4 dB (ss, 20 uA). The footer has 72.0 degrees or
more (runs/header_margin_attempts.md, runs/footer_clamp.md).

The bias dips on the 1 us supply edges, not at sleep entry. The least bias
of every retention run lies on a falling edge, 18 to 31 mV below the
plateau before it (30.5 mV at ss), and the bias rises 16 to 21 mV above the
1.62 V plateau on a rising edge (seventh run).

At the corner crossings, run outside CI on the final circuits, the header
measured 67.9 degrees of phase margin or more and the footer 72.5 or more at
every crossing and both loads, and every row is met but one: VM stands
4.08 mV below its tap at fs, 125 C and 1.98 V against the 3 mV of
vm_hot_error, after five attempts (runs/corner_crossings.md,
runs/vm_hot_error_crossing.md), which stands in signoff/pending.

A retention run at tt with a 20 ns low pulse on SLEEP in RETAIN (`make
retention-glitch`, runs/retention_glitch.md, commit 889c814) read back with 0
bit errors, with the switches closed for 2.25 us through WAKE and a new
SETTLE and the bias after the second entry at 775.6 mV or more.

The sequencer's tests pass on the RTL (237 checks) and on the Yosys netlist
(226 checks) and catch each of the five planted bugs. The four drawn leaves
each end in SIGNOFF PASS in their own configuration, and the planted layout
fault kick_via_missing is caught by LVS (eighth run).

The sequencer's reset test on the Yosys netlist leaves no output unknown,
and the stock OpenROAD flow routes that netlist (59 cells) with no violation,
with worst slacks of 76.831 ns for setup and 0.093 ns for hold over the slow
and fast corners with a 5% derate (runs/sequencer_views.md, commit 3d9f723).
The sequencer's bench around the real-number model passes its 68 checks, and
catches the planted fault that takes sw_on from the synchronised latch with 5
failures (runs/sequencer_views.md, section 4).

The real-number model (model/zebret.sv) matches the transistor cell bias
within 4.51 mV at every corner (sf worst) at trim codes, supplies and a load
current that were not used to fit it, against the 10 mV of model_agreement.
Its rejection of 100 kHz supply ripple is 28.04 dB at ss and 30.42 to 32.70 dB
at the other corners, so the 30 dB stretch row is missed at ss. The planted
fault that crosses two header trim bits at the ladder moves the model's error
to 14.91 mV at tt (runs/model.md, commit 65133f5).

### Standby against retention

Retention draws more current than standby at full rails everywhere in the
specified range for this 256-bit bank. The table below gives the macro's
current from VDD and VREF together in RETAIN and with SLEEP held low
(switches closed, regulators off, inputs driven low), with the clock stopped
and running at 10 MHz. Every figure is from `make standby-current`
(runs/standby_current.md, commit 1e5ecf1, the same regulators and array as
the final commit), on the extracted regulators and the array's netlist. The
10 MHz columns simulate the standard cells without parasitics and read low
(the datasheet, section 6).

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
| `make` | Builds the leaf netlists from the schematics, the sequencer netlist, the drawn core and the project's Python environment, and runs the retention bench at the typical corner with the checkerboard. It prints the bit errors and the least cell bias, and draws VDD, VM and VSL through one sleep into build/retention_rails.png. It exits non-zero when a row of that run is missed. |
| `make test` | Runs CI: the unit tests, the sequencer test on the RTL and on the synthesised netlist with its planted bugs, `signoff run` on each configuration in signoff/, and the list of open items in signoff/pending. |

Recorded runs outside CI write their output under runs/, failures included:
`make line-codes` (line regulation at trim codes 0 and 15 on both rails),
`make corner-crossings`, `make retention-glitch` (one retention run at tt with
a 20 ns low pulse on SLEEP in RETAIN, judged by the rows of
signoff/glitch/zebret.toml), `make standby-current` (supply current in RETAIN
against standby at full rails, clock stopped and running, split by block,
judged by the rows of signoff/standby/zebret.toml), `make trim-extremes`, `make array-check`,
`make model-trim-sweep` (the cell bias over all 256 code pairs on the model at
each corner), `make model-ripple` (1 ms of 100 kHz supply ripple on the model
at each corner), `make bias-noise` (the .noise estimate of the cell bias at tt, ss and ff) and `make layout-png` (the pictures of the drawn leaves in doc/). `make datasheet` draws the datasheet's curves and tables into doc/ from the run folders of the last `make test`, or of the run that CURVE_RUN names.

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
| xschem/ | leaf cells, one schematic and symbol each, netlisted into build/spice/cells by make |
| layout/ | Magic Tcl scripts of the drawn core, built into build/layout by make |
| spice/ | the levels above the leaves: bitcell_array, array, regulators, zebret |
| rtl/ | the sleep sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model of the rails, its Icarus benches and its typical-corner parameters |
| scripts/ | sequencer synthesis and its netlist writer, written array state, layout pictures, run recorder |
| benches/ | ngspice decks of the sign-off benches, the circuits of the trim procedure and the model bench, and the sequencer's Icarus benches |
| flow/ | the sequencer's configuration of the stock OpenROAD flow and its timing report |
| zebret/ | the trim procedure, the model bench, the rail plot and the datasheet's curves and table |
| tests/ | unit tests, the sequencer testbench, and test inputs and planted faults in tests/cases/ |
| signoff/ | the locked limits, the macro's configuration, one configuration of kind analog for each drawn leaf, the corner crossings (signoff/crossings, run outside CI) and the open items |
| doc/ | datasheet, design review and design notes |
| runs/ | records of runs made outside CI |
