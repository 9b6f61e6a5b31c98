===================================
sky130 decision path
===================================

1. Design
=========

1.1 Loop tails on the integration nodes
---------------------------------------

In the first sky130 block the loop tail MN3/MN4 was switched by latch_e, which rose with the clock edge that opens the first stage. The loop therefore regenerated on its own mismatch before DA and DB had separated, and the gain from the input to the loop was 0.23 at tt (section 3, candidate a).

The block now gives each half of the loop its own tail, driven by its own integration node, as in a double-tail latch. The devices that changed are listed in the following table. The first stage, the neutralisation devices, MP7/MP8, the pull-ups and the rest of the level shifter are those of the first block.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - Device
     - W/L (um)
     - Connection
     - Role
   * - MN1, MN2
     - 3/0.15
     - cross-coupled, OUTN to LT1 and OUTP to LT2
     - regenerative loop
   * - MN3
     - 32/0.25
     - LT1 to VSS, gate DA
     - tail of MN1, conducts once DA has passed VTn
   * - MN4
     - 32/0.25
     - LT2 to VSS, gate DB
     - tail of MN2, conducts once DB has passed VTn
   * - MIN1, MIN2
     - 1.4/0.15
     - VDDL inverters of the level shifter
     - were 1/0.15, lower trip point (section 1.4)
   * - clock buffer
     - I1 8/0.35 and 2/0.15, I2 16/0.35 and 8/0.15
     - clk to latch_r
     - latch_e and its two inverters are removed

1.2 Timing
----------

In reset DA and DB are at ground, so both tails are off and no loop current flows, whatever the outputs do. When clk falls, DA and DB rise at rates set by the two current sums. While a node is below VTn its tail is off and the first stage integrates alone. Once the faster node passes VTn, its tail conducts in saturation and draws current from its output through the loop device, which acts as a cascode. The tail currents then differ by about gm3 (DA - DB), and this difference is the signal that reaches the outputs. The loop regenerates only when the tails leave saturation as DA and DB approach VDDL and MP7 and MP8 let go of the outputs. By then DA - DB is several times the input, so the loop devices' mismatch is divided by that gain. The enable needs no delay line, because it follows the nodes that carry the signal.

When the first stage is slow (ss_cold) the nodes take longer to reach VTn and the first stage integrates for longer, so the gain rises where it is most needed. The price is time. At ss_cold the loop cannot start before DA and DB pass VTn (about 0.70 V), and the 1 mV decision takes 1.72 ns on the schematic against 1.12 ns for the first block (section 3).

A tail mismatch enters as an offset on DA - DB and is divided by the first-stage gain while the tail is in saturation (2.6 at tt, section 2.1).

1.3 Sizing rules
----------------

The tails are sized by the following rules, with the figures of section 4.

* In triode at VDDL, a tail's on-resistance times gm of MN1 must stay well below 1, or the source degeneration slows the loop. Tau at the balanced point at ss_hot was 185 ps with 4/0.5 tails and 57 ps with 32/0.5.
* The gain to the loop must be at least 10 at ss_cold at the centre and the top tap. It grows with the tail's W/L, because a wide tail turns on close to VTn with a high gm/ID and keeps the loop a cascode for longer.
* Each tail's gate is charged to VDDL every decision, and it loads DA and DB while they integrate. The gate area is the smallest that meets the gain, so L is 0.25 um (0.15 um tails do not fit the generator's contact pitch beside the metal1 straps).

1.4 Level shifter trip point
----------------------------

The wide tails lower the loop's balanced point at ff_hot from 0.860 V (a) to 0.830 V (b), where the VDDL inverters with 1/0.15 NMOS gave 0.280 V against the 0.25 V of ``balanced_shifter_idle`` (section 3). The adopted tails lower it to 0.824 V. With 1.4/0.15 NMOS the inverters trip lower and give 0.107 V there. In scratch runs of the balance and decision benches on variants of the deck, which were not kept, longer PMOS (2/0.5) gave 0.069 V but cost 75 ps of decision time at ss_hot, and wider pull-ups (4/0.5) gave 0.123 V at the cost of their static current. The 1/0.5 pull-ups of the ``weak_pullups`` fault still give 0.957 V at ff_hot (sign-off run on commit 0017376).

