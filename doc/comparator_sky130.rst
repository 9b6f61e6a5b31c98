==================================
sky130 comparator (lg_comparator)
==================================

1. Design
=========

``lg_comparator`` is a Lewis-Gray dynamic comparator in its PMOS form with an NMOS-only regenerative loop and a full-swing level shifter. It runs from VDDL (1.2 V) and delivers its decision at VDDH (1.8 V). ``q`` is high when ``inp - inn > refp - refn``. The clock ``clk`` resets the block while high and lets it regenerate while low, and the level shifter holds the decision through the next reset.

In reset MN5 and MN6 hold DA and DB at ground, so MP7 and MP8 hold OUTN and OUTP at VDDL, and the loop tail MN3/MN4 is off. When ``clk`` falls, MPT connects the four input devices to VDDL and DA and DB rise at rates set by the two current sums (side A: ``inp`` and ``refn``, side B: ``inn`` and ``refp``). The side that rises first turns its MP7 or MP8 off first, and the loop pulls that output down. The pull-ups MPU1 and MPU2 supply the loop once MP7 and MP8 are off, so an undecided loop settles at a balanced point above the shifter's trip point and keeps regenerating from there.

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
     - 25 / 1
     - input devices (inp, refn on DA; inn, refp on DB)
   * - MPN1 to MPN4
     - lvt
     - 2.2 / 1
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
     - 3 / 0.15
     - regenerative loop
   * - MN3, MN4
     - n
     - 3 / 0.15 each
     - loop tail, gate latch_e
   * - level shifter
     - lvt, n, p
     - see schematic
     - VDDL inverters (lvt 2/0.35, n 1/0.15), VDDH DCVS latch (n 2/0.15, p 0.42/0.15), VDDH output inverters
   * - clock buffer
     - lvt, n
     - see schematic
     - latch_r through two inverters (lvt 8/0.35 and n 2/0.15, then lvt 16/0.35 and n 8/0.15), latch_e through three

Every PMOS on VDDL is pfet_01v8_lvt, because pfet_01v8 (L = 0.15) delivers only 12.0 uA/um at ss, -40 C and 1.14 V, with the gate at VDDL and the drain at VDDL/2, against 30.8 uA/um for the lvt device at L = 0.35 (``study/devices/drive.tcl``).

2. Layout
=========

``layout/lg_comparator.tcl`` draws the block from ``layout/sky130/params.tcl`` with the kit's Magic device generators for unit devices and its own placement and routing. The input devices form one common-centroid array of two rows. Each device is four fingers of 6.25/1, two per row, with an end dummy on each row and a dummy row above and below, all tied to vddl. The rows read ``a b d c a b d c`` and ``c d b a c d b a`` (a = MP1, b = MP2, c = MP3, d = MP4), so every device and each side has its centroid at the array centre. An n-tap ring on vddl surrounds the array and a p-tap ring on vss surrounds the loop. The VDDL and VDDH wells are separate. Everything outside the array is drawn once and mirrored, so DA/DB and OUTP/OUTN are mirror images.

The summed extracted capacitances of the matched nets are listed in the following table (Magic, parasitics "c", from ``signoff extract`` on the layout of commit 2016496, which later commits leave unchanged).

.. list-table::
   :header-rows: 1

   * - Pair
     - Capacitances
     - Difference
   * - da / db
     - 23.277 / 23.276 fF
     - 1.0 aF (0.004 %)
   * - outn / outp
     - 12.114 / 12.107 fF
     - 6.5 aF (0.054 %)

The cell covers 1471.9 um^2, the area that ``signoff run`` reports.

Note that Magic gives each neutralisation device, whose drain and source are the same net, the whole diffusion area of DA or DB on one terminal (9.2 um^2 and 69 um of perimeter) while the input fingers keep their own. The extracted junction area of DA and DB is therefore about twice the drawn one, so the extracted figures are pessimistic on those two nodes.

3. Benches
==========

The three benches are Tcl commands that ``signoff`` runs once per corner on the extracted netlist. Loading the sky130 models takes about 5 s, so each deck loops inside one ngspice process, and every run folder holds a ``.spiceinit`` that sets one thread. The clock is an XSPICE ``d_osc`` through a ``dac_bridge`` with 50 ps edges. ``q`` and ``qb`` are captured by XSPICE ``d_dff`` flops clocked by the analog ``clk`` at VDDL/2, so the capture falls exactly at the end of the regeneration phase. ngspice's XSPICE state is cleared only by ``reset``, so every transient is preceded by ``alterparam`` and ``reset``. Each transient holds three cycles: power-up (never measured), a decision of the opposite sign (20 mV), and the decision under test.

The threshold search runs in its own deck with a 10 ns period (the 2.0 ns reset and 8 ns of regeneration), so that inputs a few microvolts from the threshold still resolve at the slow corners after extraction. Two bisections run side by side from +-4 mV, one with every step after a negative decision and one after a positive decision. An input that does not resolve leaves ``q`` where the earlier decision put it, so the two results bound the band of hysteresis and metastability, and their mean is the threshold. A result at the edge of the bracket fails the bench.

The decision bench searches the centre tap and the top tap (375 mV) in 10 steps, which resolves the threshold to 4 uV. It then applies +-1 mV, +-100 uV and +-10 uV about each threshold at 250 MS/s. The decision time of one input is the later of the last ``q`` and ``qb`` crossings of VDDH/2 after the Latch edge, and an input counts only when both crossings lie inside the 2.0 ns window and the captured ``q`` and ``qb`` are complementary and correct. A third deck holds ``clk`` low with equal inputs, starts the loop 1 uV either side of its balanced point, and fits the growth of ``outp - outn`` from 10 uV to 10 mV. The figures are listed in the following table.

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

