.. ------------------------------------------------------------------------------
.. datasheet.rst    Zebret retention SRAM macro datasheet
.. ------------------------------------------------------------------------------

=================================================
Zebret 16x16 retention SRAM macro for SKY130
=================================================

1 Description
=============

Zebret is a 256-bit (16 words of 16 bits) 6T SRAM hard macro for SKY130 that
keeps its data through long sleeps on two regulated rails. In sleep the array
sits between VM and VSL instead of VDD and ground. A footer loop holds VSL at
0.30 V through an nfet_01v8 pass device, and a header loop holds VM at 1.10 V
through a pfet_01v8 pass device, so the cell bias VM - VSL stays at a trimmed
0.80 V from 1.62 to 1.98 V and from -40 to 125 C. A 400 kohm bleed from VM to
VSL keeps both loops biased when the array leaks little. Sleep switches
restore the full rails in active mode, and a synthesised sleep sequencer
orders input isolation, regulator enable and switch release.

The macro holds five analog blocks and one logic block, as shown below.

::

    VREF --> trim_ladder --Vref1--> footer_regulator --VSL--+
             TRIM_SL[3:0]  Vref2--> header_regulator --VM---+
             TRIM_VM[3:0]            ^        ^             |
                      bias_generator +--------+             v
    SLEEP,CLK,RST_N --> sleep_sequencer --iso,reg_en,sw_on--> array
    CE,WE,A[3:0],D[15:0] -------------------------------->  (bitcells, precharge,
    Q[15:0] <--------------------------------------------    write drivers, sense
                                                             amplifiers, decoder,
                                                             sleep switches, bleed)

The bias generator is a beta multiplier with its own start-up. The trim ladder
is a res_high_po string from VREF, tapped by a 4-bit code for each rail. The
footer regulator is a PMOS-input five-transistor OTA and the header regulator
an NMOS-input one, each with a Miller capacitor and a nulling resistor, a
pre-bias replica that parks the pass gate while the switches are closed, and a
minimum-current clamp. The bias generator, the trim ladder and both
regulators are drawn in Magic (section 9).

2 Ports
=======

The ports are listed below. Digital ports are 1.8 V CMOS levels on VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - VREF
     - analog input
     - 1.20 V reference, top of the trim ladder
   * - VM, VSL
     - analog output
     - regulated rails behind 100 kohm, for trim and test only
   * - CLK
     - input
     - access clock, also clocks the sleep sequencer
   * - RST_N
     - input
     - asynchronous reset, active low
   * - SLEEP
     - input
     - retention request, asynchronous (section 4)
   * - READY
     - output
     - high when the array accepts an access
   * - CE, WE
     - input
     - access enable and write enable, captured at the rising edge of CLK
   * - A[3:0]
     - input
     - row address, held while CLK is high
   * - D[15:0], Q[15:0]
     - input, output
     - write data held while CLK is high, read data held until the next read
   * - TRIM_SL[3:0], TRIM_VM[3:0]
     - input
     - static trim codes of Vref1 and Vref2, 5 mV a step, code 8 nominal

3 Operating conditions
======================

Every figure of section 5 holds over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1 us edges in sleep
   * - Junction temperature
     - -40 to 125 C
     -
   * - VREF
     - 1.20 V
     - through up to 1 kohm
   * - CLK
     - 10 MHz
     - may stop in RETAIN
   * - Load on each of VM and VSL pins
     - 5 to 20 pF
     - behind the 100 kohm pin resistor
   * - Process corners judged
     - tt, ss, ff, sf, fs
     - with high and low passives at ss and ff

The five sign-off corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, high
passives), ff (1.98 V, 125 C, low passives), sf (1.62 V, 125 C) and fs (1.98 V,
-40 C). The supply and temperature of a corner apply unless a row names
others.

4 Sleep sequence
================

The sequencer synchronises SLEEP with two flip-flops and steps through the
states below. The outputs are iso (CE, WE, A and D blocked at the pins by
input-isolation gates, so a floating or mid-supply bus costs no current),
reg_en (bias, OTAs, pre-bias and bleed on) and sw_on (sleep switches closed).

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 10 56

   * - State
     - iso
     - reg_en
     - sw_on
     - Leaves when
   * - ACTIVE
     - 0
     - 0
     - 1
     - SLEEP is seen high
   * - ISOLATE
     - 1
     - 0
     - 1
     - after one cycle
   * - SETTLE
     - 1
     - 1
     - 1
     - after 16 cycles, or to WAKE if SLEEP is seen low
   * - RETAIN
     - 1
     - 1
     - 0
     - the wake latch is set
   * - WAKE
     - 1
     - 1
     - 1
     - after 4 cycles, to ACTIVE, or to SETTLE if SLEEP is high again

