=============================
Comparator design review
=============================

1. Plan review before design
============================

The architecture went through a design review before design work, from the specification and the architecture alone, by a review that had no part in writing it. The table below keeps each finding with the fix that was taken and the check that covers it on sky130. A row marked open is not yet covered by a check that gates CI, and its figure or item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Input sources on VDDL with drain switches lose the first-stage gain (0.03 to 0.12 at release) and reset through static current.
     - serious
     - Not used. The block has the tail-switched first stage. The decision-path study compared it with a current-limited tail (candidate c), which saved a third of the energy but missed the decision window at ss_cold and ss_hot (sky130 decision path, section 3).
     - gain bench ``benches/gain.tcl`` in the decision-path study, and RIEL's gain to the loop at every corner and tap (sizing reports, section 4), whose shortfall below 10 stands in ``riel:sizer:sky130`` in ``signoff/pending``. tests/calibration.test (gain-1, gain-2) compares it with the gain bench
   * - 2
     - Stage two's offset share was underestimated, because only one device per side carries the signal.
     - serious
     - MP7 and MP8 are 9 um^2 each. The review in section 3 (fault 1) found that the loop devices dominated the offset. With the loop tails on DA and DB the loop's share is divided by the gain to the loop, and the offset rows are met after extraction (sky130 decision path, section 6).
     - offset rows in sign-off
   * - 3
     - A CMOS latch has a slow metastable point at ss_cold, and a switching point with MP7 and MP8 conducting halves tau.
     - serious
     - NMOS-only loop. RIEL's switching point holds DA and DB at the level they keep while the loop regenerates, with OUTP equal to OUTN (section 10, row 11).
     - tests/budget.test (point-1 to point-7), tests/simulation.test (riel-tau-1). The metastability row is pending
   * - 4
     - A 1 % capacitance match on DA and DB gives 9 to 12 mV of offset.
     - serious
     - DA/DB and OUTP/OUTN are drawn as mirror images. ``make test`` checks their extracted capacitances against 35 aF and 115 aF, each worth 0.1 mV of offset on the schematic at tt (study/offset/capacitance_sensitivity.tcl at commit 94ae60b: -2.80 mV per fF on DA, +0.867 mV per fF on OUTP). RIEL derives the match from its own model (sizing of the sky130 comparator, section 3: 1.93 mV per fF on DA and 1.11 mV per fF on OUTP, so 52 aF and 90 aF), and the check keeps the study's limits, the tighter on DA, which the extraction meets either way (3.46 and 5.50 aF).
     - benches/capacitance_match.tcl in make test (tests/match.test, tests/study.test), tests/calibration.test (match-1, RIEL's sensitivities against the study's), and the offset_systematic rows, which are met after extraction
   * - 5
     - Small inputs about the nominal threshold resolve the wrong way when the block has a systematic offset.
     - serious
     - The decision bench bisects the threshold first, once after a low and once after a high decision, and applies 1 mV, 100 uV and 10 uV about the threshold of each point's own history (section 8).
     - tests/simulation.test, asymmetry and search cases (the search runs in an 8 ns regeneration phase, and a 0.5 mV asymmetry moves both thresholds by 0.5 mV within 20 uV at ss_hot on a loop slowed until it misses the window), tests/search.test
   * - 6
     - No bench made q leave a held decision, so a level shifter that cannot flip passed.
     - serious
     - Every timed or captured decision follows one of the opposite sign, q and qb are both timed, and the energy bench fails unless q toggles.
     - open: the faults weak_shifter_decision and weak_shifter_energy in the sign-off configuration cannot catch while their rows fail without them (pending rows)
   * - 7
     - CI over budget.
     - serious
     - Each bench starts ngspice once per deck (the decision bench runs a threshold search, the timed points, the balanced point and, when 1 mV misses the window, a late run) and loops inside it. Searches stop as soon as their verdict is known (section 9). The time of each stage is in the CI budget of the datasheet.
     - ``.ci/run``, which stops and fails at the specification's 60 minutes and prints the time of each stage
   * - 8
     - Small inputs that do not resolve void the run.
     - serious
     - An unresolved input is recorded, and the error rate falls back to the bound from the smallest resolved input.
     - tests/benches.test (combine-5, combine-8)
   * - 9
     - The phase latch_b had the wrong polarity.
     - minor
     - The clock buffer gives one phase, latch_r (two inverters from clk), which drives the tail switch and the reset devices of DA and DB. The loop enable latch_e of the first block was removed when the loop tails moved onto DA and DB (sky130 decision path, section 1).
     - LVS in sign-off