The energy bench searches the centre threshold in 8 steps, then runs twelve cycles of +-1 mV about it, alternating every cycle. energy_fj is the charge drawn from VDDL and VDDH over the last ten cycles times each supply, per decision. The bench fails unless the captured ``q`` toggles in every one of those cycles. When it fails that way, it repeats the cycles with 20 mV steps and notes that energy in its log for the pending record.

The balance bench solves the operating point with ``clk`` low, equal inputs and a symmetric nodeset, and reports the balanced level (balance_v) and the larger VDDL inverter output (shifter_idle_v) for the project's row ``balanced_shifter_idle``.

4. Figures
==========

The schematic figures below come from ``signoff sim`` on the schematic of commit 2016496, and the layout figures from the ``signoff run`` inside ``.ci/run`` on a clean clone of commit 7665ba2 (extracted layout). The schematic and the layout are the same in both commits. A dash means that the bench did not print the figure at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns schematic / layout
     - tau_ps schematic / layout
     - error_rate schematic / layout
     - energy_fj schematic / layout
   * - tt
     - 0.965 / 1.519
     - 32.9 / 69.3
     - 1.7e-15 / 7.5e-5
     - 1343 / 1654
   * - ss_cold
     - 1.122 / 1.861
     - 35.5 / -
     - 1.4e-12 / 7.75e-2
     - 790 / 1055
   * - ss_hot
     - 1.361 / 2.211 (4.0 ns window)
     - 56.1 / -
     - 8.7e-7 / 1.55
     - 1179 / - (1442 with 20 mV steps)
   * - ff_cold
     - 0.718 / 1.121
     - 21.6 / 45.0
     - 1.3e-27 / 2.6e-10
     - 1622 / 1958
   * - ff_hot
     - 0.900 / 1.337
     - 34.1 / 67.8
     - 7.4e-16 / 4.4e-6
     - 2142 / 2526

The output swing is above 99.9 % of VDDH at every corner on the layout, and that row passes in sign-off together with the project's row ``balanced_shifter_idle``, drc, lvs, pex and the lock. After extraction the 1 mV decision misses the 2.0 ns window at ss_hot and resolves 2.21 ns after the Latch edge in the longer window, the metastability and energy rows are missed at every corner, and the offset and noise rows have no bench yet. Each stands in ``signoff/pending`` with its figure. On the extracted layout the bisected thresholds lie 47 to 88 uV below zero at tt and at the fast corners.

5. Metastability at the balanced point
======================================

The bench's tau is compared with a second method in ``tests/simulation.test``. The slope of ln|outp - outn| while a 10 uV decision regenerates through 3 mV to 100 mV gave 32.8 ps at tt on the schematic against the bench's 32.9 ps (ratio 0.995, printed by the ``.ci/run`` of clean clones of commits c99470d and c18e875).

The error rate of 1e-10 implies an input of about 1.3 pV at the threshold. A transient of the whole block cannot follow such an input, because differences below the simulator tolerances are lost before the loop regenerates (``study/metastability/growth.tcl`` on the schematic of commit 2016496: 1 mV and 1 uV resolve, while 1 nV and 1 pV stay unresolved at tt and ff_hot even with an 8 ns regeneration phase, and at tt, ss_cold, ss_hot and ff_hot with the 2.0 ns one). ``study/metastability/balanced.tcl`` therefore holds the core in regeneration with DA and DB at VDDL, kicks OUTP by about 8 uV, 8 nV and 8 pV, and times the growth to 0.1 V. The growth is exponential with equal steps per factor of 1000 down to picovolts, so the undecided loop does not lose its common mode. The tau at the balanced point is listed in the following table (``study/metastability/balanced.tcl`` on the schematic of commit 2016496).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - tau at the balanced point (ps)
     - 26.2
     - 28.5
     - 44.7
     - 17.0 to 19.7
     - 27.5

These are below the bench's tau at every corner, so the extrapolation from 10 uV with the bench's tau does not understate the error rate.

The project's own row ``balanced_shifter_idle`` holds the balanced point against the level shifter in sign-off. The balance bench sets ``clk`` low with equal inputs, finds the balanced operating point with a symmetric nodeset, and reports the larger VDDL inverter output, which must stay at or below 0.25 V so that neither DCVS pull-down conducts. The balanced point lies at 0.84 to 0.90 V, and the row reads 0.12 V at ff_hot and at most 0.02 V at the other corners on the extracted layout (``signoff run`` of commit 7665ba2). With the pull-ups cut to 1/0.5 (``tests/cases/weak_pullups.patch``) the row fails at ff_hot, which ``tests/simulation.test`` checks.

6. CI budget
============

The times in the following table come from ``.ci/run`` on a clean clone of commit 7665ba2 with an empty HOME, pinned to two cores (``taskset``) of a shared machine.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - unit tests (make unit), of which tests/simulation.test about 3 min
     - 227 s
   * - layout (make layout)
     - 1 s
   * - signoff run: drc, lvs, pex
     - 7 s
   * - signoff run: decision, energy and balance benches at five corners
     - 713 s
   * - whole .ci/run, install included
     - 945 s