2. Gain to the loop
===================

The gain bench (``benches/gain.tcl``) measures the gain from the input to the loop at the moment the loop decides. It runs the offset bench's threshold search three times at the centre and top taps on copies of the netlist with DC sources in series with device gates: all sources at zero, 10 mV on the gate of MN1, and +5 mV and -5 mV on the gates of MP1 and MP3. The gain is the input step's threshold shift over the loop step's shift with the opposite sign. Because the step sits on the device, the handover from the first stage to the loop is included. The bench fails when the input step moves the threshold by more than 25 % away from 10 mV (the search did not follow the input), when the loop step does not move it, or when it moves it the same way as the input step. The bisection's final interval is 49 uV, so a gain of 20 (a loop shift of 0.5 mV) is resolved to about 10 %.

The unit tests run the bench on a stand-in comparator whose threshold moves by the loop step over a set gain (``tests/cases/known_gain.spice``). It reads 4.02 for a gain of 4 and 2 for 2, and a stand-in whose loop acts with the input fails (``tests/gain.test``).

2.1 Hand figure
---------------

The first stage integrates, so its gain grows with time as G1(t) = (integral of gm of MP1) / C_DA, with C_DA the charge of MP1 and MP2 over the voltage of DA. A step on the gate of a tail acts through that tail's current, so the gain to a tail is G1 averaged with the tail current as weight while DA is above the tail's threshold. ``study/decision_path/hand_gain.tcl`` takes gm, the currents and DA from one transient at tt with a zero input and compares that figure with the gain bench run with its loop step on MN3. The results are listed in the following table (``tclsh study/decision_path/hand_gain.tcl b`` and ``... adopted`` with the benches of commit 0017376).

.. list-table::
   :header-rows: 1

   * - Candidate
     - DA at MN3's threshold
     - G1 there
     - G1 at 95 % of VDDL
     - G1 weighted by MN3's current
     - gain bench, step on MN3
   * - b (tails 32/0.5)
     - 0.623 V after 712 ps
     - 1.75
     - 2.64
     - 2.30
     - 2.62
   * - adopted (tails 32/0.25)
     - 0.665 V after 687 ps
     - 1.88
     - 2.67
     - 2.50
     - 2.62

The bench lies 5 % above the weighted hand figure for the adopted block and inside the range of G1 over the tail's conduction. The gain to the loop (14.4 at tt) is larger than the gain to the tails, because the tails are in saturation when they turn on and the loop devices act as cascodes, so the loop devices' offset is divided by the gain of the tails' stage as well.

3. Candidates
=============

Each candidate is one deck in ``study/decision_path/``. Candidates b, c and d share the loop tails on DA and DB at 32/0.5, the sizes that the design review worked on (Comparator design review, section 7). The candidates are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Deck
     - Decision path
   * - a
     - the first sky130 block, loop tail on latch_e
   * - b
     - loop tails on DA and DB (32/0.5), latch_e removed
   * - c
     - b with the tail switch MPT cut from 32/0.35 to 8/0.35, so that it limits the current and the input devices run nearer weak inversion
   * - d
     - b with the pull-ups MPU1 and MPU2 gated by the opposite output, so that they carry no current once the outputs have split
   * - adopted
     - b with 32/0.25 tails and 1.4/0.15 NMOS in the level shifter's VDDL inverters, the block in ``cells/sky130/lg_comparator.spice``

