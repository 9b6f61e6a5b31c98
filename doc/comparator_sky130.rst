==================================
sky130 comparator (lg_comparator)
==================================

1. Design
=========

``lg_comparator`` is a Lewis-Gray dynamic comparator in its PMOS form with an NMOS-only regenerative loop and a full-swing level shifter. It runs from VDDL (1.2 V) and delivers its decision at VDDH (1.8 V). ``q`` is high when ``inp - inn > refp - refn``. The clock ``clk`` resets the block while high and lets it regenerate while low, and the level shifter holds the decision through the next reset.

In reset MN5 and MN6 hold DA and DB at ground, so MP7 and MP8 hold OUTN and OUTP at VDDL, and the loop tails MN3 and MN4, whose gates are DA and DB, are off. When ``clk`` falls, MPT connects the four input devices to VDDL and DA and DB rise at rates set by the two current sums (side A: ``inp`` and ``refn``, side B: ``inn`` and ``refp``). The first stage integrates alone until DA and DB pass the NMOS threshold. The tails then conduct in saturation with the loop devices as cascodes, and the loop regenerates once the tails reach triode and MP7 and MP8 let go of the outputs, so the loop decides on the first stage's gain rather than on its own mismatch (sky130 decision path, section 1). The pull-ups MPU1 and MPU2 supply the loop once MP7 and MP8 are off, so an undecided loop settles at a balanced point above the shifter's trip point and keeps regenerating from there.

The devices are listed in the following table (W and L in um, lvt is pfet_01v8_lvt, n is nfet_01v8, p is pfet_01v8).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Role
   * - MPT
     - lvt
     - 32 / 0.35
     - tail switch, gate latch_r
   * - MP1, MP2, MP3, MP4
     - lvt
     - 30 / 1
     - input devices (inp, refn on DA; inn, refp on DB)
   * - MPN1 to MPN4
     - lvt
     - 2.64 / 1
     - neutralisation, drain and source on the opposite side's node
   * - MN5, MN6
     - n
     - 3 / 0.15
     - DA and DB reset, gate latch_r
   * - MP7, MP8
     - lvt
     - 18 / 0.5
     - output hold and release, gates DA and DB
   * - MPU1, MPU2
     - lvt
     - 3 / 0.5
     - pull-ups, gate at vss
   * - MN1, MN2
     - n
     - 6 / 0.15
     - regenerative loop, sources on LT1 and LT2
   * - MN3, MN4
     - n
     - 32 / 0.25
     - loop tails, gates DA (under MN1) and DB (under MN2)
   * - level shifter
     - lvt, n, p
     - see schematic
     - VDDL inverters (lvt 2/0.35, n 4.2/0.15), VDDH DCVS latch (n 2/0.15, p 0.42/0.15), VDDH output inverters
   * - clock buffer
     - lvt, n
     - see schematic
     - latch_r through two inverters (lvt 8/0.35 and n 2/0.15, then lvt 16/0.35 and n 8/0.15)

Every PMOS on VDDL is pfet_01v8_lvt, because pfet_01v8 (L = 0.15) delivers only 12.0 uA/um at ss, -40 C and 1.14 V, with the gate at VDDL and the drain at VDDL/2, against 30.8 uA/um for the lvt device at L = 0.35 (``study/devices/drive.tcl``, run on commit 9402803).

2. Layout
=========

``layout/lg_comparator.tcl`` draws the block from ``layout/sky130/params.tcl`` with the kit's Magic device generators for unit devices and its own placement and routing. The input devices form one common-centroid array of two rows. Each device is four fingers of 7.5/1, two per row, with an end dummy on each row and a dummy row above and below, all tied to vddl. The rows read ``a b d c a b d c`` and ``c d b a c d b a`` (a = MP1, b = MP2, c = MP3, d = MP4), so every device and each side has its centroid at the array centre. An n-tap ring on vddl surrounds the array and a p-tap ring on vss surrounds the loop. Each loop device is two fingers of 3/0.15 on one drain, with lt1 or lt2 on both outer strips, and the reset devices beside them are single fingers of 3/0.15. The loop tails lie in a row of their own below the loop ring, each eight fingers of 4/0.25 under its own loop device, with their gate contacts on both sides of the row strapped onto the DA or DB column. The VDDL and VDDH wells are separate. Everything outside the array is drawn once and mirrored, so DA/DB and OUTP/OUTN are mirror images. The metal2 drain and tail levels over each row are set in fractions of the finger's half width, so a narrower finger (as in the input_pair_quartered fault, two fingers of 3.75/1 per device) keeps them inside its diffusion.

