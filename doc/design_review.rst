.. ------------------------------------------------------------------------------
.. design_review.rst    Design review findings, fixes and coverage
.. ------------------------------------------------------------------------------

======================
Zebret design review
======================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below has its failing case, its
severity, the fix that was written into the design, and the test or run that
covers it. A status of *covered* means that the named test or run exists in this
change and was run; *planned* names where it will be added.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-1
     - An access started on the edge where ISOLATE begins is cut short by iso
       and half written
     - high
     - access_control registers CE and WE with iso as it was before the edge,
       and the registered enables hold for the whole cycle
     - retention bench writes its last row on the ISOLATE edge (iso rises
       at 1750.8 ns, the last write edge) and reads it after wake, every
       corner in CI (covered); the sequencer bench around the model gives
       SLEEP a 2 ns low pulse in RETAIN and checks a whole wake (covered,
       runs/sequencer_views.md)
   * - DR-2
     - Header OTA starved at 1.62 V with a pfet_01v8 mirror; footer tail
       starved with a pfet_01v8 input pair
     - high
     - pfet_01v8_lvt header mirror and footer input pair, header pass device
       at L = 0.15 um, 4kT/q + 50 mV above saturation for every stack
     - ``make operating-points`` at every corner, 1.62 V, codes 0 and 15, on
       the extracted regulators, recorded in runs/operating_points.txt (every
       stack above its floor), and row loop_headroom in CI; line bench at
       every corner in CI
   * - DR-3
     - Header loop slews slower than the 1 us supply edges and the bias sags
       to 0.6 V
     - medium
     - 1.5 uA header tail with Cc near 1.5 pF, 2 uA bleed; retention prints
       bias_min_mv, held at 700 mV by the project's own row
     - retention_bias_min row at every corner (covered; least 765.3 mV at
       ss in the clean-clone run of commit b3ca603, runs/signoff_zebret.md)
   * - DR-4
     - Sleep entry overshoot while the pass gates slew out of cut-off
     - medium
     - pass gates pre-biased from a replica while reg_en and sw_on are high
     - sleep_entry_bias and wake_entry_bias (covered; 775.6 mV at tt and
       723.6 mV at ss in the clean-clone run of commit b3ca603); the pre-bias
       alone left the saturated header OTA winding its gate to VDD, which
       the minimum-current clamp of FC-8 mends
   * - DR-5
     - A short low pulse on SLEEP reopens the switches without SETTLE
     - medium
     - wake latch set while SLEEP is low, cleared on entry to RETAIN
     - sequencer RTL test with a 20 ns pulse in RETAIN (covered); retention
       run with that pulse, ``make retention-glitch`` (runs/retention_glitch.md)
   * - DR-6
     - Minimum bitcell fails hold SNM at fs and -40 C
     - medium
     - cell devices at L = 0.3 um or more
     - snm bench, 40 samples, every corner at -40 and 125 C in CI (covered,
       worst 207.5 mV at sf and -40 C)
   * - DR-7
     - Heavy stability load above the pass rating
     - medium
     - pass devices rated for 45 uA at the trim extremes
     - stability bench prints OTA output and pass drain-source voltage beside
       the margin, iload 0 and 20 uA at every corner in CI
   * - DR-8
     - Headroom quoted at code 8 only
     - low
     - ratings sized at the trim extremes
     - ``make trim-extremes``, recorded in runs/trim_extremes.txt (covered;
       on the final regulators, commit a645686, line at most 0.99 mV and
       phase margins 64.98 deg or more)
   * - DR-9
     - The stability bench cannot open the loop
     - low
     - sense_vsl and sense_vm are ports of regulators, joined in zebret
     - stability bench probe between each rail and its sense port
   * - DR-10
     - CI time at realistic run times
     - medium
     - CLK stopped in RETAIN, rail benches without the periphery
     - runs/run_times.md and runs/ci_time.md (open; the clean-clone runs
       took 68 to 90 minutes and about 325 to 425 CPU-minutes against 30
       minutes and 150, listed in signoff/pending with its attempts)
   * - DR-11
     - Kind models alone judges no layout
     - medium
     - each drawn leaf gets its layout key and a configuration of kind analog
     - signoff/bias_generator.toml, trim_ladder.toml, footer_regulator.toml
       and header_regulator.toml, each SIGNOFF PASS in CI (covered)
   * - DR-12
     - Clock power in sleep
     - low
     - access_control gates the periphery clock with iso
     - sleep bench with CLK running at 10 MHz (sleep_current row, tt, met at
       6.59 uA)

2 Findings of the second review
===============================