Every figure below comes from the project's benches of commit 0017376 on the schematic, run by ``tclsh study/decision_path/jobs.tcl a b c d adopted | xargs -P 6 -L 1 tclsh study/decision_path/run.tcl`` and read by ``tclsh study/decision_path/table.tcl a b c d adopted``. The offset bench of that commit bisected +-0.8 V in 15 halvings, and the gain bench uses its search. The bench now bisects +-0.1 V in 12 halvings to the same 49 uV interval (Offset bench: method and budget, section 2), and these runs were not repeated with it. The offset sigma is taken at tt over 40 samples of the kit's mismatch library with ``.option seed`` 1 to 40. A cell reads "failed" where the bench exited with an error.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Figure
     - a
     - b
     - c
     - d
     - adopted
   * - gain, centre, tt / ss_cold / ss_hot / ff_hot
     - 0.23 / 0.23 / 0.19 / 0.24
     - 10.6 / 22.8 / 7.2 / 3.5
     - 16.9 / 34.2 / 9.6 / 2.9
     - 18.4 / failed / 11.8 / 5.4
     - 14.4 / 29.3 / 8.7 / 4.2
   * - gain, top tap, tt / ss_cold / ss_hot / ff_hot
     - 0.14 / 0.12 / 0.13 / 0.19
     - 7.4 / 11.3 / 5.1 / 2.8
     - 10.1 / 20.5 / 5.7 / 2.0
     - 13.3 / failed / 8.0 / 4.4
     - 9.5 / 13.6 / 6.0 / 3.4
   * - offset sigma at tt, centre / top / bottom (mV)
     - 44.5 / 67.2 / 68.2
     - 2.87 / 3.22 / 3.48
     - 3.09 / 3.63 / 4.02
     - 2.96 / 3.21 / 3.61
     - 3.04 / 3.42 / 3.80
   * - decision time, 1 mV (ns), tt / ss_cold / ss_hot / ff_hot
     - 0.96 / 1.12 / 1.36 / 0.90
     - 1.26 / 1.93 / 1.71 / 1.11
     - 1.86 / failed / 2.48 / 1.69
     - 1.30 / failed / 1.72 / 1.08
     - 1.16 / 1.72 / 1.56 / 1.01
   * - tau at the balanced point (ps), tt / ss_cold / ss_hot / ff_hot
     - 32 / 34 / 56 / 38
     - 33 / 34 / 57 / 40
     - 33 / failed / 57 / 40
     - 200 / failed / 222 / 89
     - 33 / 34 / 56 / 39
   * - error rate, Eq 4.6, tt / ss_cold / ss_hot / ff_hot
     - 8.1e-16 / 4.3e-13 / 7.2e-7 / 9.4e-15
     - 4.7e-11 / 0.078 / 7.8e-4 / 1.5e-11
     - 7.8e-3 / failed / 1.55 / 4.7e-5
     - 7.8e-4 / failed / 7.8e-3 / 7.8e-4
     - 1.3e-12 / 3.6e-5 / 3.1e-5 / 4.9e-13
   * - energy per decision (fJ), tt / ss_cold / ss_hot / ff_hot
     - 1343 / 790 / 1179 / 2141
     - 1415 / 769 / 1236 / 2276
     - 910 / failed / failed / 1612
     - 1184 / failed / 1075 / 1896
     - 1318 / 733 / 1169 / 2151
   * - balance, larger VDDL inverter output (V), tt / ss_cold / ss_hot / ff_hot
     - 0.010 / 0.000 / 0.019 / 0.120
     - 0.017 / 0.000 / 0.031 / 0.280
     - 0.017 / 0.000 / 0.031 / 0.280
     - 1.165 / 1.131 / 1.098 / 1.172
     - 0.011 / 0.000 / 0.020 / 0.107

The loop tails on DA and DB (b) raise the gain to the loop by 47 to 100 times and bring the offset sigma from 44.5 mV to 2.9 mV. Candidate c saves a third of the energy, but its first stage is too slow. It misses the 2.0 ns window at ss_hot and leaves the 1 mV decision of ss_cold unresolved. Candidate d has a balanced point of 0.61 to 0.68 V, below the level shifter's trip point at every corner, its tau there is 89 to 222 ps, and at ss_cold it kept an earlier decision 50 uV past the threshold. The adopted deck keeps b's gain and offset and takes 0.2 ns less at ss_cold and 0.15 ns less at ss_hot.