2. Cases from a second reading of the architecture
===================================================

Three cases were raised by reading the architecture and the specification. Each was run on the sky130 schematic at one corner, in scratch runs that are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - Case
     - Failing case as run
     - Fix
     - Covered by
   * - 1
     - Without pull-ups, an undecided NMOS loop discharges both outputs once DA and DB reach VDDL. With MPU1 and MPU2 removed, the decision bench at tt found that 100 uV no longer resolved in the window, so the error rate fell back to the 1 mV bound (7.75e-2).
     - Always-on pull-ups MPU1 and MPU2 (3/0.5, with the loop at 3/0.15) hold the undecided loop at 0.84 to 0.90 V, above the shifter's trip point. A study run shows exponential growth from about 8 pV at that point.
     - balanced_shifter_idle row and its fault weak_pullups in the sign-off configuration
   * - 2
     - A redraw of mismatch at each bisection step would make the offset sigma read low.
     - The offset bench draws the mismatch once per sample, when ngspice loads the circuit, and the whole search runs in one transient (Offset bench: method and budget, section 1). A second search of the same sample with one transient per step returns the same threshold within 0.3 % (seed 21: -5.493 and -5.505 mV).
     - tests/simulation_offset.test (offset-second-2)
   * - 3
     - Timing only q could record a decision that q and qb do not both show.
     - The decision time is the later of the last q and qb crossings inside the 2.0 ns window, and an input counts only when the captured q and qb are complementary and correct.
     - tests/measure.test (decision-1 to decision-8)

3. Review of the changed core and decision bench
=================================================

The changes to the core (pull-ups, lvt PMOS on VDDL, wide MP7 and MP8, low-trip VDDL inverters) and to the decision bench went through a design review from the specification and the changed architecture alone, with cases worked at the worst corners in scratch decks that are not kept. An independent review from those two documents found the faults below, on the netlist of that time with MPU1 and MPU2 at 1/0.5.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - 40 mismatch samples at tt gave 32 mV of offset sigma at the centre tap. A 10 mV step on the gate of MN1 moved the threshold by about 20 mV, so the loop devices (2/0.15) dominate.
     - serious
     - The loop tails are now driven by DA and DB, so the loop decides after the first stage has given its gain (14.4 at tt, 29.3 at ss_cold, sky130 decision path). The offset sigma of 40 samples at tt after extraction is 3.31, 4.33 and 3.99 mV at the centre, top and bottom taps.
     - offset rows in sign-off, and the gain bench ``benches/gain.tcl`` (tests/gain.test) in the decision-path study
   * - 2
     - Energy per decision 0.93 to 1.77 pJ over corners. The tail switch charges about 500 fC per cycle at tt, and the pull-ups alone drew 150 fJ at ff_hot.
     - serious
     - The decision-path study broke the energy down by branch and took 25 fJ off at tt. The row is out of reach for this topology on sky130 and carries attempt 1 (sky130 decision path, section 5).
     - open: energy row pending
   * - 3
     - Metastability misses 1e-10 at every corner but tt. Near the balanced point the loop runs on the pull-up current only (15 to 39 uA per side), so tau was 50 to 141 ps.
     - serious
     - The pull-ups were raised to 3/0.5 and the loop to 3/0.15, which raised the current at the balanced point. On the schematic the row is met except at ss_hot (datasheet, section 4). After extraction it is missed at every corner.
     - open: metastability row pending
   * - 4
     - At ff_hot the balanced outputs (0.785 V) lay below the VDDL inverter's trip point (0.797 V), so both DCVS pull-downs conducted.
     - minor
     - Larger pull-ups raise the balanced point to 0.84 to 0.90 V (balance bench on the extracted layout, ``.ci/run`` of a clean clone of commit 9402803). The project's row balanced_shifter_idle requires the larger VDDL inverter output at that point to stay at or below 0.25 V. When the loop was widened to 3/0.15 with the pull-ups at 2/0.5, that row caught the same fault again (0.47 V at ff_hot in a ``signoff sim`` run on that intermediate schematic), and the pull-ups went to 3/0.5.
     - balanced_shifter_idle row and its fault weak_pullups (0.957 V at ff_hot with the pull-ups at 1/0.5 on the present block) in the sign-off configuration
   * - 5
     - At ff_hot the previous decision leaves 10 to 100 nV of memory, so inputs below it resolve against the held state.
     - minor
     - No fix. The memory moves the threshold by 23 to 38 nV toward the last decision on the schematic, far below the offset rows. The growth study now applies its inputs about the threshold that the bench's search leaves after a decision of the opposite sign, and 1 nV then resolves at tt, ss_cold, ss_hot and ff_hot (datasheet, section 5).
     - open: study/metastability runs outside CI
   * - 6
     - In a 2.0 ns window the picovolt inputs do not resolve at the slow corners, so the study could only report unresolved.
     - minor
     - The study runs in an 8 ns window about the threshold left by the opposite decision, where 1 pV resolves at tt and ss_cold. Growth from picovolts is also shown at the loop's balanced point (study/metastability/balanced.tcl).
     - decision bench: tau at the balanced point, printed as tau_balanced_ps, and the larger of it and the fitted tau sets the error rate