A second reading of the plan gave four more cases. Each was run as the shortest
simulation that shows it, or written into the design where the part is built
in this change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R2-1
     - An address change at the falling clock edge opens the next row on
       bitlines that still hold the last row's data
     - high
     - ADDR held in latches transparent only while the wordline enable is low,
       D held in latches transparent only while the write enable is low
     - retention bench changes ADDR and D exactly at the falling edge
       (covered); benches/array_rw.sp reads two rows back to back
       (runs/array_rw.md)
   * - R2-2
     - SLEEP falling just before a clock edge in RETAIN drives the state
       flip-flops through their set-up window
     - high
     - the wake latch reaches the state machine through two flip-flops that
       are cleared with it on entry to RETAIN
     - sequencer RTL test, SLEEP falling at eight phases before the edge
       (covered)
   * - R2-3
     - Retention, wake and sleep current all pass if the switches never open
     - high
     - the benches print the settled bias before wake, held between 700 and
       900 mV by the project's own rows
     - retention_bias_settled, sleep_bias_settled, wake_bias_settled
       (covered, 792 to 814 mV)
   * - R2-4
     - Wiring on the VM and VSL pins loads the rails and takes the loops below
       50 degrees
     - medium
     - about 100 kohm of res_high_po in series with each pin inside the
       regulator cell
     - stability bench runs its AC with both pins at 20 pF and again at
       5 pF, with the array's estimated n-well and strap loads on the rails,
       and keeps the worse margin of each loop (covered; see DC-1 for the
       figures)

3 Findings of the first-cut review
==================================

The first cut was read by three readers (regulators and bias; array, periphery
and sequencer; verification and CI) with short single-corner runs on copies.
Each finding below names the change that mends it and the row, test or
recorded run that covers it. Figures are given in the README's table of results
with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - FC-1
     - DC benches settle the array at q = qb, so the pass devices carry
       crowbar current and the line figure jumps between two solutions
     - high
     - the rail benches share benches/rails.inc, which starts the array from
       the written checkerboard (initial conditions, nodesets and a 10 pA
       hold on each high node); line and trim settle by a transient from that
       state, regulators_op reads its margins at the end of one, and the
       stability operating point is taken by ngspice's transient operating
       point from the written state
     - rows line_array_written, stability_array_written, trim_array_written
       and regulators_op_array_written hold the unresolved cells at 0 in CI
       (covered)
   * - FC-2
     - Header pass at L = 0.15 um leaks the whole bleed at ff and 125 C, so
       VM follows leakage
     - high
     - header pass at L = 0.25 um (0.22 nA/um at ff, 125 C, 1.98 V with the
       gate 0.11 V below VDD, against 64 nA/um before); longer header mirror
       (16/4 um) for a low systematic offset
     - rows vm_hot_error and vsl_hot_error, ff and 125 C over 1.62 to 1.98 V,
       3 mV (covered)
   * - FC-3
     - The start-up bench compares the reference with its own final value
       and cannot fail
     - high
     - absolute 45 mV threshold on the bias resistor's drop, timed from
       reg_en, SETTLE then RETAIN with the sleep switches and pre-bias in
       place; final drop and rails printed
     - rows bias_reference, startup_vm and startup_vsl; planted fault
       footer_switch_gate caught by startup_vsl (covered)
   * - FC-4
     - Footer input pair of 1 um^2 gives about 16 mV of offset and cannot be
       drawn common-centroid
     - high
     - input devices as two 1/8 um fingers each (16 um^2), mirror as two 2/4 um
       fingers each
     - trim and trim_spread_before, 40 samples, every corner (covered)
   * - FC-5
     - README figures without a committed record
     - high
     - every figure names a record under runs/ with its command, commit, date
       and verdict; scripts/record_run.sh writes the commit
     - read at the next review
   * - FC-6
     - ``make`` fails on a fresh clone for lack of matplotlib
     - high
     - matplotlib in requirements.txt; make builds build/venv and runs Python
       there
     - tests/test_plot_rails.py draws the plot from tests/cases/rails
       (covered); ``make`` on a fresh clone
   * - FC-7
     - CI cannot land from a 2-core machine
     - high
     - see runs/ci_time.md
     - open, listed in signoff/pending with its attempts
   * - FC-8
     - The sleep-entry dip falls below the bias at which hold SNM is proven
     - medium
     - minimum-current clamp on each pass gate
     - retention_bias_min, wake_entry_bias and sleep_entry_bias rows; row
       hold_snm_floor at a 0.67 V bias, 40 samples, every corner at -40 and
       125 C; with the extracted regulators the clamp node's wiring slowed
       the header clamp, mended by short channel joins and a 62 nA sink, after
       which the least bias is 765.3 mV (ss) in the retention bench
       (runs/entry_bias_attempts.md, attempt 4)
   * - FC-9
     - Footer OTA output device out of saturation at ff, 125 C and 1.62 V
     - medium
     - footer pass widened to sixteen 4/0.15 um fingers, and the rail benches
       no longer carry crowbar current
     - row loop_headroom on regulators_op at every corner, 1.62 V, codes 0
       and 15, on the extracted regulators through replica probes (least
       15.0 mV above the floor, at ff, runs/operating_points.txt)
   * - FC-10
     - Address and data latches follow floating pins in sleep
     - medium
     - CE, WE, A and D through lpflow_inputiso0p cells at the pins, enabled by
       a latched copy of iso that closes at the falling clock edge
     - sleep bench drives A and D to mid-supply through 10 kohm; rows
       sleep_current and sleep_bus_mid (covered)
   * - FC-11
     - The checkerboard cannot see address aliasing
     - medium
     - array_rw writes a row-keyed pattern
     - row array_rw at tt in CI (covered); an alias of a2 onto a3 gave 32 bit
       errors in a run on a copy
   * - FC-12
     - The wake figure is signed
     - low
     - larger magnitude of VDD - VM and VSL, also printed in uV
     - row wake_rail_error in uV (covered); the locked row keeps as_printed,
       see the design notes
   * - FC-13
     - Line regulation only at code 8
     - low
     - ``make line-codes``
     - runs/line_codes.md: codes 0 and 15 on both rails, every corner and
       temperature, at most 1.41 mV, no unresolved cell (covered; final
       regulators, commit a645686)
   * - FC-14
     - No wire load on the core's high-impedance nodes
     - low
     - 1 pF MIM filter on each ladder tap; bias and ladder simulated from
       their extraction
     - extracted bias_generator and trim_ladder in every row (covered);
       regulators see the next note
   * - FC-15
     - The trim tests do not check the after-trim temperature
     - low
     - tempco case checked at -40 and 125 C against the kit resistor's own
       value
     - tests/test_trim.py (covered)
   * - FC-16
     - The gate-level sequencer is not tested in CI
     - low
     - rtl-test also runs the synthesised netlist; sequencer_tran removed
     - ``make rtl-test`` (covered)
   * - FC-17
     - A runt SLEEP pulse can half-set the wake latch
     - low
     - the latch set is qualified by a delayed copy of SLEEP
       (dlygate4sd3_1)
     - RTL test with a 0.3 ns runt and a planted bug that drops the delay
       (covered); minimum low width from a transistor run (see the design
       notes)
   * - FC-18
     - The precharge line's wire load is counted twice
     - low
     - one load, in bitcell_array
     - read in the netlist
   * - FC-19
     - The leaves are not xschem schematics
     - medium
     - eleven schematics under xschem/, netlisted into build/ by make
     - LVS of the four drawn leaves, and every tt figure of five benches
       equal before and after (runs/xschem_leaves.md)