The offset of the adopted block was also taken over seeds 41 to 80 at tt and over seeds 1 to 40 at ff_hot, where its gain to the loop is lowest. The results are listed in the following table (``run.tcl adopted offset tt 41`` to ``80`` and ``run.tcl adopted offset ff_hot 1`` to ``40``, read by ``table.tcl adopted``).

.. list-table::
   :header-rows: 1

   * - Samples
     - Centre (mV)
     - Top (mV)
     - Bottom (mV)
   * - tt, seeds 1 to 40
     - 3.04
     - 3.42
     - 3.80
   * - tt, seeds 41 to 80
     - 3.32
     - 4.28
     - 3.75
   * - ff_hot, seeds 1 to 40
     - 3.38
     - 3.99
     - 4.14

Every sigma is below the 5 mV of the offset rows. The top tap of seeds 41 to 80 (4.28 mV) and the ff_hot bottom tap (4.14 mV) come close to the 4.4 mV that leaves room for the spread of a 40-sample estimate. The input devices now set most of the offset.

4. Tail size
============

The tails of candidate b were swept at ss_cold, where the gain and the decision time are both at their limits, and at ss_hot (``tclsh study/decision_path/tails.tcl | xargs -P 3 -L 1 tclsh study/decision_path/run.tcl`` with the benches of commit 0017376, figures in ``build/study/decision_path/tail_W_L``). The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Tails (W/L, um)
     - gain at ss_cold, centre / top
     - 1 mV decision time at ss_cold (ns)
     - 1 mV decision time at ss_hot (ns)
   * - 4/0.5
     - 6.0 / 2.5
     - 1.81
     - 2.76
   * - 8/0.5
     - 10.7 / 5.2
     - 1.66
     - 1.88
   * - 16/0.5
     - 15.7 / 7.8
     - 1.71
     - 1.69
   * - 24/0.5
     - 20.5 / 10.2
     - 1.82
     - 1.68
   * - 32/0.5
     - 22.8 / 11.3
     - 1.93
     - 1.71
   * - 48/0.5
     - 29.3 / 14.6
     - 2.15
     - 1.79
   * - 16/0.25
     - 20.4 / 9.6
     - 1.57
     - 1.53
   * - 32/0.25
     - 29.3 / 14.6
     - 1.71
     - 1.54
   * - 48/0.25
     - 41.0 / 17.0
     - 1.87
     - 1.59
   * - 24/0.3
     - 22.7 / 11.3
     - 1.66
     - 1.55
   * - 32/0.15
     - 22.7 / 12.8
     - 1.61
     - 1.46

The gain grows with W/L and the decision time with the gate area on DA and DB. Tails below 24/0.5 miss the gain of 10 at the top tap, and 4/0.5 tails degenerate the loop so far that ss_hot takes 2.76 ns. 32/0.25 gives the highest gain of the tails that are faster than 32/0.5 at both corners. 32/0.15 is faster still, but its fingers are too close for the layout's metal1 straps (section 1.3).

5. Energy by branch
===================

``study/decision_path/energy_branches.tcl`` runs the energy bench's cycles on a copy of a deck in which the VDDL sources of each branch's PMOS pass through a 0 V source of their own. The branches at tt are listed in the following table, in fJ per decision (``tclsh study/decision_path/energy_branches.tcl a tt``, ``... b tt`` and ``... adopted tt``). The VDDH column is the level shifter's whole VDDH side, and the rest (well and bulk charge) is below 0.2 fJ in every case. For candidate a the branches match the figures of RIEL architecture, section 1.5, within 3 %.