The same review found by reading, without simulation, that the decision-time search window needs an end. The bench ends it at the end of the regeneration phase, where the capture flops are clocked by the analog clock. The review found no fault in the sense of q, the recovery from a 20 mV opposite decision at every corner, the absence of a floating output with the pull-ups, the 25 % linearity rule, or the resolution rule.

4. Findings after extraction
============================

The first sign-off runs on the extracted layout (commit f686e5f and the runs after it) found the faults in the following table. They came from runs, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - On the first layout the 1 mV input did not resolve in 2.0 ns at ss_cold and ss_hot, and took 1.85 ns at tt. In scratch runs of the decision bench on edited copies of that extracted netlist (not kept), removing the wiring capacitors alone gave 1.94 ns at ss_hot, and removing the junction areas as well gave 1.65 ns.
     - serious
     - Clock buffer and tail switch doubled, loop and reset at 3/0.15, tail routing shortened, vddl columns moved away from DA/DB. ss_cold now resolves in 1.86 ns. ss_hot still does not resolve, because the output nodes carry about twice the schematic capacitance and regeneration there runs on the pull-up current.
     - open: decision_time row pending with its figures
   * - 2
     - Magic gives each neutralisation device, whose drain and source are one net, the whole DA or DB diffusion (9.2 um^2, 69 um, in the netlist extracted by the ``.ci/run`` of commit 9402803) on one terminal, while the input fingers keep their own, so the extracted junction area of DA and DB is about twice the drawn one.
     - minor
     - None in the design. The extracted figures are pessimistic on DA and DB.
     - open: named in the decision_time pending row
   * - 3
     - A stronger loop with the reset devices left at 2/0.15 decided a 1 mV input after a -20 mV one with the wrong sign, because DA and DB were not fully reset.
     - serious
     - MN5 and MN6 were widened with the loop (3/0.15). In a scratch run on the extracted layout (not kept), DA was back at 0.01 V at the clock edge at ss_hot.
     - decision bench (every timed point follows an opposite decision)
   * - 4
     - Offset sigma at the top tap was 5.20, 5.04 and 5.45 mV at ss_cold, ss_hot and ff_hot, unsampled by sign-off.
     - serious
     - Loop 6/0.15, inputs 30/1, shifter NMOS 4.2/0.15. Still missed at ss_cold and ss_hot.
     - rows at three corners, pending
   * - 5
     - No document named the drive of inp, inn, refp and refn, the kickback miss, or late decisions of every size at slow corners.
     - minor
     - Stated in the README and datasheet sections 3, 4 and 7.
     - open: kickback and decision_time pending

5. Review of the first landing
==============================

