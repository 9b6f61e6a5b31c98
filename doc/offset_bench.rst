================================
Offset bench: method and budget
================================

1. Measurement
==============

The offset bench (``benches/offset.tcl``) gives the input-referred
threshold of the comparator at three taps in one ngspice run. It prints
the figures in the following table, in millivolts, as the difference
between the input and the tap at which the decision changes sign.

=====================  ======================  ==============================
Figure                 Tap (refp - refn)       Rows
=====================  ======================  ==============================
``offset_mv``          0                       offset_sigma, offset_systematic
``offset_top_mv``      +375 mV                 offset_sigma_top, offset_systematic_top
``offset_bottom_mv``   -375 mV                 offset_sigma_bottom, offset_systematic_bottom
=====================  ======================  ==============================

The sigma rows take 40 mismatch samples at the typical corner, one run
per sample. The mismatch is drawn once, when ngspice loads the circuit
under the header's ``.option seed``, and the whole run is one transient,
so every step of every tap sees the same sample. The systematic rows take
one run without mismatch at each of the five corners.

2. Method
=========

The block is driven as in the decision bench: a clock of 6 ns with 2 ns
of reset and 4 ns of regeneration from XSPICE sources through a
``dac_bridge``, a 5 fF load on ``q`` and ``qb``, and ``d_dff`` capture
flops clocked by ``clk`` at VDDL/2. Each input is the sum of two DC
sources in series, a tap part and a search part, so that the six digits
that ngspice prints for a control-script value never round a step at the
375 mV taps.

The threshold at each tap is bisected inside one transient. The control
script stops the transient 0.5 ns into the reset phase of every cycle. At
each stop it reads the levels that the flops captured at the start of that
cycle, sets the search part for the cycle with ``alter``, and resumes.
A stop on ``time = t`` was passed over once in a run of the quartered
input pair (the transient then ran to its end without stopping again), so
the bench stops on ``time > t``, deletes that stop (``delete all``) before
setting the next, and counts every stop that lands outside the first
nanosecond of the reset phase. The bisection is laid out as follows.

* The bracket is -32 mV to +32 mV about the tap, 6.4 times the 5 mV of
  the offset rows, and is halved 10 times, which leaves an interval of
  62.5 uV whose centre is the threshold. A threshold at either end of
  the bracket fails the bench. The largest thresholds of the sign-off
  run of commit 94ae60b were 12.7 mV over the 40 samples and 20.0 mV with
  the input pair quartered. The first block, whose sigma was up to 85 mV,
  needed a bracket of 0.8 V and 15 halvings, and the bench used +-0.1 V
  with 12 halvings (49 uV) until the CI budget was cut.
* Every probe follows a decision 20 mV to one side of it, below for odd
  steps and above for even ones. Near the threshold that earlier decision
  has the other sign, so ``q`` must leave a held state against the level
  shifter before the probe is captured.
* A probe counts as high when the captured ``q`` is high and ``qb`` low,
  and as low in the reverse case.
* Two confirmations follow at each tap. The threshold plus a margin must
  read high after a decision at the threshold minus the margin and 20 mV,
  and the threshold minus the margin must read low after a decision at
  the threshold plus the margin and 20 mV. The margin is one final
  interval plus 3 % of the threshold.
* The taps are visited in the order centre, top, bottom, each figure is
  named by its tap, and the first cycle of the run (power-up) is never
  read.

A probe that does not resolve within the regeneration phase keeps the
earlier decision, and its captured ``q`` and ``qb`` are still
complementary. The confirmations bound the band in which that happens to
the margin, so a threshold is printed only if it is known to within one
final interval plus 3 %. With 200 fF added on OUTP and OUTN, the loop
of the first block at tt held the earlier decision within about 0.3 mV
of the threshold, and the bisection alone printed 0.27 mV where the
threshold is zero. The confirmations fail that run. On the present block
with its 0.1 V bracket no added capacitance gave a held decision: up to
230 fF the bench passes, and from 240 fF the loop captures no decision at
all, which fails the bench before a confirmation runs
(``tests/simulation_offset.test``, offset-3 and offset-4 are listed
misses). The confirmations are covered on records by
``tests/offset.test`` (confirm-1 to confirm-6).

The run fails, and prints no figure, in each of the following cases:

* a probe or confirmation whose captured ``q`` and ``qb`` are equal;
* a confirmation that keeps the earlier decision, or whose earlier
  decision went the wrong way;
* a decision before a probe that lies 10 mV (half the 20 mV step) or more
  from the final threshold and went the wrong way. Closer ones are let
  pass, because at the default tolerances a large threshold moves with
  the run's history by a fraction of a millivolt;
* probe records that do not replay as a bisection from the bracket, or a
  threshold record that disagrees with them;
* a stop outside the first nanosecond of a reset phase;
* a threshold within one final interval of either end of the bracket;
* a tap without a figure name;
* a number of transient stops in the log other than the number set, one
  for power-up and two for each of the 10 probes and 2 confirmations at
  each of the three taps (1 + 2 x 12 x 3 = 73);
* any ngspice error line, a non-zero exit, or a missing threshold record
  or end marker.

The transient runs at ``reltol=1e-4 vntol=1e-9 abstol=1e-14`` with the
trapezoidal rule. The timed benches keep ``reltol=1e-5`` and gear.

3. Accuracy
===========

