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

Leaf schematics are placed devices joined by net labels, with no wires.
   The eleven schematics in xschem/ were written once from the former
   hand-written leaf netlists with a short script, and each group's reasons
   stand as text above its devices. make netlists them into build/spice/cells,
   and the drawn core is matched against those netlists.

The header Miller capacitor is about 0.7 pF, not 1.5 pF.
   The 100 kohm pin resistor and the bleed load the VM rail, so the pass stage
   has a gain of about 2 near crossover. With 1.5 pF the unity-gain frequency
   was 0.93 MHz. The first cut used 0.54 pF and a 75 kohm nulling resistor;
   the drawn core uses 0.7 pF and about 97 kohm, for 2.0 MHz at ss and -40 C
   and 2.3 MHz at ff on the bleed alone (section 4).

Each sense port drives the diode side of its OTA.
   The pass stage inverts, so the loop is negative only when the rail returns
   to the OTA's non-inverting side. The port names are unchanged.

The trim ladder's 240 resistors and the bitcell array's 256 instance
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
   falling. The bias bottomed at 629 mV at ss and -40 C. A minimum-current
   clamp on each pass gate now holds the pass near its operating point while
   the OTA is saturated: a copy of one pass finger against a 1/8-unit sink
   pulls the gate whenever the pass would carry less. In regulation the bleed
   keeps the pass above the clamp's current and the clamp is idle. The header
   clamp's pull-down is a standard-Vt pfet in its own well, because an lvt
   device leaked enough at ff and 125 C to lift VM by 17 mV, and its sink is
   one long device, because a stack of units stalled the ff transient at
   switch release.

3 Corners, mismatch and the drawn core
======================================

Rail benches settled at the array's metastable point.
   An operating point of the regulators with the array, started from zero,
   leaves every cell at q = qb, and the pass devices then carry about 13 uA of
   crowbar current. Nodesets alone were lost whenever the solver fell back to
   gmin stepping, which ended on the unstable middle of the cells even with a
   10 pA hold on each high node. The line and trim benches now settle by a
   gear transient from initial conditions (written cells, rails, pins, bias
   and bitlines), the operating-point margins are read at the end of such a
   transient, and the stability operating point skips gmin and source stepping
   and is taken by ngspice's transient operating point from the written state
   (source stepping failed at ss with the extracted regulators). Every rail bench prints its unresolved cells.

Trapezoidal ringing on the rails.
   With a 0.5 us step the trapezoidal rule alternated the cell bias by 8 mV
   from step to step for tens of microseconds. The rail transients use gear
   integration.

A weak cell left unresolved by the start of the transient.
   At fs with mismatch, one cell of 256 was still within 0.2 V of its
   metastable point 8 us after a start with the bitlines and the bias at 0 V,
   because the start kicked it and a subthreshold cell resolves slowly. The
   bitlines, reg_en, pchg_b and the bias lines now start near their working
   values.

Header pass leaking the bleed at ff and 125 C.
   At L = 0.15 um the pass leaked about 64 nA/um with its gate 0.11 V below
   VDD, 2.3 uA in all, the whole bleed. At L = 0.25 um it leaks 0.22 nA/um and
   still gives 2.4 uA/um at ss and -40 C with 1.1 V of gate drive.

Header systematic offset.
   VM sat 4 to 7 mV below its reference, because the mirror diode and the
   output sit at different drain voltages and the 4/1 um lvt mirror has a low
   output resistance. A 16/4 um mirror brings VM within 2.7 mV of its
   reference at ff and 125 C.

Footer drive at the fast hot corner.
   The eight-finger footer pass needed up to 0.61 V of gate drive for 45 uA at
   ff and 125 C, which took the OTA output device out of saturation. Sixteen
   fingers lower the drive. The replica still copies one finger of sixteen at
   one unit, so the pre-bias sets 4 uA in the pass (see section 4).

Isolated pins cut the last write of a row.
   With the pin isolation driven straight from iso, iso rose just after the
   edge that captured the last write, and the address latches saw address 0
   before they closed, so row 15's data landed in row 0 (24 bit errors at tt).
   The isolation enable is held in a latch that is transparent while the gated
   clock is low, so the pins are isolated at the falling edge, after the
   access.