READY is high in ACTIVE only. The switches close without the clock: a latch is
set asynchronously whenever SLEEP is low, and sw_on is low only in RETAIN with
the latch clear. The latch is cleared on entry to RETAIN alone, so a short low
pulse on SLEEP gives a whole WAKE and, if SLEEP is still high, a new SETTLE
before the switches open again. Reset forces ACTIVE with the switches closed.
The clock may stop in RETAIN, and WAKE completes once it runs again.

The timing of the sequence is given below, at the 10 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Source
   * - SLEEP high to iso, synchroniser
     - 2 to 3 cycles
     - RTL
   * - iso to reg_en
     - 1 cycle
     - RTL
   * - reg_en to switch release (SETTLE)
     - 16 cycles, 1.6 us
     - RTL
   * - Least SLEEP low width
     - 2 ns
     - delay cell and latch set pulse at ss (runs/sequencer_views.md)
   * - SLEEP low to both rails within 20 mV of full
     - 200 ns or less
     - wake row, section 5
   * - SLEEP low to READY
     - 6 to 7 cycles
     - RTL, clock running (two synchroniser stages, the step to WAKE and four cycles of WAKE)

The least low width comes from the wake latch. Its set waits for a copy of
SLEEP delayed by a kit delay cell (about 1.1 ns falling at ss) and then needs
the flip-flop's least SET_B pulse (0.34 ns at ss), so that a runt pulse can
never half-set it. A retention run at tt with a 20 ns low pulse on SLEEP in
RETAIN read back with 0 bit errors (runs/retention_glitch.md).

5 Electrical characteristics
============================

The table below holds every row of the specification and of the project, as
judged by the sign-off run that it names, with its limit, its worst figure
over the row's corners, samples and conditions, the margin to the limit and
the point where the worst was found. Source says what was simulated. Rows
marked extracted core simulate the bias generator, the trim ladder and both
regulators from their Magic extraction (capacitance only) and the rest of the
macro from its netlists, with junction areas and estimated wire loads. The
sign-off tool's own table calls every row of this configuration schematic,
because its extracted leaves sit in a configuration of kind models. Model rows
compare the real-number model with a transistor run (section 8).

.. include:: characteristics.rst

The sleep_current and sleep_current_hot rows are measured with the clock
running, on standard cells without parasitics; see section 6.

Each drawn leaf is also judged alone, from its extracted layout, in a
configuration of its own that checks its DRC and LVS too. Their rows are
given below.

.. include:: characteristics_bias_generator.rst

.. include:: characteristics_trim_ladder.rst

.. include:: characteristics_footer_regulator.rst

.. include:: characteristics_header_regulator.rst

The curves below were drawn by ``python -m zebret.curves`` from the run folders
of the run named in section 5.1.

.. figure:: curve_bias_supply.png

   Cell bias against supply at each corner and temperature (line bench)

.. figure:: curve_loop_gain.png

   Loop gain and phase of both loops at every corner, bleed only and 20 uA
   more, 20 pF pins (stability bench)

.. figure:: curve_butterfly.png

   Hold butterfly of the worst sample at the worst corner, 0.77 V bias (snm
   bench)

.. figure:: curve_rails.png

   VDD, VM and VSL through one retention sleep at tt with the checkerboard
   (retention bench)

5.1 Runs
--------

The eighth run is the clean-clone sign-off run of commit 25ad29e, ``bash
.ci/run`` with an empty HOME, from 06:16 to 07:32 UTC on 2026-12-25 (runs/
signoff_zebret.md, eighth run). Every configuration ended in SIGNOFF PASS.
The curves of this section were drawn from its run folders by ``make
datasheet``. The tables were last regenerated from the folders of the ninth
run, of commit 1f1279f, whose sign-off tables give the same rows to every
printed digit (runs/signoff_zebret.md, ninth run). The supply current and
bias-against-code curves come from the committed records
runs/standby_current.md and runs/model_trim_sweep.md.

6 Supply current
================

In sleep the macro draws its current from VDD and, for the trim ladder, from
VREF. The sleep rows of section 5 are measured with the clock running, as the
specification states them. With the clock stopped, the current splits as
below, measured by ``make standby-current`` (runs/standby_current.md, commit
1e5ecf1, with the regulators and array of this release) on the
extracted regulators and the array's netlist. Standby means SLEEP held low
with the switches closed and the regulators off.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - Standby, clock stopped
     - Retention, clock stopped
     - Standby, 10 MHz
     - Retention, 10 MHz
   * - tt, 27 C, 1.80 V
     - 1.25 uA
     - 5.35 uA
     - 4.90 uA
     - 6.54 uA
   * - tt, 85 C, 1.80 V
     - 1.24 uA
     - 5.59 uA
     - 5.06 uA
     - 6.87 uA
   * - ff, 125 C, 1.98 V
     - 2.51 uA
     - 7.63 uA
     - 7.51 uA
     - 9.44 uA

The 10 MHz columns and the sleep rows of section 5 simulate the kit's
standard cells from their netlists, which hold no parasitic capacitance. The
kit's liberty gives the sequencer's 12 flip-flops about 2.7 uA of clock
current at 10 MHz and 1.8 V, against the 1.1 uA simulated, so each clocked
figure is about 1.6 uA low (runs/sequencer_clock_current.md). The
clock-stopped columns hold no clocked current and are not affected.