5 Findings of the drawn-core review
===================================

The drawn core was read again with a clean-clone run, the retention rails of
every corner, one reader over the whole as-built circuit, and measurement runs
of the header loop and of the retention transient's cost. Each finding below
names its fix and the row, test or recorded run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DC-1
     - Header phase margin 48.97 degrees at ff, 1.98 V, 125 C on the bleed
       alone with the VM pin at 5 pF and 0.2 pF more on the rail, inside the
       stated 5 to 20 pF pin range; the bench ran 20 pF only and carried no
       n-well load
     - high
     - stability bench runs both pin loads and keeps the worse margin, and
       prints gain margins; 0.3 pF n-well estimate on VM in bitcell_array;
       nulling resistor about 97 kohm, Miller capacitor 0.7 pF, gp drawn
       short (67.9 to 44.9 fF extracted)
     - header_phase_margin and footer_phase_margin at every corner and both
       loads (covered; header 64.0 degrees or more, runs/header_margin_attempts.md
       and the sign-off run in runs/signoff_zebret.md)
   * - DC-2
     - Footer clamp node drawn across the row, 60.5 fF, slow at ss and -40 C
     - low
     - clamp devices placed together, quarter-unit sink; knode 15.5 fF
     - wake_entry_bias at ss (covered, 732.3 mV in the sixth clean-clone run,
       runs/signoff_zebret.md; knode figures in runs/footer_clamp.md)
   * - DC-3
     - Footer pre-bias sets 4 uA where its comment says 2 uA
     - low
     - both tried; one-finger replica kept (4 uA, 10 mV more entry bias at
       ss), comment and notes made true
     - runs/footer_clamp.md (covered)
   * - DC-4
     - Unused en_b and tracks ordered by name beside gp and nd in the header
     - low
     - en_b removed; the header orders its tracks (gp next to quiet nets,
       logic outside)
     - header_regulator configuration, DRC and LVS (covered)
   * - DC-5
     - Review rows and layout pictures that no longer hold
     - low
     - second review's pin-load row rewritten from the current bench; layout
       pictures regenerated after the layout changes
     - read at the next review
   * - DC-6
     - Stability at two crossings never run after the solver setting was
       reverted; the operating point met a singular matrix at vm there
     - medium
     - operating-point transient of 16 us in steps of up to 200 ns (a 1.6 ns
       first step) at the bleed alone and of 32 us in steps of up to 400 ns
       with load current, no solver option; the unresolved-cell count counts
       a cell with no voltages as unresolved
     - runs/stability_start_trials.md and runs/corner_crossings.md (covered
       at the six crossings with both loads; the sign-off corners by CI);
       tests/test_array_state.py for the count
   * - DC-7
     - The bias moves 26 mV on a 1 us supply edge at ss
     - medium
     - no limit missed; the retention bench prints the plateaus and the
       least and most bias on the edges at every corner, for the datasheet
     - retention bench figures plateau_high_mv, edge_min_mv, edge_dip_mv,
       edge_rise_mv in every CI run (covered)
   * - DC-8
     - Retention draws more than standby at full rails over the whole range,
       and no document says so
     - high
     - make standby-current: both modes, clock stopped and running, at tt,
       tt at 85 C and ff, split by block; the ladder stays on with the
       regulators off for a written reason (its taps need 2.3 us at ss, the
       switches release 1.6 us after reg_en)
     - runs/standby_current.md and the README (covered)
   * - DC-9
     - The locked retention and trim rows alone need about 240 CPU-minutes
       against the 150 of the plan
     - medium
     - none that keeps the rows; the analysis stands in runs/ci_time.md and
       in the ci_time reason of signoff/pending, and the run is held to 360
       CPU-minutes and 80 minutes on 8 cores
     - runs/ci_time.md (open in signoff/pending)

