=============================
Comparator design review
=============================

1. Plan review before design
============================

The architecture went through a design review before design work, by reviewers who had no part in it. The table below keeps each finding with the fix that was taken and the test or run that covers it on sky130. A row marked open is not yet covered, and its figure or item stands in ``signoff/pending``.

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
     - Not used. The block has the tail-switched first stage. The first-stage comparison belongs to the first-stage study.
     - open: study/first_stage and RIEL's gain check are not built yet
   * - 2
     - Stage two's offset share was underestimated, because only one device per side carries the signal.
     - serious
     - MP7 and MP8 are 9 um^2 each. The review in section 3 (fault 1) found that the loop devices dominate the offset, so the budget is not closed.
     - open: offset rows pending, no offset bench yet
   * - 3
     - A CMOS latch has a slow metastable point at ss_cold, and a switching point with MP7 and MP8 conducting halves tau.
     - serious
     - NMOS-only loop. The sizer's switching point is not built yet.
     - decision bench at ss_cold (tau 35.5 ps on the schematic of commit 2016496; after extraction 100 uV does not resolve there and the bound stands); RIEL's tau is open
   * - 4
     - A 1 % capacitance match on DA and DB gives 9 to 12 mV of offset.
     - serious
     - DA/DB and OUTP/OUTN are drawn as mirror images. The extracted-match script is not built yet.
     - open: match script and offset_systematic rows pending
   * - 5
     - Small inputs about the nominal threshold resolve the wrong way when the block has a systematic offset.
     - serious
     - The decision bench bisects the threshold first and applies 1 mV, 100 uV and 10 uV about it.
     - tests/simulation.test, asymmetry cases (threshold found at -501.0 uV, tau 33.4 ps against 32.9 ps symmetric, printed by the clean-clone .ci/run of commit c18e875)
   * - 6
     - No bench made q leave a held decision, so a level shifter that cannot flip passed.
     - serious
     - Every timed or captured decision follows one of the opposite sign, q and qb are both timed, and the energy bench fails unless q toggles.
     - tests/simulation.test, weak-shifter cases (the decision bench gives no decision time and the energy bench fails)
   * - 7
     - CI over budget.
     - serious
     - Both benches start ngspice once per corner and loop inside it. Times are in the CI budget of the datasheet.
     - the CI time printed by .ci/run
   * - 8
     - Small inputs that do not resolve void the run.
     - serious
     - An unresolved input is recorded, and the error rate falls back to the bound from the smallest resolved input.
     - tests/benches.test (combine-5, combine-8) and the decision bench at ss_hot
   * - 9
     - The phase latch_b had the wrong polarity.
     - minor
     - Phases are latch_r (two inverters from clk) and latch_e (three).
     - schematic and LVS

2. Cases from a second reading of the architecture
==========================================

Three cases were raised by reading the architecture and the specification. Each was run on the sky130 schematic at one corner.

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
     - balanced_shifter_idle row, decision bench, tests/simulation.test (balance cases and tau from the growth of the output difference), study/metastability
   * - 2
     - A redraw of mismatch at each bisection step would make the offset sigma read low.
     - Not built yet. The rule is written for the offset bench: within a sample the mismatch must stay fixed, and a repeated threshold search must return the same value.
     - open: offset rows pending
   * - 3
     - Timing only q could record a decision that q and qb do not both show.
     - The decision time is the later of the last q and qb crossings inside the 2.0 ns window, and an input counts only when the captured q and qb are complementary and correct.
     - tests/measure.test (decision-1 to decision-6)

3. Review of the changed core and decision bench
=================================================