Retention draws more current than standby at full rails at every measured
point. The loops' own bias (bleed, both OTAs and the bias generator, about 4.1
to 5.2 uA) is what retention adds, while the 256 cells leak only about 2 to
52 nA at full rails. Retention therefore pays only where one pair of loops
serves many banks: about 170 banks at ff and 125 C, and far more at lower
temperatures. The trim ladder draws about 1.3 uA from VREF in every mode,
because a ladder switched off with the regulators needs 2.3 us at ss and
-40 C to settle, against the 1.6 us from reg_en to switch release
(runs/ladder_disable_trial.txt). No point at -40 C was measured.

.. figure:: curve_sleep_current.png

   Current from VDD and VREF against temperature, clock stopped (tt at 27 and
   85 C, ff at 125 C)

7 Trim procedure
================

Each rail is trimmed once, at 27 C and 1.8 V, by measuring it at code 8 and
moving its code by the nearest whole number of 5 mV steps towards its nominal
(VSL 0.300 V, VM 1.100 V). A rail that reads high needs a lower code. Halves
round away from nominal, and a rail that needs a code outside 0 to 15 is
rejected. With the codes fixed, the bias must stay within 30 mV of 0.80 V at
every corner and temperature. ``python -m zebret.trim`` carries out the
procedure on a transistor run, and its tests check a known offset in both
directions and an unreadable measurement.

The trim error is budgeted as below.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Source
     - Error
   * - Quantisation, half a step on each rail
     - 5 mV
   * - Supply from 1.8 V to a corner's vdd
     - 10 mV
   * - Temperature to either end, offset and load drift
     - 10 mV
   * - Margin
     - 5 mV

.. figure:: curve_bias_trim.png

   Cell bias against both trim codes at each corner (model)

8 Model and logic views
=======================

The real-number SystemVerilog model (model/zebret.sv) gives VM, VSL, the
supply current and loops_ready from VDD, both trim codes, iso, reg_en and
sw_on. Its parameters come from block runs at the corner that it models, and
its cell bias is compared with a transistor run at conditions that were not
used to fit it (row model_agreement). The fit uses trim codes 8 and 8 at the
corner's supply, codes 0 and 15 crossed between the rails, and 1.70 V. The
checks use codes 3 and 11 crossed at 1.62 and 1.98 V, codes 11 and 11 with
20 uA between the rails, and the center held by the written array.

Records too long for CI run on the model. ``make model-trim-sweep`` gives the
bias at all 256 code pairs at each corner, with steps of 4.98 mV a footer
code and 4.99 mV a header code at tt and no step against the code direction
at any corner (runs/model_trim_sweep.md). ``make model-ripple`` runs 1 ms of
100 kHz supply ripple, whose rejection equals that of the bench's 60 us record
within 0.001 dB at every corner (runs/model_ripple.md).

The sequencer is checked three ways. A self-checking testbench drives the
model with the RTL and checks the order of iso, reg_en and switch release,
READY at full rails, an abort in SETTLE, reset in RETAIN, a stopped clock in
RETAIN and the least SLEEP low width. A reset test on the gate netlist fails
on any unknown output after reset. The netlist is taken through the stock
OpenROAD flow for sky130hd, routed and timed at the slow and fast corners with
a 5% derate.

9 Layout of the core
====================

The drawn core is four Magic Tcl scripts, one a leaf, with common-centroid
input pairs and dummies at the ladder's ends. Each leaf has its own sign-off
configuration that judges DRC, LVS and extraction.

.. figure:: layout_bias_generator.png

   bias_generator

.. figure:: layout_trim_ladder.png

   trim_ladder

.. figure:: layout_footer_regulator.png

   footer_regulator

.. figure:: layout_header_regulator.png

   header_regulator

10 Cell bias noise
==================

The noise of the cell bias in RETAIN is an estimate from a small-signal
.noise analysis of the regulators, the written array and the switches at the
retention operating point, with the clock stopped (benches/noise.sp). ngspice
has no periodic noise analysis and the loops are linearised, so the figures
below are estimates and not measurements. They come from ``make bias-noise``
(runs/bias_noise.md, commit ac9e8dd).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Density at 1 kHz
     - Density at 1 MHz
     - Total, 1 Hz to 100 MHz
   * - tt, 27 C, 1.80 V
     - 480 nV/rtHz
     - 123 nV/rtHz
     - 265 uV rms
   * - ss, -40 C, 1.62 V
     - 436 nV/rtHz
     - 88 nV/rtHz
     - 250 uV rms
   * - ff, 125 C, 1.98 V
     - 545 nV/rtHz
     - 158 nV/rtHz
     - 323 uV rms

Against the 80 mV hold margin floor, a noise of a few hundred microvolts is
negligible.