The method and its tolerances were chosen on the first block, whose
decision path was later replaced (offsets near -51 mV at seed 7). The
figures in this section up to the last paragraph come from that block
and are kept because the settings rest on them. The independent review
of this method (``doc/design_review.rst``, section 6) measured the band
in which the first block, extracted, holds the earlier decision, by
bisecting 22 times with every probe after a low and then after a high
decision. The band was 13 uV at ss_hot on the top tap (reltol 1e-5), 5 to
8 uV at ss_hot at the default tolerances, and 1.1 uV or less at ff_hot
and ss_cold, so it lay inside the final interval.

The tolerances were chosen by the thresholds they give against reltol
1e-5, listed in the following table (mismatch samples at tt, extracted
netlist of the first block from the sign-off run of commit e5d23b3 unless
the schematic is named, runs on one core each).

=============================================  ==========================================
Setting                                        Result
=============================================  ==========================================
reltol 1e-3, vntol 1 uV, gear                  0.35 % to 1.73 % further from zero at tt
                                               (19 seeds in the review), 0.17 % to 0.62 %
                                               closer at ss_hot; schematic seed 2 3.5 %
                                               further, and 9 of 40 schematic samples
                                               failed a confirmation of 0.5 %
reltol 1e-3, vntol 1 uV, trapezoidal           seed 4 top tap (-8.3 mV) 0.1 mV apart after
                                               a low and a high decision, one sample of
                                               40 failed its confirmation in sign-off
reltol 1e-3, vntol 1 nV, trapezoidal           schematic seed 37 2.8 % further (-95.39
                                               against -92.75 mV); quartered layout seed
                                               40 centre 1.440 against 1.489 mV, which
                                               failed its confirmation in CI
reltol 1e-4, vntol 1 nV, trapezoidal           seeds 2 and 7 extracted and 7 and 37 on
                                               the schematic 0.05 % to 0.37 % further
                                               from zero; seed 4 and quartered seed 40
                                               equal to reltol 1e-5
=============================================  ==========================================

The bench uses the last setting. The sigma rows therefore read at most a
few tenths of a percent high on the samples tried. The bias was not
measured at the other corners with mismatch. The confirmation margin of
3 % of the threshold is the largest shift with the run's history seen at
reltol 1e-3, and it stays at that width. Without mismatch the bench
agrees with reltol 1e-5 within one final interval at tt and ss_hot.

The following table compares the bench with the first method on the
first block, extracted in the sign-off run of commit e5d23b3, at tt, seed
7 (runs on one core each, with the bench of that change). "Reset, two
bisections" is the decision bench's threshold search
(``::riel::bench::search``, one transient per step after ``alterparam``
and ``reset``, mean of the bisections after a low and after a high
decision) at reltol 1e-5.

=========================  ==============  ==============  ==============  =======
Run                        centre (mV)     top (mV)        bottom (mV)     time
=========================  ==============  ==============  ==============  =======
reset, two bisections      -51.4           -67.2           -72.2           141 s
one transient, 1e-5, gear  -51.416         -67.236         -72.217         51 s
one transient, 1e-4, gear  -51.611         -67.529         -72.607         26 s
one transient, 1e-3, gear  -51.709         -67.822         -72.900         13 s
one transient, 1e-3, trap  -51.245         -66.968         -71.851         14 s
one transient, 1e-4, trap  -51.440         -67.310         -72.290         32 s
no mismatch, reset         -0.078          -0.059          -0.137          141 s
no mismatch, 1e-4, trap    -0.073          -0.073          -0.171          32 s
=========================  ==============  ==============  ==============  =======

The reset rows come from the prototype of the first method on the same
netlist, before this change. In the review the one-transient search at
reltol 1e-5 matched the reset search to the microvolt on seeds 1 and 9.
``tests/simulation_offset.test`` repeats that comparison on the schematic
at tt at the centre tap (the bench at its own tolerances against the reset
search at reltol 1e-5): seed 7 gave -40.84 against -40.81 mV on the first
block, and seed 21 gives -5.493 against -5.505 mV on the present one.

On the present block, extracted from commit 94ae60b, single scratch runs
of the bench gave the figures in the following table (one core each on a
loaded machine, so the times are upper bounds).

==================  ==============  ==============  ==============  =======
Run                 centre (mV)     top (mV)        bottom (mV)     time
==================  ==============  ==============  ==============  =======
tt, seed 7          1.733           -0.854          3.296           32 s
tt, seed 21         0.024           4.468           -3.735          35 s
tt, seed 3          5.640           7.886           3.296           29 s
ss_hot, nominal     -0.024          0.073           -0.024          27 s
ss_cold, nominal    0.024           0.024           0.024           31 s
==================  ==============  ==============  ==============  =======

4. Planted case and scale
=========================

A 0.5 mV source in series with the gate of MP1 moves the threshold by
-2 x 0.5 mV x gm1 / (gm1 + gm3), because the input difference reaches MP1
and MP3 half each. At the centre tap that is -0.5 mV. MP1 is nearly off
at the top tap and carries most of the current at the bottom tap, and the
outer taps mirror each other, so their shifts add up to -1.0 mV. On the
schematic at tt the bench read -0.537, +0.049 and -1.074 mV on the first
block (``tests/simulation_offset.test``, offset-2).

5. Budget
=========

One run takes 27 to 35 s on one core of this machine after extraction
(1.3 s of it loading the models), and about 20 s of it is the evaluation
of the device models at some 20 700 accepted time points (ngspice
``rusage`` on seed 7 of the present block). The sign-off configuration runs the bench 45 times (40
samples and five corners), and the input_pair_quartered fault runs the
40 samples again. The times on two cores are in the CI budget of
``doc/comparator_sky130.rst``.