``make test`` reads the netlist that ``signoff run`` extracts and checks the summed capacitance of each matched pair with ``benches/capacitance_match.tcl``. On the schematic at tt, 1 fF added on DA moves the threshold by -2.80 mV and 1 fF on OUTP by +0.867 mV, and DB and OUTN move it by the same amounts in the other direction (``study/offset/capacitance_sensitivity.tcl`` on the schematic of commit 94ae60b). A difference of 35.8 aF on DA/DB or 115.4 aF on OUTP/OUTN therefore costs 0.1 mV, a tenth of the systematic offset row. The script's limits are these figures rounded down to 35 aF and 115 aF. The capacitances of the extracted layout are listed in the following table (Magic, parasitics "c", netlist written by ``signoff sim`` on commit 02dcdcd).

.. list-table::
   :header-rows: 1

   * - Pair
     - Capacitances
     - Difference
     - Limit
   * - da / db
     - 30.220 / 30.216 fF
     - 4.31 aF
     - 35 aF
   * - outp / outn
     - 13.249 / 13.256 fF
     - 6.76 aF
     - 115 aF

The cell covers 1699.6 um^2, the area that ``signoff run`` reports (``.ci/run`` on commit 02dcdcd).

Note that Magic gives each neutralisation device, whose drain and source are the same net, the whole diffusion area of DA or DB on one terminal (9.2 um^2 and 69 um of perimeter in the netlist extracted by the ``.ci/run`` of commit 9402803) while the input fingers keep their own. The extracted junction area of DA and DB is therefore about twice the drawn one, so the extracted figures are pessimistic on those two nodes.

3. Benches
==========

The four benches are Tcl commands that ``signoff`` runs once per corner on the extracted netlist. Loading the sky130 models takes about 5 s, so each deck loops inside one ngspice process, and every run folder holds a ``.spiceinit`` that sets one thread. The clock is an XSPICE ``d_osc`` through a ``dac_bridge`` with 50 ps edges. ``q`` and ``qb`` are captured by XSPICE ``d_dff`` flops clocked by the analog ``clk`` at VDDL/2, so the capture falls exactly at the end of the regeneration phase. ngspice's XSPICE state is cleared only by ``reset``, so every transient of the decision and energy benches is preceded by ``alterparam`` and ``reset``. Each transient of the timed points holds three cycles: power-up (never measured), a decision of the opposite sign (20 mV), and the decision under test. The decision, energy and offset benches load ``q`` and ``qb`` with 5 fF each to ground, so the timed figures hold for that load.