Runt SLEEP pulses.
   The wake latch's set is qualified by SLEEP delayed through a
   sky130_fd_sc_hd__dlygate4sd3_1 (0.50 ns at tt, 0.94 to 1.03 ns at ss in
   its Liberty). At ss, -40 C and 1.62 V, low pulses of 0.658 ns or less at the
   SLEEP pin left sw_on under 7 uV and pulses of 0.683 ns or more set the latch
   fully, in 25 ps steps, with no half-set seen. This was one run of a
   scratch bench at ss only. Its record is not committed, no other corner was
   run, and it does not set the least SLEEP low width, which the datasheet
   gives (section 4).

Locked rows whose figure is much smaller than its limit.
   The line and wake figures are now well under a millivolt against limits of
   20 mV, and signoff's unit guard reads them as missing a prefix. Their
   benches list them as printed, and each is repeated in microvolts under a
   row of the project's own, which the guard judges.

Stop and resume through the shared library.
   Switching the trim codes inside one transient with stop and resume crashed
   libngspice at resume. Each trim measurement is its own transient.

Trim read at pins that had not settled.
   The trim procedure read VM and VSL at their pins, which sit behind 100 kohm
   and a 20 pF pad (2 us), after 8 us. The pins were still about 3 mV off
   their rails, so a code could be picked from a reading more than half a step
   out. The procedure now reads the rails themselves.

A kicked start of every rail transient.
   With uic, the supply, the reference, the switch gates and the loop nodes all
   started at 0 V, so the first nanosecond drove VM to 1.4 V through the
   sleep switches and the header pass, and each transient spent most of its
   time points on that kick. The rail fixture now starts the supply, the
   reference, the ladder taps, the switch drivers and both OTAs near their
   working values. A trim measurement takes about 4 s of CPU instead of 9 s.

Cells left at their metastable point by long gear steps.
   In one trim run of the clean-clone CI (ss, 125 C, 1.62 V, sample 20), a
   single gear step of 0.12 us moved 12 cells from their written state to
   their metastable point, where the long steps then held them, because gear
   integration damps the growth of an unstable mode whose time constant is
   far shorter than the step. Steps of at most 0.1 us left none. Each trim
   measurement that leaves a cell unresolved is now run again with steps of
   at most 20 ns, and that run's rails and count are reported, with the
   number of such runs (fine_reruns).

Entry dip with the extracted regulators.
   With the drawn regulators the bias after switch release bottomed at 647 mV
   at tt and 664 mV at fs (733 to 767 mV at ss, ff and sf), against 767 mV at
   tt on the schematic. Waveforms of the sleep bench at tt showed the header
   clamp acting about 1.5 us late: the OTA parked the pass gate within 20 mV of
   VDD, and the clamp node, which must fall about 0.9 V before the clamp's
   pull-down turns on, had only 31 nA to discharge it. The extraction put 59 fF
   on that node, 25 fF of it to gp and 15 fF to nd, because every net with
   terminals in both channels had its metal3 tracks carried to a metal4 join at
   the right edge of the cell, beside its neighbours for over 100 um. VM then
   fell through its target with the pass off and undershot to 0.95 V. The
   channel joins now stand just past each net's last terminal, the clamp copy
   sits beside the rest of the clamp, and the clamp sink is 1/4 unit (62 nA,
   so the pass is held at about 0.5 uA, still a quarter of the bleed). The
   clamp node carries 15.5 fF. The least bias is 775.6 mV at tt in the sleep
   bench and 765.3 mV or more at every corner in the retention bench
   (runs/entry_bias_attempts.md, attempt 4).

Cells left unresolved by the line bench at a crossing.
   At ss, 125 C and 1.62 V with nominal passives (a corner crossing), the line
   bench's gear steps of up to 0.5 us left 128 cells at their metastable point,
   which also moved VM's error from 1.18 mV to 1.57 mV through the changed
   array leakage. The same deck with steps of at most 0.1 us leaves none, for
   half as much CPU time again (26 s against 17.5 s a run). The line bench now
   holds its steps to 0.1 us.

Main job stopped before its plot.
   On a fresh clone the main job's run missed retention_bias_min, signoff
   sim exited 1, and make stopped before drawing the rails. The job now
   draws the rails first and then exits with the run's status.

Cells flipped by a loose charge tolerance.
   A chgtol of 1e-13 took a quarter fewer time points in the trim transients,
   but at ss, 125 C and 1.62 V one step of 75 ns jumped 64 cells to their other
   state or to their middle, which the unresolved count showed. The default
   chgtol is kept.