.. list-table::
   :header-rows: 1

   * - Branch
     - a
     - b
     - adopted
   * - tail switch MPT (first stage and loop tails' gates)
     - 595
     - 837
     - 746
   * - pull-ups MPU1, MPU2
     - 295
     - 280
     - 280
   * - clock buffer
     - 269
     - 197
     - 197
   * - hold devices MP7, MP8
     - 136
     - 53
     - 45
   * - level shifter, VDDL inverters
     - 7
     - 7
     - 8
   * - level shifter, VDDH
     - 41
     - 41
     - 42
   * - total (energy bench)
     - 1343
     - 1415
     - 1318

The tail switch carries the charge of DA and DB, and the loop tails add their gate charge to it. The adopted block is 25 fJ below the first block, because latch_e and its inverters are gone and MP7 and MP8 no longer conduct against a loop that is already on. The energy row (150 fJ) stays out of reach for this topology on sky130. The tail switch alone needs 25 um^2 per input device for the offset and charges their gate capacitance through the tail swing every cycle, and the pull-ups carry static current once the outputs have split. This is the energy row's attempt 1 in ``signoff/pending``.

6. After extraction
===================

The adopted block was drawn (``layout/lg_comparator.tcl``), passes drc and lvs, and was extracted and run by ``signoff run signoff/comparator_sky130.toml`` on commit 0017376. Its figures after extraction are listed in the following table, with the schematic figures of section 3 for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - decision time, 1 mV (ns), layout / schematic
     - 1.76 / 1.16
     - 2.73 / 1.72
     - 2.44 / 1.56
     - 1.31 / -
     - 1.46 / 1.01
   * - tau at the balanced point (ps), layout / schematic
     - 70.5 / 32.6
     - 78.9 / 34.3
     - 117.5 / 55.9
     - 46.0 / -
     - 75.8 / 38.8
   * - error rate, layout
     - 7.8e-3 (bound of 100 uV)
     - 1.55 (bound of 20 mV)
     - 1.55 (bound of 20 mV)
     - 2.4e-8
     - 5.9e-5
   * - energy (fJ), layout
     - 1569
     - failed
     - failed
     - 1878
     - 2487

The offset rows are met after extraction. 40 samples at tt give 3.31, 4.33 and 3.99 mV at the centre, top and bottom taps (limit 5 mV), and the systematic offset lies between -0.024 and +0.122 mV at every corner. ``balanced_shifter_idle`` is at most 0.106 V (ff_hot) and the output swing is above 99.9 % of VDDH.

The decision time is not met. At ss_cold and ss_hot the 1 mV decision misses the 2.0 ns window, and even the 20 mV steps of the energy bench are not captured, so the energy bench fails there. The first block took 1.84 ns at ss_cold and 2.19 ns at ss_hot after extraction, so the change costs about 0.9 ns at ss_cold. The loop cannot start before DA and DB pass VTn, so every capacitance on DA and DB now lies on the critical path. On scratch copies of the extracted netlist at ss_cold, which were not kept, the decision bench gave 2.10 ns with the wiring capacitors deleted and 2.44 ns with the devices' diffusion areas and perimeters deleted, so the wiring costs about 0.6 ns and the junctions about 0.3 ns. In scratch variants of the schematic, MP7 and MP8 cut from 18/0.5 to 6/0.5 took the ss_cold decision from 1.72 to 1.47 ns with a gain of 25.6 and 11.9 at ss_cold (their gates are the largest load on DA and DB after the input devices), but the 10 uV input did not resolve there, and a copy of the extracted netlist with MP7 and MP8 narrowed the same way gave 2.45 ns. Tails of nfet_01v8_lvt took it to 1.63 ns, and to 2.58 ns on a copy of the extracted netlist with the tails' model changed. Neither is adopted yet.

7. Open points
==============

The open points are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - State
   * - metastability at the slow corners
     - The loop starts only when DA and DB pass VTn, so at ss_cold the 1 mV decision leaves less time for regeneration than in the first block (error rate on the schematic 0.0775 for b and 3.6e-5 for the adopted block, against 4.3e-13 for a). A loop enable from a timed edge, with DA and DB driving small devices onto the outputs, was proposed in the review and is not built.
   * - gain at ff_hot
     - 4.2 at the centre and 3.4 at the top tap. The offset rows are judged at tt. The ff_hot sigma is given in section 3.
   * - energy
     - section 5
   * - kickback
     - 1.61 mV at the centre tap at ff_hot with 1 kOhm sources for b, against 0.46 mV for a, measured in the review. The kickback bench is not built.
