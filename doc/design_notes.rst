.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

==================
Zebret design notes
==================

1 Departures from the plan
==========================

The plan's departures are listed first, because each changes what a reader of
the architecture would expect to find.

Leaf cells are hand-written SPICE, not xschem.
   Every leaf is one subcircuit in spice/cells/, with the reason for each size
   beside the device. The reasons read better as comments on the device lines
   than as schematic text, and the drawn core will be matched against the same
   netlists. There is no xschem/ folder.

The header Miller capacitor is about 0.54 pF, not 1.5 pF.
   The 100 kohm pin resistor and the bleed load the VM rail, so the pass stage
   has a gain of about 2 near crossover. With 1.5 pF the unity-gain frequency
   was 0.93 MHz. With 0.54 pF and an 80 kohm nulling resistor it is 2.3 MHz at
   ss and -40 C, and the slew rate is about 2 V/us.

Each sense port drives the diode side of its OTA.
   The pass stage inverts, so the loop is negative only when the rail returns
   to the OTA's non-inverting side. The port names are unchanged.

The trim ladder's 240 resistor lines and the bitcell array's 256 instance
lines were written once with a short loop and are kept by hand.
   Neither file is regenerated, so no generator is kept beside them.

2 Failures met in the first cut
===============================

Each failure below was met while building the first cut, and is listed with its
cause and its fix.

Bias start-up pull-up too strong.
   A 0.42/30 um pfet pull-up sourced about 0.4 uA, and with the start node half
   high the core ran twice as fast at fs. It became four 0.42/20 um devices in
   series (about 0.14 uA), with two unit sinks and the kick gated by reg_en.

Footer mirror headroom.
   The nfet_01v8 mirror's gate-source voltage left the diode-side input device
   119 mV at tt. The mirror is now nfet_01v8_lvt.

Footer gain collapse at ff and 125 C.
   The lvt input pair went into triode, the OTA gain fell to about 3, and VSL
   sat 16 mV high. The input-pair body is tied to VDD, which raises the
   source-gate voltage, and VSL is now 0.3034 V there.

Header unity-gain frequency low.
   See the Miller capacitor above.

Sense enable pulse too short.
   The first delay chain gave a sense pulse of about 1 ns at tt, too little for
   ff. It became eight dlygate4sd3 cells (2.2 ns), with the wordline opening
   0.8 ns after precharge turns off.

Bleed resistor six times short.
   It was first sized for 2 kohm a square, but res_high_po measures about
   995 ohm a micron at 0.35 um width (about 330 ohm a square). It is four
   segments of 99.54 um.

Header switch leakage.
   A pfet_01v8 at L = 0.15 um leaks 18 nA/um at ff and 125 C, so the 100 um
   switch would have exceeded the bleed. It is at L = 0.25 um, which leaks
   1.2 nA in all against a 2.1 uA bleed.

Sequencer outputs with no driver.
   Yosys did not know the kit cells' pin directions, so opt_clean removed the
   output nets. The kit Liberty is now read with read_liberty -lib before
   elaboration.

Sequencer nets named 00 and 01.
   Yosys's own net names reached the SPICE netlist, where a bare number can
   read as ground. The netlist writer prefixes them with n.

Array level without its core.
   array.spice did not include bitcell_array.spice, so the macro benches found
   no bitcell_array. The level now includes its child, as zebret.spice does.

Trim circuit with a title line.
   The trim procedure includes the circuit file into a deck of its own, where a
   title line is read as a device. The circuit file starts with its banner.

Start-up pull-up in a kit model bin with a negative Pclm.
   The kit's ss models of the 0.42/20 um pfet and of 1 um wide pfets from 8 to
   20 um long give a negative Pclm. ngspice runs the first operating point with
   it and stops with a fatal parameter error the next time the circuit is set
   up, so the trim procedure failed at ss as soon as it changed temperature.
   The pull-up is five 0.5/20 um devices, a size whose Pclm is positive at every
   corner.

Macro rails shorted to their pins.
   zebret.spice first named the internal rails vm and vsl beside the VM and VSL
   pins. SPICE names ignore case, so the 100 kohm pin resistors were bypassed
   and the pins' capacitance sat on the rails. The rails are vm_rail and
   vsl_rail.

SETTLE one cycle short in the macro transient.
   With a time step of up to 10 ns, ngspice stepped across a clock edge in
   0.5 ns, overshot CLK to 2.0 V and clocked the sequencer's counter twice, so
   the switches opened after 15 SETTLE cycles. The counter was right in every
   cycle with steps of at most 2 ns, and the macro benches use that bound.

Eight macro transients exhaust the memory.
   Every kit device instance carries its own copy of the model bins, so one
   macro transient holds about 2.8 GB, and eight at once were stopped by the
   kernel. make test runs signoff with as many jobs as fit in memory at 3.5 GB
   a job.

Cell bias undershoot after switch release.
   While VM falls from VDD on the bleed after the switches open, the saturated
   header OTA winds its pass gate up to VDD, and once VM reaches its target the
   gate must slew about 0.8 V back through the Miller capacitor while VM keeps
   falling. The bias bottoms at 629 mV at ss and -40 C. A minimum-current clamp
   on each pass gate, which holds the pass near its operating point while the
   OTA is saturated, gave 747 mV at ss in a bench of its own; it is not yet in
   the product, because it has not been run over the corners, and the two rows
   it mends are listed in signoff/pending.