Drawing the core.
   The layout scripts met metal1 spacing and minimum-area faults at the kit's
   gate pads, a port label wider than its wire that left the VREF port
   floating, n-wells of the ladder's inverters closer than 1.27 um, the MIM
   top-plate via too near the bottom plate, and via enclosures narrower than
   the vias. Each was mended in its script: wires start at pad centres, unused
   gate pads are enlarged, pins paint their layer under the label, the
   inverters share one n-well strip, and pads are drawn at every via.

Headroom bench stopped on the extracted regulators.
   regulators_op read vds and vdsat of each loop device by name
   (@m.xreg.xheader.xt1...), and Magic's extraction renumbers the devices (X0,
   X1, ...), so the run stopped, and loop_headroom and
   regulators_op_array_written were judged on the schematic regulators only.
   The nets keep their schematic names, so the bench now places a replica of
   each device, a kit device of the same type and size whose four terminals
   follow the real device's nets through ideal voltage-controlled sources; it
   draws nothing from the loop. vds is read from the real nets and vdsat from
   the replica, which keeps its name. On the schematic the replica's vdsat
   equals the device's own, and the margins agree with the direct reads within
   0.05 mV at tt and ff (1.62 V, codes 0). On the extracted regulators the
   least margin is 15.0 mV above the floor, at ff, 1.62 V and codes 0 (the
   footer pass), and no point leaves a cell unresolved
   (runs/operating_points.txt).

Stability operating point lost at two crossings.
   At the crossings sf, -40 C, 1.62 V and ff, 125 C, 1.98 V with high
   passives, the stability bench's operating-point transient (optran) met a
   singular matrix at vm on its first step and every node turned to nan, so
   neither phase margin was measured. KLU factors with partial pivoting at a
   relative threshold of 1e-3. The sparse solver converged on the same deck,
   at twice the time and to a point 1.2 mV lower on VM. Raising KLU's
   threshold to 1e-2 in the deck made both crossings converge with no cell
   unresolved (sf, -40 C: VM 1.0961 V and VSL 0.3016 V, where a plain
   operating point with gmin and source stepping found 1.096 V and 0.302 V),
   but in the clean-clone run of commit 29bd2c3 the same deck at sf, 125 C
   and 20 uA of added load ended its operating-point transient at VSL 8.9 V
   with all 256 cells unresolved, and no footer margin was found. The
   threshold was taken out again, so the bench is the one that every earlier
   clean-clone run passed, and the two crossings stay open in
   signoff/pending. The optran start needs a mend that holds at every corner
   and crossing; it is not found yet.

Word lines lost under longer retention steps.
   With the retention bench's time step capped at 20 ns instead of 2 ns
   (tt, pattern 0), row 15 read back wholly inverted and two bits of row 3
   wrong (18 errors); at 5, 10 and 50 ns no bit was wrong, though at 50 ns
   the switches released 200 ns early. A rerun at 20 ns that saved the word
   lines of rows 3 and 15 and four of their cells showed the cause: word line
   3 never rose in the write phase, so row 3 kept the state it powered up in,
   and word line 15 never rose in the read phase, so the sense amplifiers
   resolved on precharged bit lines; every saved cell of row 15 held its data.
   At 2 ns no retention or array_rw run has read a bit wrong. Why a word
   line pulse is lost under long steps (the width of the word-line enable, or
   a race between it and the address at the decoder) was not traced further.
   The bench keeps its 2 ns cap (runs/ci_time_attempts.md, retention attempts
   7 to 11).

4 Header margin, footer clamp and retention cost
================================================

