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

The circuits changed in every block since the first cut was signed off, so
the first cut's figures no longer describe the macro and are withdrawn. The
figures below are the ones that a committed record under runs/ holds for this
design. The whole `signoff run` of signoff/zebret.toml on this design had not
finished when these records were written (runs/ci_time.md), so every other row
is still to be reported from its report, and the open items are listed in
signoff/pending.

| Row | Limit | Figure | Where | Record |
|---|---|---|---|---|
| loop_headroom (schematic regulators) | 0 mV or more | 15.0 mV | ff, 1.62 V, codes 0 and 0 | runs/operating_points.txt |
| regulators_op_array_written (schematic regulators) | 0 cells | 0 cells | every corner, 1.62 V, codes 0 and 15 | runs/operating_points.txt |
| bias_generator, trim_ladder, footer_regulator, header_regulator: DRC, LVS, extraction and own row | zero errors, match | SIGNOFF PASS each | tt, ss, ff, sf, fs | runs/ci_time.md |
| planted layout fault kick_via_missing | caught by LVS | caught | bias_generator | runs/ci_time.md |
| line, snm, startup and stability at the corner crossings | as the rows | see the record | six crossings | runs/corner_crossings.md |

The sequencer's tests pass on the RTL (237 checks) and on the Yosys netlist
(226 checks) and catch each of the five planted bugs (runs/ci_time.md).

## 4 Use

Two commands serve the project.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer netlist, the drawn core and the project's Python environment, and runs the retention bench at the typical corner with the checkerboard. It prints the bit errors and the least cell bias, and draws VDD, VM and VSL through one sleep into build/retention_rails.png. |
| `make test` | Runs CI: the unit tests, the sequencer test on the RTL and on the synthesised netlist with its planted bugs, `signoff run` on each configuration in signoff/, and the list of open items in signoff/pending. |

Recorded runs outside CI write their output under runs/, failures included:
`make line-codes` (line regulation at trim codes 0 and 15 on both rails),
`make corner-crossings`, `make trim-extremes`, `make array-check` and `make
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