A rerun of the first landing from a clean clone and a reading of its code found the defects in the following table. Each has a test that failed before its mend.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Mend
     - Covered by
   * - 1
     - The unit test runner counted only failed tests, so a test file that raised an error while loading passed.
     - Each file runs in its own tclsh, and a file that errors or prints no summary counts as failed. The runner ends with the line 'N passed, N failed'.
     - tests/runner.test on planted files in tests/cases/runner
   * - 2
     - decision-6 passed captured levels that were already wrong, so it held whatever the crossing window did.
     - Crossings are searched up to the reading point, and a decision counts only when both crossings lie inside the window.
     - tests/measure.test (decision-6 to decision-8)
   * - 3
     - The capture flops took the digital oscillator's edge, 25 ps before the end of the window on the analog clock, so a decision at 1.99 ns was missed and then timed below 2.0 ns in the late run.
     - The flops are clocked by the analog clock at VDDL/2, and a late decision timed inside the window fails the bench.
     - tests/capture.test, on a stand-in comparator with a set delay
   * - 4
     - At ss_cold and ss_hot on the extracted layout the threshold search stopped at its first step, because that step did not resolve in 2.0 ns.
     - Each probe of the search regenerates for 8 ns after a power-up cycle and a held decision at the operating 4 ns period. Two bisections run, one after negative and one after positive decisions, and each timed point is placed about the threshold of its own history (section 8).
     - tests/simulation.test, search-1 (both thresholds of a loop slowed to miss the window move by a 0.5 mV asymmetry within 20 uV at ss_hot) and search-2 (the same loop fails a search with 2 ns of regeneration)
   * - 5
     - At ff_hot on the extracted layout the tau at the loop's balanced point was above the fitted tau, so the error rate read low.
     - The decision bench measures the tau at the balanced point (tau_balanced_ps) and extrapolates with the larger of the two.
     - tests/benches.test (combine-9 to combine-12), tests/simulation.test (tau-balanced-1)
   * - 6
     - energy_fj, decision_ns, swing_pct and error_rate had no second method.
     - Plain decks with a PULSE clock and ordinary .meas, and Eq 4.6 worked out in the test from the printed basis.
     - tests/second_methods.test
   * - 7
     - A garbled record such as '@thresh0ld' was skipped.
     - Records of an unknown kind fail.
     - tests/measure.test (records-3 to records-6)
   * - 8
     - The datasheet dropped the exit status of ``signoff sim``.
     - A bench that was not measured fails ``make``. A non-zero exit stands only with a missed row.
     - tests/datasheet.test
   * - 9
     - The netlist check repeated what sign-off judges and skipped .include and .lib lines.
     - It checks only m= on own subcircuits and the top cell's ports, reads sg13g2 devices, and fails on a line it does not read. The planted shifter and pull-up cases are faults in the sign-off configuration.
     - tests/netlist.test, faults in the sign-off configuration
   * - 10
     - ngspice runs outside sign-off used two threads.
     - Every run folder holds a ``.spiceinit`` with one thread.
     - open: no check reads the thread count. ::riel::bench::run and the study scripts write the file

6. Review of the one-transient offset bench
===========================================

The offset bench departs from the plan of RIEL architecture, section 4, which bisects each threshold with one transient per step after ``alterparam`` and ``reset``. It bisects all three taps inside one transient that stops in every reset phase (``doc/offset_bench.rst``). A helper that had no part in the change got only the RIEL mission brief and ``doc/offset_bench.rst``, read the bench's code, and ran about 130 simulations on the extracted netlist and on copies of the schematic at tt, ss_hot, ss_cold and ff_hot, with mismatch seeds 1 to 20. It did not run the sign-off command, the quartered pair after extraction or any sg13g2 case. Its findings and what was done with them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Mend
     - Covered by
   * - 1
     - With 200 fF on OUTP and OUTN the loop at tt keeps the earlier decision within about 0.3 mV of the threshold. The bench read such held decisions as real ones and printed 0.27 mV at every tap, where the reset search gives 0.000 mV. At ss_hot with 175 fF the centre tap read 4.17 mV.
     - Two confirmations follow each bisection, one on each side of the threshold by one final interval plus 3 % and each after a decision of the other sign. A confirmation that keeps the earlier decision fails the run.
     - tests/offset.test (confirm-1 to confirm-6). On the present block the planted slow loops (offset-3 with 200 fF, offset-4 with 300 fF in tests/simulation_offset.test) no longer give a held decision and are listed misses
   * - 2
     - ``doc/offset_bench.rst`` put the held band at ss_hot after extraction at about 0.2 nV. Bisections after fixed sides gave 13 uV at the top tap (reltol 1e-5).
     - ``doc/offset_bench.rst`` gives the measured band. The confirmations bound it on every run.
     - doc/offset_bench.rst, section 3
   * - 3
     - The figure names followed the position in the tap list, so taps run in another order printed the bottom threshold as offset_mv without failing.
     - Each figure is named by its tap, and a tap without a name fails.
     - tests/offset.test (figures-3, figures-4)
   * - 4
     - ``doc/offset_bench.rst`` said the default tolerances never read a threshold low. At ss_hot with mismatch they read 0.17 % to 0.62 % low, and a threshold moved with the run's history by up to 0.25 %.
     - ``doc/offset_bench.rst`` states the bias by corner and a resolution of about 1.3 %. Checking the bench on the schematic after the review, gear at these tolerances moved a sample by 3.5 % with its history, and 9 of 40 schematic samples failed the new confirmations. Later runs failed further confirmations at reltol 1e-3: one extracted sample at vntol 1 uV (seed 4, a -8.3 mV threshold 0.1 mV apart after a low and a high decision), one schematic sample with the trapezoidal rule (seed 37, 2.8 % off), and one sample of the quartered layout in CI (seed 40, 1.440 against 1.489 mV). The bench now runs at reltol 1e-4, vntol 1 nV and the trapezoidal rule, which reads the samples tried 0.05 % to 0.37 % further from zero than reltol 1e-5 and gives seeds 4 and 40 as reltol 1e-5 does, at about twice the time per run. The confirmation margin is 3 % of the threshold.
     - doc/offset_bench.rst, section 3. open: no test bounds the tolerance bias
   * - 5
     - The comparison table of ``doc/offset_bench.rst`` did not reproduce from the code it described.
     - The table was regenerated from the bench after the review, naming its netlist.
     - doc/offset_bench.rst, section 3
   * - 6
     - The quartered input pair lowers the offset on the schematic (seed 6 bottom tap -121.85 mV unchanged, -87.52 mV quartered), so the bracket's premise of a doubled sigma was wrong and the input_pair_quartered fault fails the sigma row only because the block already fails it.
     - The bracket's reason was rewritten as twenty times the 5 mV of the offset rows, in place of ten sigma of that block (Offset bench: method and budget, section 2). The bracket is now 32 mV for the CI budget (section 9). The cause, loop devices that decide before the first stage has given gain, was removed by the loop tails on DA and DB (sky130 decision path). The quartered pair now gives 5.88 mV at the centre tap after extraction against 3.31 mV unchanged (40 samples at tt, signoff run on commit 0017376), so the fault fails the sigma row on its own.
     - fault input_pair_quartered in the sign-off configuration