The header met its phase-margin row only at the bench's most favourable load.
   The stability bench loaded both pins with 20 pF and the VM rail with its
   strap estimate alone, where the pin comment states 5 to 20 pF and the
   array's n-well under the pull-ups sits on VM. With the n-well estimate
   (0.3 pF, from about 2,400 um^2 of well at the kit's 120 aF/um^2) and the
   pin at 5 pF the extracted header had 47.5 degrees at ff and 125 C on the
   bleed alone. The bench now runs its AC at both pin loads and keeps the
   worse margin of each loop, and prints each loop's gain margin. The header
   was repaired by a larger nulling resistor (about 97 kohm at tt in place of
   75 kohm), a larger Miller capacitor (0.7 pF in place of 0.54 pF), gp drawn
   short with every device on it beside the resistor, the unused en_b
   inverter removed, and the channel tracks ordered so that logic runs away
   from gp and nd. gp's extracted capacitance fell from 67.9 to 44.9 fF
   (runs/header_margin_attempts.md).

A larger nulling resistor alone costs gain margin at full load.
   Above the zero the loop gain flattens at about gm1 Rz / 2, and at 20 uA of
   load that plateau sits a few dB below unity, so a resistor that buys the
   bleed-only margin took the gain margin at ss, -40 C and high resistance
   from 14.2 to about 8 dB in scratch runs. The Miller capacitor was raised
   with the resistor instead, which lowers the bleed-only crossover without
   raising the plateau (11.4 dB at ss with 20 uA after the repair).

The footer clamp node was drawn across the row.
   xk1, the clamp follower and the 1/8-unit sink sat at three places in the
   row, so knode carried 60.5 fF (24.7 fF to gp) and its 31 nA sink slewed it
   slowly after switch release. The clamp's devices now sit together at the
   end of the pass fingers and the sink is a quarter unit (four 2/2 um units
   in series, because a single 1/4 or 2/8 um pfet has a negative Pclm in the
   kit's ss models). knode carries 15.5 fF, and the least bias after switch
   release at ss rose from 721.0 to 731.3 mV (runs/footer_clamp.md).

The footer pre-bias set 4 uA where its comment said 2 uA.
   The replica copies one pass finger of sixteen at one 250 nA unit. A
   two-finger replica (2 uA) was drawn and run, and left 10 mV less bias after
   switch release at ss and -40 C (731.3 against 741.2 mV), so the one-finger
   replica is kept and the comment says 4 uA.

The trim ladder stays on while the regulators are disabled.
   A ladder cut at its foot by reg_en draws under 1 nA from VREF when off,
   but its taps need 2.3 us at ss, -40 C and high resistance to come within
   1 mV after reg_en rises, because the 1 pF tap filters recharge through up
   to 180 kohm, and the sequencer releases the switches 1.6 us after reg_en.
   A cut in the middle of the ladder settled in 1.4 us, still too close to
   the window. The ladder therefore draws its 1.2 to 1.3 uA from VREF in every
   mode (runs/ladder_disable_trial.txt).

The stability operating point failed at two crossings.
   ngspice's transient operating point runs no DC iteration first, so every
   transistor charge starts at zero bias while the listed nodes start at
   their initial conditions, and its first step is a ten-thousandth of its
   length. Over 8 us that first step of 0.8 ns met a singular matrix at vm at
   sf, -40 C and 1.62 V and at ff with high passives, and every retry at a
   shorter step failed the same way. A 16 us start in steps of up to 200 ns
   begins with a 1.6 ns step and converged at every sign-off corner and at
   both crossings with no cell unresolved, with no solver option changed
   (runs/stability_op_start.md). A start that ramps the supply was tried and
   left all 256 cells unresolved, because the ramp discards the written
   state.

The 16 us start still loses two crossings at full load.
   On the final regulators the stability start converged at every sign-off
   corner and at every crossing with the bleed alone, but at sf, -40 C and
   1.62 V with 20 uA it settled with all 256 cells unresolved (rails at
   1.091 and 0.303 V), and at ff with high passives and 20 uA it failed with
   too small a time step. Both cases had converged on the header before its
   repair, so the start depends on the loop it settles. A 32 us start in
   400 ns steps settles both, and every other corner and crossing at full
   load, but fails ff with high passives at the bleed alone; a second start
   taken after a failed first leaves the first's Error lines, which void the
   run. So the bench takes its start by the load current: 16 us at the bleed
   alone and 32 us with load current, which settles all ten cases of the
   sign-off corners and all twelve of the crossings (runs/stability_start_trials.md,
   runs/corner_crossings.md). The choice rests on those runs, not on a
   model of why a start fails, and a start that fails still voids its run.
   The fallback trial also broke the bench's fixed plot names (ac1, ac3),
   because ngspice numbers its plots by every analysis run before them, so
   the bench now reads earlier AC results through plot names kept in
   variables.

A failed operating point can print a cell count of zero.
   The count of unresolved cells adds nothing when the storage-node vectors
   are missing, so a run whose operating point failed prints 0 beside its
   Error lines. Such a run is void, because its Error lines void it and its
   margins are not measured, but the count alone must not be read as a
   resolved array. The count now adds the resolved cells and prints the rest,
   so a cell with no voltages counts as unresolved; tests/test_array_state.py
   runs it on an array with known cells and on no analysis at all (256).

Retention costs more than standby in this bank.
   The loops' own bias (bleed, both OTAs and the bias generator, 4.1 to
   5.2 uA) is far above what the 256 cells save at the retention bias (at most
   about 30 nA at ff and 125 C), so retention draws more than standby at full
   rails at every point of the range (runs/standby_current.md). The design
   pays for the bias only when one pair of loops serves many banks.

The VM offset at the fs, 125 C, 1.98 V crossing stays.
   A mirror of 8 um length and a disable clamp of 0.5 um length, drawn, cut
   the offset from 4.08 to 1.64 mV, but the longer mirror lowers the pole at
   nd and took the header margin at ff from 64.0 to 57.0 degrees, so the
   change was reverted (runs/vm_hot_error_crossing.md, attempt 5).

Run records written outside the tree claimed uncommitted changes.
   scripts/record_run.sh named its own record in an exclude pathspec, and for a
   record outside the repository git failed, which the script read as a dirty
   tree. Records under runs/ are excluded as a folder, so the record is no
   longer named, and a clean tree now reads as its bare commit.

A clean-clone run lost four retention runs to the memory limit.
   Four macro transients of a recorded run and two stability runs shared the
   machine with the clean-clone CI run, whose five jobs already hold about
   15 GB, and the kernel ended four retention runs. Nothing else may run
   beside a clean-clone CI run; the four runs were made again alone
   (runs/retention_rerun.md).

5 Model, views, leaf schematics and datasheet
=============================================

The model fits its rails without the array.
   An operating point of the written array can settle cells at q = qb, so the
   model bench takes the rails at its fitting and check codes from the
   regulators and bleed alone, and brings the array in one transient from the
   written state (sleep, wake, entry, currents and the center check). The
   center held by the array agrees with the regulators' figure within 0.1 mV
   at tt (runs/model.md).

The model's entry settles sooner than the transistors.
   Entry is fitted as one time constant at the rails' halfway crossing, so the
   model is within 10 mV of its rails about 1.8 us after switch release at tt,
   where the transistors take about 5 us. The sequencer bench checks the
   rails after 3 us in RETAIN, which both reach.

Ripple rejection at ss is short of the stretch row.
   The header loop's gain at 100 kHz is lowest at ss and -40 C, and the model
   gives 28.04 dB there against 30 dB (30.42 to 32.70 dB at the other
   corners). No change was made to the loops for a row that gates nothing.

The sequencer bench around the model is blind to three RTL slips.
   A runt pulse on SLEEP, a SETTLE count of 15 and an unused state code do not
   show in the rails of the model, so the bench caught two of the five
   planted RTL bugs. The RTL testbench (make rtl-test), which catches all
   five, stays in CI beside it.

The noise bench lost the array at ss.
   .noise refuses KLU, and with the sparse solver the operating-point
   transient at ss and -40 C left every cell at q = qb (about 0.69 V on both
   nodes), though the rails sat at 794 mV. A shorter step did not help. The
   bench now takes the operating point with KLU, then turns the transient
   start off and switches to the sparse solver, so the noise analysis starts
   from the solution already found. An operating point taken again after the
   noise analysis, with its solver and settings, leaves no cell unresolved at
   tt, ss and ff (runs/bias_noise.md).

Diffusion resistance from the kit's transistor symbols.
   The kit's xschem symbols set nrd and nrs to 0.29/W, and the models' own
   default, which the former netlists and Magic's extraction get, is 0.14/W.
   Either value, or 0, moved the stability bench's header margin at tt by up
   to 0.6 degrees, because a rail that settles from a transient lands a little
   differently. Every transistor of the leaf schematics sets 0.14/W, so the
   schematic, the extraction and the former figures agree
   (runs/xschem_leaves.md).

xschem drops an instance whose symbol it cannot find.
   It writes the netlist and exits with status 0. The netlist rule counts the
   instances of the schematic against the devices of the netlist and fails on
   a difference.