6 Findings while building the model and views
==============================================

The model, the sequencer's views and the leaf schematics were built after the
drawn core, and each was run against the circuits it describes. Each finding
below names its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - MV-1
     - A model fitted at trim codes 0, 8 and 15 alone cannot see two trim
       bits crossed at the ladder, which keep those codes' taps
     - medium
     - model_agreement is judged at codes that were not fitted (3 and 11
       crossed, at both supply ends, and 11 and 11 with 20 uA)
     - planted fault ladder_bits_crossed, 14.91 mV at tt against 10 mV
       (runs/model.md; every corner in CI)
   * - MV-2
     - The sequencer bench around the model misses a runt SLEEP pulse, a
       SETTLE of 15 cycles and an unused state code, which leave the rails
       unchanged
     - low
     - the RTL testbench, which catches all five planted RTL bugs, stays in
       CI beside the bench around the model
     - make rtl-test (covered); runs/sequencer_views.md
   * - MV-3
     - Ripple rejection of 28.04 dB at ss against the 30 dB stretch row
     - low
     - none yet; the row gates nothing
     - runs/model.md (open in signoff/pending)
   * - MV-4
     - xschem writes a netlist without an instance whose symbol it cannot
       find, and exits 0
     - medium
     - the netlist rule counts the schematic's instances against the
       netlist's devices and fails on a difference
     - make netlists in every build (covered)
   * - MV-5
     - The kit's transistor symbols set nrd and nrs to 0.29/W, which moved
       the header margin at tt by up to 0.6 degrees against the former
       netlists and the extraction
     - low
     - every transistor of the leaf schematics sets 0.14/W, the models'
       default that the extraction also gets
     - runs/xschem_leaves.md, 182 nominal figures equal (covered)
   * - MV-6
     - The model draws no extra supply current with iso low, because the
       model bench simulates no periphery or input pins
     - low
     - none yet
     - open in signoff/pending (model_iso_current)
   * - MV-7
     - The .noise operating point at ss leaves the array's cells unresolved
       under the sparse solver that .noise needs
     - low
     - operating point with KLU, then the sparse solver with the transient
       start turned off, so the noise analysis starts from that solution
     - make bias-noise, no cell unresolved at tt, ss and ff
       (runs/bias_noise.md, covered)
   * - MV-8
     - Clocked sleep figures omit cell parasitics; a no-limit row printed its
       first value; the README gave 1 ns least SLEEP width
     - low
     - datasheet section 6 note; generator prints the greatest; README
       says 2 ns
     - tests/test_characteristics.py; runs/sequencer_clock_current.md
