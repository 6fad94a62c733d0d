# Zebret

Zebret is a 16x16 6T SRAM hard macro for SKY130 that keeps its data through
long sleeps on two regulated rails. A footer loop holds VSL at 0.30 V through an
nfet_01v8 pass device, and a header loop holds VM at 1.10 V through a pfet_01v8
pass device, so the cell bias VM - VSL stays at a trimmed 0.80 V from 1.62 to
1.98 V and from -40 to 125 C. A 400 kohm bleed from VM to VSL keeps both loops
biased when the array leaks little. Sleep switches restore the full rails in
active mode, and a synthesised sleep sequencer orders isolation, regulator
enable and switch release. The macro is meant for a low-power radio that keeps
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
| SLEEP | input | retention request, asynchronous |
| READY | output | high when the array accepts an access |
| CE, WE | input | access enable and write enable, captured at the rising edge of CLK |
| A[3:0] | input | row address, held while CLK is high |
| D[15:0], Q[15:0] | input, output | write data held while CLK is high, read data held until the next read |
| TRIM_SL[3:0], TRIM_VM[3:0] | input | static trim codes of Vref1 and Vref2, 5 mV a step, code 8 nominal |

## 3 Results

RESULTS_TABLE

## 4 Use

Two commands serve the project.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer netlist and runs the retention bench at the typical corner with the checkerboard. It prints the bit errors and the least cell bias, and draws VDD, VM and VSL through one sleep into build/retention_rails.png. |
| `make test` | Runs CI: the trim procedure's unit tests, the sequencer RTL test with its planted bugs, `signoff run` on each configuration in signoff/, and the list of open items in signoff/pending. |

The Python packages are listed in requirements.txt (`python3 -m pip install -r
requirements.txt`); .ci/run installs them into a fresh environment. The
simulations need ngspice 45, Yosys with read_slang, Icarus Verilog and the
sky130A kit under $PDK_ROOT.

The project needs `signoff`, its sign-off tool, on the PATH. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list of open items in signoff/pending.

## 5 Layout of the repository

The folders are used as follows.

| Folder | Contents |
|---|---|
| spice/cells/ | leaf cells, one hand-written subcircuit a file |
| spice/ | the levels above the leaves: bitcell_array, array, regulators, zebret |
| rtl/ | the sleep sequencer in SystemVerilog |
| scripts/ | sequencer synthesis and its netlist writer, run recorder |
| benches/ | ngspice decks of the sign-off benches, and the trim circuit |
| zebret/ | the trim procedure and the rail plot |
| tests/ | unit tests, the sequencer testbench, and test inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the open items |
| doc/ | design review and design notes |
| runs/ | records of runs made outside CI |