The review also confirmed the following without finding a fault:

* every stop, capture and input change falls in the reset phase,
* a 5 mV source in series with the gate of MP1 reads +5.0049 mV at the centre tap at tt and at ss_hot,
* the one-transient search at reltol 1e-5 equals the reset two-bisection search on seeds 1 and 9,
* the five corners without mismatch agree with reltol 1e-5 within one final interval,
* a weak output reset fails at the end of the bracket.

The first build of the quartered layout shorted ``inp`` to ``refp`` and ``inn`` to ``refn``, because the metal2 drain and tail levels over each input row were fixed distances that lay on the gate tracks of a narrower finger. The levels are now fractions of the finger's half width, and the gate tracks reach the metal4 input lines on a narrow array. The product layout is unchanged (KLayout's layout comparison of the GDS before and after gave no difference). The patch draws the quartered pair as two fingers of 3.125/1 per device, and its layout passes drc, lvs and pex.

7. Review of the changed decision path
======================================

The decision path was changed as described in sky130 decision path, sections 1 and 2: loop tails on DA and DB at 32/0.5 in place of the tail on latch_e, and latch_e removed (candidate b). A helper that had no part in the change got only the RIEL mission brief, those two sections, the candidate decks and the sky130 limits file, with the study's run script as a tool, and worked cases at ss_hot, ss_cold, ff_hot and the top tap with the project's benches and decks of its own. It did not run the sign-off command, any extracted netlist, a 40-sample Monte Carlo or the bottom tap's decision time. Its findings and what was done with them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The metastability row fails at ss_cold, where candidate a passes on the schematic (error rate 0.0775 against 4.3e-13). The loop waits until DA and DB pass the tail threshold (0.70 V at ss_cold), which DA reaches 1.38 ns after the clk fall, so the 1 mV decision takes 1.925 ns and 100 uV misses the window. 8/0.15 tails gave 1.479 ns and 6.2e-8.
     - serious
     - The tails were cut to 32/0.25, which halves their gate load on DA and DB, and the 1 mV decision at ss_cold fell to 1.72 ns on the schematic. The error rate still fails. A loop enable from a timed edge, with DA and DB driving small devices onto the outputs, is not built.
     - open: metastability row in ``signoff/pending``
   * - 2
     - The changed design has no energy budget, and the tails' gate charge alone (269 fJ at 32/0.5) exceeds the 150 fJ row. b drew 1415 fJ at tt and 2276 fJ at ff_hot.
     - serious
     - The energy is broken down by branch (``study/decision_path/energy_branches.tcl``, sky130 decision path, section 5). The shorter tails and the removed latch_e buffer bring the block to 1318 fJ at tt, 25 fJ below the first block. The row stays out of reach for this topology and carries its attempt 1.
     - open: energy row in ``signoff/pending``
   * - 3
     - The gain to the loop falls to 3.5 at ff_hot (2.8 at the top tap), so MN1/MN2 (11.2 mV VT sigma each) weigh about 5 mV at the input. 20 samples at ff_hot gave 4.72, 5.55 and 5.59 mV at the centre, top and bottom taps.
     - serious if the offset rows are held at ff_hot
     - No change. The adopted tails raise the ff_hot gain to 4.2 and 3.4, and 40 samples of the adopted block at ff_hot (seeds 1 to 40) gave 3.38, 3.99 and 4.14 mV on the schematic (sky130 decision path, section 3). The offset rows are judged at tt.
     - open: no check gates the offset at ff_hot (study runs only)
   * - 4
     - The balanced point at ff_hot (0.830 V) gives 0.280 V at the VDDL inverters' output against the project's 0.25 V row.
     - minor
     - The VDDL inverters' NMOS went from 1/0.15 to 1.4/0.15 (0.107 V at ff_hot on the schematic).
     - spec row ``balanced_shifter_idle`` at every corner in sign-off
   * - 5
     - Kickback at the centre tap at ff_hot through 1 kOhm is 1.61 mV for b against 0.46 mV for a. At the top tap both give about 142 mV just after the clk fall.
     - minor (stretch row)
     - None yet.
     - open: the kickback bench is not built (``signoff/pending``)