The threshold search runs in its own deck. Each probe is one transient of three cycles: power-up and a decision 20 mV to the other side at the operating 4 ns period, as before a timed point, then the probe, whose regeneration phase is stretched to 8 ns (a PWL clock with the oscillator's 50 ps edges), so that inputs a few microvolts from the threshold still resolve at the slow corners after extraction. Two bisections run side by side, from +-2 mV in the decision bench and +-4 mV in the energy bench, one with every probe after a low decision (the rising threshold) and one after a high decision (the falling threshold). Their difference, the band, is the memory of the earlier 20 mV decision, and it depends on how long that decision regenerated, so the held decision keeps the operating period. After extraction the band at the centre tap is -25 uV at ss_cold and -86 uV at ss_hot (the threshold after a low decision lies lower, ``.ci/run`` on commit 02dcdcd). On the netlist extracted from commit 94ae60b, with the 3/0.15 loop, it was -16 uV and -29 uV, against -12 uV and -66 uV when the held decision also regenerated for 8 ns (scratch runs of the search). The first decision after the operating point is not reliable (at ss_cold its capture read q and qb both low), so the power-up cycle stays. The search fails on a capture whose ``q`` and ``qb`` are not complementary, on a held decision that went the wrong way, on probe records that do not replay as the two bisections, on a threshold at the edge of the bracket, and on a band that, with the final interval, reaches the limit that its bench gives. ngspice stops probing at the first such capture or as soon as the two bisections lie farther apart than that limit, so a level shifter that cannot flip fails after two probes.

The decision bench searches the centre tap and the top tap (375 mV) in 11 steps, which narrows each bisection to 1.95 uV. It then applies +1 mV, +100 uV and +10 uV above the rising threshold and -1 mV, -100 uV and -10 uV below the falling one at 250 MS/s, so each input is measured from the threshold that its own history sets. Its band limit is 2 mV, so that a 1 mV input decides against either history, and the final interval must stay below 2 uV, a fifth of the smallest input, which keeps the tau fit within about 15 %. The decision time of one input is the later of the last ``q`` and ``qb`` crossings of VDDH/2 after the Latch edge, and an input counts only when both crossings lie inside the 2.0 ns window and the captured ``q`` and ``qb`` are complementary and correct. A third deck holds ``clk`` low with equal inputs, starts the loop 1 uV either side of its balanced point, and fits the growth of ``outp - outn`` from 10 uV to 10 mV. The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - decision_ns
     - slower sign at 1 mV, slower tap. A 1 mV decision that misses the window is timed again with the regeneration phase lengthened to 4.0 ns (reset phase unchanged), so that the row fails with a figure, and a late decision timed inside 2.0 ns fails the bench
   * - tau_ps
     - slope of decision time against ln(input) over the three inputs, used only when the two segment slopes agree within 25 %
   * - tau_balanced_ps
     - tau from the growth at the loop's balanced point
   * - error_rate
     - Eq 4.6 of the reference document for 31 comparators and a 0.8 V range, 62 v / 0.8 exp(-(2.0 ns - t(v)) / tau) at 10 uV, with the larger of tau_ps and tau_balanced_ps. Otherwise the bound 62 v / 0.8 of the smallest resolved input (20 mV when 1 mV does not resolve). The bench notes the basis in its log
   * - swing_pct
     - the smaller of the high and low output margins, in % of VDDH, over the 1 mV decisions and the held opposite-sign decisions
   * - threshold_centre_uv, threshold_top_uv
     - mean of the rising and falling thresholds
   * - band_centre_uv, band_top_uv
     - rising less falling threshold

The energy bench searches the centre threshold in 6 steps (125 uV), then runs twelve cycles of +-1 mV about the mean threshold, alternating every cycle, so its band and final interval together must stay below 2 mV. energy_fj is the charge drawn from VDDL and VDDH over the last ten cycles times each supply, per decision. The bench fails unless the captured ``q`` toggles in every one of those cycles. When it fails that way, it repeats the cycles with 20 mV steps and notes that energy in its log for the pending record.

The balance bench solves the operating point with ``clk`` low, equal inputs and a symmetric nodeset, and reports the balanced level (balance_v) and the larger VDDL inverter output (shifter_idle_v) for the project's row ``balanced_shifter_idle``.

The offset bench bisects the threshold at the centre tap and at the top and bottom taps (+-375 mV) inside one transient of 6 ns cycles, which it stops in every reset phase to read the capture flops and set the next input. Each of the 10 steps (from +-32 mV about the tap, which leaves 62.5 uV) follows a decision 20 mV to alternating sides, and two confirmations after a decision of the other sign bound the band in which the block holds an earlier decision. The method, its failure cases and its accuracy are in ``doc/offset_bench.rst``. It prints offset_mv, offset_top_mv and offset_bottom_mv, and sign-off runs it at the five corners without mismatch and on 40 mismatch samples at tt, ss_cold, ss_hot and ff_hot.

4. Figures
==========

The schematic figures below come from ``signoff sim signoff/comparator_sky130.toml decision energy balance --schematic`` and ``... offset --schematic --corner tt --samples 40`` on commit 02dcdcd, and the layout figures from the ``signoff run`` of ``.ci/run`` on a clean clone of commit 02dcdcd (extracted layout, the benches as described in section 3). A dash means that the bench did not print the figure at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns schematic / layout
     - tau_ps schematic / layout
     - tau_balanced_ps schematic / layout
     - error_rate schematic / layout
     - energy_fj schematic / layout
   * - tt
     - 1.153 / 1.719
     - 36.4 / 61.0
     - 34.7 / 61.2
     - 5.8e-12 / 7.43e-4
     - 1430 / 1691
   * - ss_cold
     - 1.693 / 2.683 (4.0 ns window)
     - 40.9 / -
     - 38.7 / 74.0
     - 4.3e-5 / 1.55
     - 789 / -
   * - ss_hot
     - 1.534 / 2.365 (4.0 ns window)
     - 54.7 / -
     - 53.0 / 101.5
     - 1.3e-5 / 1.55
     - 1269 / -
   * - ff_cold
     - 0.854 / 1.271
     - 22.3 / 40.0
     - 20.3 / 38.8
     - 3.7e-24 / 9.3e-10
     - 1726 / 2026
   * - ff_hot
     - 1.019 / 1.404
     - 39.1 / 58.9
     - 43.5 / 64.1
     - 7.9e-12 / 4.8e-6
     - 2356 / 2693

The output swing is above 99.9 % of VDDH at every corner on the layout, and that row passes in sign-off together with the project's row ``balanced_shifter_idle`` (0.055 V at ff_hot, at most 0.013 V elsewhere), the systematic offset rows, drc, lvs, pex and the lock. After extraction the 1 mV decision misses the 2.0 ns window at ss_cold and ss_hot. At ss_cold and ss_hot no decision is assured within the 2.0 ns window. Decisions of 20 mV miss it, and even full-scale ones end at about the capture edge, so the block does not convert at 250 MS/s at the slow corners. The metastability row is missed at every corner, the energy row wherever it is measured, and the noise rows have no bench yet. Each stands in ``signoff/pending`` with its figure. The loop starts only when DA and DB pass VTn, so the capacitance on DA and DB sets the decision time at the slow corners (sky130 decision path, section 6).

Sign-off takes 40 mismatch samples at tt (the locked rows) and at ss_cold, ss_hot and ff_hot (the project's rows ``offset_sigma_corners``, ``offset_sigma_top_corners`` and ``offset_sigma_bottom_corners``), and ff_cold is taken once outside CI with ``signoff sim signoff/comparator_sky130.toml offset --corner ff_cold --samples 40`` on the same commit. The figures are listed in the following table (mV, extracted layout unless marked). The final interval of the bisection is 62.5 uV, so the systematic figures are the grid points nearest the threshold. A star marks a figure outside its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - offset_mv
     - offset_top_mv
     - offset_bottom_mv
   * - systematic, tt / ss_cold / ss_hot / ff_cold / ff_hot
     - 0.031 / -0.031 / -0.031 / 0.031 / 0.031
     - 0.031 / -0.031 / -0.031 / 0.031 / 0.031
     - 0.031 / -0.031 / -0.156 / 0.031 / 0.031
   * - sigma of 40 samples, tt (schematic)
     - 2.94
     - 3.32
     - 3.78
   * - sigma of 40 samples, tt
     - 2.81
     - 4.39
     - 3.37
   * - sigma of 40 samples, ss_cold
     - 2.76
     - 5.14*
     - 4.00
   * - sigma of 40 samples, ss_hot
     - 3.21
     - 5.09*
     - 3.68
   * - sigma of 40 samples, ff_cold
     - 2.59
     - 3.98
     - 3.07
   * - sigma of 40 samples, ff_hot
     - 3.67
     - 4.82
     - 4.13

The top tap misses its row at ss_cold (5.14 mV) and at ss_hot (5.09 mV), and every other sigma figure is met. The miss stands in ``signoff/pending`` with the attempts made against it. At ss_cold the input devices set the top tap's offset (4.50 of 5.14 mV with the mismatch of every other device removed, ``study/offset/shares.tcl`` on the sign-off samples), because the device of each side whose gate is 0.375 V higher is nearly cut off there, so only one device of each side carries the input.

The offset figures are measured with ideal sources on inp, inn, refp and refn. Source resistance moves the threshold. Through 1 kOhm on every pin the systematic offset rows are missed, because latch_r couples about twice as much capacitance into refp as into refn in the layout. At the outer taps any difference between the source resistances of the input pair and the reference pair moves the threshold far beyond the offset rows.

The transients are limited to 50 ps steps. Against the 2 ps steps of ``study/metastability/growth.tcl``, the 1 mV decision reads 1 to 4 ps short and a 1 uV decision 8 to 18 ps short (a run of that study on the schematic with the benches of commit 9402803).

5. Metastability
================

The bench's tau is compared with two second methods. In ``tests/simulation.test`` the slope of ln|outp - outn| while a 10 uV decision regenerates through 3 mV to 100 mV gave 37.3 ps at tt on the schematic against the bench's 36.4 ps, and the tau at the balanced point read 34.7 ps (``tests/simulation.test`` in the ``.ci/run`` of commit 02dcdcd). The rest of this section was measured on the first block, whose loop tail was switched by latch_e, and has not been repeated on the present one.

The error rate of 1e-10 implies an input of about 1.3 pV at the threshold. ``study/metastability/growth.tcl`` applies 1 mV, 1 uV, 1 nV and 1 pV to the whole block in an 8 ns regeneration phase, about the threshold that the bench's search leaves after a decision of the opposite sign. A decision moves the next threshold by 23 to 38 nV toward itself, so inputs applied about zero once sat on the wrong side and printed as unresolved. On the schematic the decision time then grows in equal steps per factor of 1000 (0.227, 0.228 and 0.228 ns at tt, a tau of about 33 ps), and 1 nV resolves at tt, ss_cold, ss_hot and ff_hot. 1 pV resolves at tt and ss_cold. At ss_hot and ff_hot the simulated threshold does not repeat to 1 pV, so a 1 pV input can land on the held side there.

``study/metastability/balanced.tcl`` holds the core alone in regeneration with DA and DB at VDDL, kicks OUTP by about 8 uV, 8 nV and 8 pV, and times the growth to 0.1 V. The growth is exponential with equal steps per factor of 1000 down to picovolts, so the undecided loop does not lose its common mode. The tau of the core at the balanced point is listed in the following table (run on the schematic of commit c09ac29).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - tau of the core at the balanced point (ps)
     - 26.1 to 26.3
     - 28.4 to 28.5
     - 44.7
     - 17.0 to 19.7
     - 27.5

With the core's ports as they are today, the study reads 25.3 ps per step at tt (run on the schematic of commit 94ae60b). These figures are below the block's tau_balanced_ps of section 4. The core alone carries no level shifter on OUTP and OUTN, while the block's deck does. The decision bench extrapolates its error rate with the larger of tau_ps and tau_balanced_ps. After extraction the balanced point is the slower one at tt and ff_hot, where it sets the error rate.

The project's own row ``balanced_shifter_idle`` holds the balanced point against the level shifter in sign-off, and the fault ``weak_pullups`` (MPU1 and MPU2 cut to 1/0.5 in the schematic and the layout) makes it fail with 0.526 V at ff_hot (``.ci/run`` on commit 02dcdcd). The balance bench's figures are checked against a second deck in ``tests/second_methods.test``, which holds one output of each of two cores and sweeps it, so the balanced point is where the two half curves cross, and sweeps each VDDL inverter on its own input. At ff_hot on the schematic the curves cross at 0.725899 V and the inverters give 0.120193 V, against the bench's 0.7259 V and 0.1202 V, and with MPU1 made 0.1 % wider both methods name OUTN as the higher output and its inverter as the lower one (``tests/second_methods.test`` in the ``.ci/run`` of commit 02dcdcd).

6. CI budget
============

``make test`` prints the wall time of each stage (``ci-stage`` lines), and ``.ci/run`` stops it, and fails, at the 60 minutes that the specification gives CI. The following table compares ``.ci/run`` on clean clones of commit 03d4e80 (the offset samples at tt only, 45 offset runs) and of commit 02dcdcd (the block of this datasheet, with the samples also at ss_cold, ss_hot and ff_hot, 165 offset runs), each with an empty HOME and pinned to two cores of a machine of eight. During the first 40 minutes of the run of 02dcdcd, other runs of this datasheet (the ff_cold samples, the schematic figures, the crossings and the calibration) used four to six of the other cores. Bench times are the sum over a bench's runs, with the longest run in parentheses, and signoff runs two of them at a time.

.. list-table::
   :header-rows: 1

   * - Stage
     - 03d4e80 (s)
     - 02dcdcd (s)
   * - unit tests (make unit)
     - 198
     - 417
   * - layout (make layout)
     - 0
     - 1
   * - rebuilt views (make rebuilt)
     - no such stage
     - 76
   * - signoff: drc, lvs, pex
     - 5
     - 7
   * - signoff spec (wall)
     - 764
     - 1967
   * - offset bench
     - 797 (20), 45 runs
     - 3037 (25), 165 runs
   * - decision bench, 5 runs
     - 544 (121)
     - 605 (129)
   * - energy bench, 5 runs
     - 170 (37)
     - 173 (38)
   * - balance bench, 5 runs
     - 2 (1)
     - 0 (0)
   * - signoff faults (wall)
     - 658
     - 828
   * - fault input_pair_quartered, 40 offset runs
     - 644
     - 1576 (45)
   * - fault weak_shifter_decision, 5 decision runs
     - 13
     - 21 (5)
   * - fault weak_shifter_energy, 5 energy runs
     - 13
     - 21 (5)
   * - fault weak_pullups, 5 balance runs
     - 5
     - 4 (1)
   * - whole ``.ci/run``
     - 1623
     - 3292

The run of 02dcdcd ends 308 s inside the 60 minutes. The 120 offset runs at ss_cold, ss_hot and ff_hot add about 1100 s of wall time, and the input_pair_quartered fault, whose 40 offset runs take about 39 s each two at a time, sets most of the fault stage. The margin is small: a run of the same commit started two minutes after this machine booted took 756 s for its unit stage alone (and was stopped by hand in its spec stage), so a slower or freshly started machine can reach the limit. No row, sample count, corner or fault is eased to save time. A search stops as soon as its verdict is known, so a level shifter that cannot flip fails at its first probe. Each probe of the search regenerates for 8 ns only in its own cycle, the decision bench searches from +-2 mV in 11 steps and the energy bench in 6, and the offset bench brackets each threshold within +-32 mV in 10 halvings (62.5 uV).

Each bench's time-out in the sign-off configuration is at least three times its longest run above: decision 20 minutes against 129 s, energy 10 against 38 s, offset 5 against 45 s (with the input pair quartered) and balance 5 against 1 s.

7. Crossings
============

The specification's ranges allow process and supply crossings beyond its five corners. ``study/crossings/crossings.tcl`` ran the balance, decision and offset benches once on the extracted layout at each crossing in the following table, outside CI, on commit 02dcdcd. A star marks a figure outside its row, and a dash a figure that the bench did not print.

.. list-table::
   :header-rows: 1

   * - Case
     - VDDL / VDDH (V)
     - shifter_idle_v (V)
     - decision_ns
     - error_rate
     - swing_pct
     - band centre / top (uV)
     - offset centre / top / bottom (mV)
   * - sf, -40 C
     - 1.14 / 1.98
     - 9.8e-5
     - 2.90*
     - 1.55*
     - 99.999
     - -23.4 / -43.0
     - -0.031 / -0.031 / -0.031
   * - sf, -40 C
     - 1.14 / 1.62
     - 9.8e-5
     - 3.02*
     - 1.55*
     - 99.999
     - -23.4 / -43.0
     - -0.031 / -0.031 / -0.031
   * - sf, 125 C
     - 1.14 / 1.98
     - 0.016
     - 2.07*
     - 1.55*
     - 99.999
     - -50.8 / -68.4
     - -0.031 / -0.031 / -0.031
   * - sf, 125 C
     - 1.14 / 1.62
     - 0.016
     - 2.13*
     - 1.55*
     - 99.999
     - -50.8 / -68.4
     - -0.031 / -0.031 / -0.031
   * - fs, -40 C
     - 1.14 / 1.98
     - 0.0030
     - 1.83
     - 0.00775*
     - 99.97
     - 5.9 / 7.8
     - 0.031 / 0.031 / 0.031
   * - fs, -40 C
     - 1.14 / 1.62
     - 0.0030
     - 1.89
     - 0.0775*
     - 99.48
     - 5.9 / 7.8
     - 0.031 / 0.031 / 0.031
   * - fs, 125 C
     - 1.14 / 1.98
     - 0.040
     - 2.05*
     - 1.55*
     - 99.99
     - 767.6 / 785.2
     - bench fails*
   * - fs, 125 C
     - 1.14 / 1.62
     - 0.040
     - 2.09*
     - 1.55*
     - 99.99
     - 767.6 / 783.2
     - bench fails*
   * - ff, 125 C
     - 1.14 / 1.62
     - 0.049
     - 1.75
     - 0.00775*
     - 99.96
     - 3.9 / 11.7
     - 0.031 / 0.031 / 0.031
   * - ss, -40 C
     - 1.26 / 1.98
     - 2.4e-4
     - 1.81
     - 0.00775*
     - 99.97
     - -7.8 / -9.8
     - 0.031 / 0.031 / -0.031

The balance row holds at every crossing. The slow NMOS of sf delays the loop start as at ss_cold, so the 1 mV decision misses the 2.0 ns window (it is timed in a 4.0 ns phase, up to 3.02 ns), and the error rate falls back to the 20 mV bound. At fs and 125 C the threshold after a low decision lies 768 uV above the one after a high decision. The offset bench's confirmations then find an input 82 uV from the threshold that keeps the earlier decision, and the bench fails. The error rate misses at every crossing, as it does at the five corners. These cases stand in ``signoff/pending`` under ``riel:crossings:sky130``.

A decision that ends after the capture edge is lost, and q keeps the previous decision. One that is still flipping when clk rises can leave q or qb at an intermediate level through the next reset (seen at sf, -40 C, VDDL 1.14 V with 20 mV inputs), because the level shifter's pull-downs are off while clk is high.