The changes to the core (pull-ups, lvt PMOS on VDDL, wide MP7 and MP8, low-trip VDDL inverters) and to the decision bench went to one reviewer who was given only the requirements and the changed architecture, and who worked cases at the worst corners in scratch decks. The faults found, on the netlist of that time with MPU1 and MPU2 at 1/0.5, are listed below.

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
     - None yet. The first-stage gain at release is below 1, which is the subject of the first-stage study, and the offset bench comes with the offset rows.
     - open: offset rows pending with this figure
   * - 2
     - Energy per decision 0.93 to 1.77 pJ over corners. The tail switch charges about 500 fC per cycle at tt, and the pull-ups alone drew 150 fJ at ff_hot.
     - serious
     - None yet. The energy row is pending, and the first-stage study takes it up.
     - energy bench, energy row pending
   * - 3
     - Metastability misses 1e-10 at every corner but tt. Near the balanced point the loop runs on the pull-up current only (15 to 39 uA per side), so tau was 50 to 141 ps.
     - serious
     - The pull-ups were raised to 3/0.5 and the loop to 3/0.15, which raised the current at the balanced point. On the schematic the bench's tau at ss_cold fell from 60 to 35 ps and the row is met except at ss_hot (8.7e-7). After extraction it is missed at every corner.
     - decision bench, metastability row pending
   * - 4
     - At ff_hot the balanced outputs (0.785 V) lay below the VDDL inverter's trip point (0.797 V), so both DCVS pull-downs conducted.
     - minor
     - Larger pull-ups raise the balanced point to 0.84 to 0.90 V. The project's row balanced_shifter_idle requires the larger VDDL inverter output at that point to stay at or below 0.25 V. When the loop was widened to 3/0.15 with the pull-ups at 2/0.5, that row caught the same fault again (0.47 V at ff_hot in a ``signoff sim`` run on that intermediate schematic), and the pull-ups went to 3/0.5.
     - balanced_shifter_idle row (0.12 V at ff_hot against 0.25 V on the extracted layout, ``signoff run`` of commit 7665ba2), tests/simulation.test balance-2 with pull-ups of 1/0.5
   * - 5
     - At ff_hot the previous decision leaves 10 to 100 nV of memory, so inputs below it resolve against the held state.
     - minor
     - No fix. The memory moves the threshold by less than 0.1 uV, far below the offset rows. On the final sizing the study run no longer resolves 1 nV or 1 pV at ff_hot after an opposite decision, and the picovolt growth is shown at the balanced point instead.
     - study/metastability
   * - 6
     - In a 2.0 ns window the picovolt inputs do not resolve at the slow corners, so the study could only report unresolved.
     - minor
     - The whole-block study is kept as run. Growth from picovolts is shown instead at the loop's balanced point (study/metastability/balanced.tcl), where it is exponential down to about 8 pV with a tau below the bench's at every corner.
     - study/metastability

The reviewer also reasoned, without simulation, that the decision-time search window needs an end. The bench ends it at the capture edge, 2.0 ns after the Latch edge. Points found sound include the sense of q, the recovery from a 20 mV opposite decision at every corner, the absence of a floating output with the pull-ups, the 25 % linearity rule, and the resolution rule.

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
     - On the first layout the 1 mV input did not resolve in 2.0 ns at ss_cold and ss_hot, and took 1.85 ns at tt. In scratch runs of the decision bench on edited copies of that extracted netlist, removing the wiring capacitors alone gave 1.94 ns at ss_hot, and removing the junction areas as well gave 1.65 ns.
     - serious
     - Clock buffer and tail switch doubled, loop and reset at 3/0.15, tail routing shortened, vddl columns moved away from DA/DB. ss_cold now resolves in 1.86 ns. ss_hot still does not resolve, because the output nodes carry about twice the schematic capacitance and regeneration there runs on the pull-up current.
     - decision_time row pending with its figures
   * - 2
     - Magic gives each neutralisation device, whose drain and source are one net, the whole DA or DB diffusion (9.2 um^2, 69 um) on one terminal, while the input fingers keep their own, so the extracted junction area of DA and DB is about twice the drawn one.
     - minor
     - None in the design. The extracted figures are pessimistic on DA and DB.
     - named in the decision_time pending row
   * - 3
     - A stronger loop with the reset devices left at 2/0.15 decided a 1 mV input after a -20 mV one with the wrong sign, because DA and DB were not fully reset.
     - serious
     - MN5 and MN6 were widened with the loop (3/0.15). On the final extracted layout DA is back at 0.01 V at the clock edge at ss_hot.
     - decision bench (every timed point follows an opposite decision)