The review also worked the following cases without finding a fault:

* the 1 mV decision within 2.0 ns at ss_hot and ss_cold at both taps with no memory of the earlier decision,
* the balanced point at ss_cold (0.863 V, MN1 in moderate inversion at 45 mV overdrive, gm1 times the tail's on-resistance 0.056, tau 34.2 ps from a growth transient against 34.1 ps from the bench),
* the balanced points at ss_hot and ff_cold,
* the high output held by the pull-ups at ff_hot,
* the reset (0.7 nA per tail at ff_hot),
* the tails turning on at the top tap at ss_cold,
* the tail mismatch (10 mV on MN3's gate moves the threshold by 3.73 mV at tt, about 0.6 mV at the input for its VT sigma). At tt, seeds 101 to 120 gave offset sigmas of 3.97, 4.48 and 4.86 mV for b, above the 2.87, 3.22 and 3.48 mV of seeds 1 to 40.

8. Review of the threshold search and timed points
==================================================

The search now prints every probe with the held decision before it, and its Tcl side replays both bisections and fails on an undecided capture, a held decision of the wrong sign, a probe off the bisection, a short bisection, a threshold at the edge of the bracket and a band or final interval past the limits that its bench gives. Scratch runs on the netlist extracted from commit 94ae60b showed that the block remembers its earlier decision at the slow corners by tens of microvolts, so each timed point is placed about the threshold of its own history instead of the mean. An independent review from the specification and the changed plan alone, with its own decks on the extracted netlist at ss_hot, ss_cold and fs at 125 C (input common mode 0.1 V), found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The memory depends on how long the earlier decision regenerated. At ss_hot the thresholds after a low and a high decision were -41.3 and 126.7 uV in a 10 ns search period, and 4.6 and 84.7 uV after a held decision at the operating 4 ns period. Placed from the 10 ns search, both 10 uV points decided the wrong way, and tau read 24 % high at ss_hot and 53 % low at fs and 125 C.
     - high
     - The power-up cycle and the held decision of every probe now run at the operating period, and only the probe's regeneration phase is stretched to 8 ns. At ss_hot the centre thresholds after a low and a high decision moved from -4.9 and 61.5 uV to 14.6 and 43.9 uV (scratch runs, common mode 0.2 V, netlist extracted from commit 94ae60b).
     - tests/search.test (clock-1, clock-2)
   * - 2
     - At ss_hot in the 4 ns period every timed point misses the window, and the capture then shows the held decision of the other sign as a clean, complementary decision.
     - medium
     - None needed in the bench. An input counts only when the captured ``q`` and ``qb`` are complementary and of the input's sign and both crossings lie inside the window, so these points count as unresolved, the error rate falls back to the bound of the smallest resolved input, and the late run times the 1 mV points. Tau at ss_hot is therefore not measured, and the metastability row stays in ``signoff/pending``.
     - tests/measure.test (decision-1 to decision-11)
   * - 3
     - The memory depends on the size of the earlier input. At ss_hot a 200 mV earlier decision moved the threshold after a low decision by 10.5 uV against a 20 mV one.
     - low
     - None. The band is stated for the bench's 20 mV earlier decision (datasheet, section 3).
     - none
   * - 4
     - An interval limit of twice the smallest input would let the 10 uV point lie anywhere from 0.5 to 19.5 uV from its threshold, which moves tau by -15 % to +65 %.
     - low
     - The decision bench's interval limit is a fifth of the smallest input (2 uV). The search (11 steps from +-2 mV) leaves 1.95 uV.
     - tests/search.test (band-4, band-5)

The review also found that the per-history placement gives the intended input exactly once the histories match (at ss_hot 1 mV, 100 uV and 10 uV decided in 2.053, 2.327 and 2.601 ns, both segments 119 ps), that the mean placement gives the input plus half the band, that the 1 mV decision time moves by at most 12 ps with the placement, and that the 2 mV band limit hides nothing at these corners (largest band 0.71 mV at fs and 125 C in a 10 ns period, 0.48 mV at 4 ns). It noted that at ss_hot on the extracted netlist the 1 mV decision takes 2.01 to 2.16 ns for input common modes of 0 to 0.2 V, over the row, which the decision_time row in ``signoff/pending`` already records.

9. Review of the CI budget changes
==================================

CI on two cores was cut without easing a row, sample count, corner or fault. The search leaves out no cycle of a probe's history but stretches only the probe, a search stops as soon as its verdict is known, and the offset bench brackets each threshold within +-32 mV (10 halvings, 62.5 uV). An independent review from the specification and the changed plan alone, with its own decks on the extracted netlist, found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The plan did not say how far apart the two bisections must lie before a search stops. At fs, 125 C, VDDL 1.14 V and VDDH 1.62 V the thresholds after a low and a high decision are +0.128 and -0.067 mV. After the first probe at 0 the two intervals are [0, 4] and [-4, 0] mV, so a rule on the distance between their probes would stop a block that passes.
     - medium
     - The rule is the gap between the intervals, the lower end of one less the upper end of the other, which is 0 there. ngspice and the replay use the same rule.
     - tests/search.test (records-21, records-24, records-25)
   * - 2
     - A time-out bounds one run, and nothing bounds CI as a whole. Three runs sharing one core took 3.7 times as long as one alone.
     - low
     - ``.ci/run`` stops ``make test`` at the 60 minutes of the specification and fails. The time-outs stay at least three times each bench's longest two-core run (section 6 of the datasheet gives the margins).
     - ``.ci/run``

The review also found the following without a fault. A block that meets the 5 mV sigma row with a 1 mV mean leaves the +-32 mV bracket with a probability of 3.6e-8 over 40 samples at three taps, and the 62.5 uV interval biases a sigma by 0.26 % at most and a systematic offset by 31 uV at most. A first decision taken straight from the operating point was within 24 uV of one after a power-up cycle in its decks, but the bench's own first capture read q and qb both low at ss_cold in a scratch run, so every probe keeps its power-up cycle. Two and three cycles per probe gave equal thresholds at fs and 125 C.

10. Time budget in the reviewed plan
====================================

The design review of the comparator plan added rows 10 to 14 on the time budget before RIEL's sizing was built. Each is kept in the following table with the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The metastability budget counted all of 2.0 ns after the loop start as regeneration, while the level shifter and the slow early growth take about 0.65 ns.
     - serious
     - RIEL's budget is (2.0 ns - tq) / tau of at least 20.47 at every corner, with tq the 1 mV decision time to q or qb (sizing reports, section 4).
     - tests/calibration.test (decision-1, decision-2 and tau-1: RIEL's tq and slope tau against the decision bench on the extracted layout at tt, ss_cold and ss_hot, error-1 for Eq 4.6), and the metastability row in sign-off. error-2 (the error rate itself at tt) is a listed miss
   * - 11
     - The balanced point with DA and DB at VDDL is the fastest point of the trajectory, so tau read there is short.
     - serious
     - The switching point holds DA and DB at the level they keep while the loop regenerates, read from the transient, and RIEL uses the larger of its tau and the slope tau.
     - tests/simulation.test (riel-tau-1: RIEL's tau on the schematic at tt is not below the decision bench's slope tau on the same netlist), tests/calibration.test (tau-2), tests/budget.test (point-1 to point-7)
   * - 12
     - C / gm leaves out the always-on pull-ups' conductance, which opposes the loop's gain.
     - serious
     - tau = C / (gm - gds - g_pullup), with gm reduced by the loop device's own tail.
     - tests/budget.test (pullup-1, a listed miss with the 6/0.15 um loop, and pullup-2: pull-ups widened from 3 to 9 um raise RIEL's tau at ss_hot, point-6)
   * - 13
     - C(DA) VTn / I1 puts the loop start about 200 ps early.
     - serious
     - The loop start is read from a transient of the clock buffer, first stage and loop with the wiring table's capacitances.
     - tests/calibration.test (start-1 and start-2: RIEL's loop start within 25 % of the node times of the extracted block at tt and ss_cold, 0.86 and 0.83)
   * - 14
     - The wiring capacitance of the last extracted layout does not exist when CI sizes.
     - serious
     - The wiring table is generated outside CI and committed. ``make test`` compares every fresh extraction with it (5 % or 0.2 fF), and the sign-off's ``[[rebuilt]]`` entries compare the committed schematic and layout parameters with the ones that ``make rebuilt`` writes from the committed files.
     - ``bin/riel wiring-check`` in ``make test`` (tests/riel.test, wiring cases), ``[[rebuilt]]`` in signoff/comparator_sky130.toml

11. Review of RIEL's sizing as built
====================================

The sizing as built (steps, offset and time models, adopted sizes, wiring table and the rebuilt check) was reviewed by a review that had no part in it, given only the user's brief and a description of the sizing. It ran the sizing and the gain bench on the budget's own netlist at tt. Its findings are kept in the following table with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The gain to MN1 read at a 50 mV output split was 12.9 and 8.2 at tt (centre and top), against 9.29 and 6.50 from the gain bench's threshold shift on the same netlist. The ratio falls as it is read later (26.5, 11.8, 8.2, 7.3 and 6.5 at 10, 20, 50, 100 and 200 mV at the top tap), so the offset was under-predicted.
     - serious
     - The gains are read at a 200 mV split. The calibration now gives 9.7 and 6.5 at tt against 9.63 and 6.65 measured after extraction, and 21.2 and 9.9 at ss_cold against 21.7 and 10.6.
     - tests/calibration.test (gain-1, gain-2), tests/budget.test (loop-gain-3 and loop-gain-4 just short of and just past 200 mV)
   * - 2
     - The adopted 25/1 um inputs are predicted above the sizing's own offset target (4.75 mV at the top tap against 4.08 mV once the gains were read as in finding 1), and nothing checked an adopted size.
     - serious
     - The sizing stops, writing nothing, when the written sizes predict an offset above a row. The report prints the target as its own row, and the adopted inputs (4.73 mV predicted at the top tap) stand in riel:sizer:sky130 as trading the sample margin, not the row.
     - tests/size.test (command-6: a kit whose mismatch reads 15 % higher stops the fixed sizes)
   * - 3
     - The rebuilt check could not see the budget: with every A_VT scaled by 1.3 the views rebuilt equal to the committed ones, predicted at 5.83 mV.
     - serious
     - The views run (``make rebuilt``) applies the check of finding 2, so such a change fails CI there. The report itself is not rebuilt in CI, because it needs every corner.
     - tests/size.test (command-6)
   * - 4
     - ``make test`` took each stage's exit status from its time print, so a failing unit stage could not fail CI.
     - serious
     - Each stage ends the run with its status.
     - tests/make.test (stage-1, stage-2)
   * - 5
     - The budget's netlist carries no drain junction areas, so tq and tau read short (tq at ss_hot 1.87 ns against 2.44 ns after extraction, a predicted pass where the block fails).
     - serious
     - The budget's netlist takes junction areas and perimeters from the placement's fingers and the drain extent (the committed schematic keeps none, because LVS compares W and L). tq now reads 0.84 to 0.87 of the extracted figure and tau 0.87 to 0.97, and the prediction at ss_hot is 2.04 ns, a fail as after extraction. The wiring of clk, the clock buffer's inner node and the level shifter is still missing.
     - tests/size.test (junction-1 to junction-3), tests/calibration.test (decision-2, tau-1)
   * - 6
     - The tail swing is taken at the centre tap's common mode, while at the top tap the tail falls about 0.19 V further (about 88 fJ).
     - minor
     - Not mended. The energy row is out by about ten times on sky130.
     - open
   * - 7
     - The wiring table comes from the 25/1 um layout, so the budget's width is computed with another layout's wiring.
     - minor
     - The claim of a consistent table was dropped. The budget's width is stated as computed with the drawn block's wiring, and the signed-off 36/1 um block carried its own.
     - none
   * - 8
     - ``--out`` left the scratch folder in the project's build folder, which ``make size`` and ``make rebuilt`` share.
     - minor
     - The scratch folder is placed under ``--out``.
     - tests/size.test (command-6 checks that the project's build folder is left alone)
