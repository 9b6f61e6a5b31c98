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

* The bracket is -0.8 V to +0.8 V about the tap and is halved 15 times,
  which leaves an interval of 49 uV whose centre is the threshold.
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
at tt holds the earlier decision within about 0.3 mV of the threshold,
and the bisection alone printed 0.27 mV where the threshold is zero. The
confirmations fail that run (``tests/simulation.test``, offset-3).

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
* a number of transient stops in the log other than the number set
  (1 + 2 x 17 x 3 = 103);
* any ngspice error line, a non-zero exit, or a missing threshold record
  or end marker.

The transient runs at ngspice's default ``reltol=1e-3`` with
``vntol=1e-9 abstol=1e-14`` and the trapezoidal rule, because the search
reads only the sign that the flops capture. The timed benches keep
``reltol=1e-5`` and gear.

3. Accuracy
===========

The independent review of this method (``doc/design_review.rst``,
section 6) measured the band in which the extracted block holds the
earlier decision, by bisecting 22 times with every probe after a low and
then after a high decision. The band is 13 uV at ss_hot on the top tap
(reltol 1e-5), 5 to 8 uV at ss_hot at the default tolerances, and 1.1 uV
or less at ff_hot and ss_cold, so it lies inside the final interval.

At ngspice's default ``vntol`` of 1 uV, a sample's top-tap threshold of
-8.3 mV (seed 4, extracted) sat 0.1 mV apart after a low and after a high
decision, and its confirmation failed. With ``vntol=1e-9`` it reads
-8.276 mV, as at reltol 1e-5. The default ``reltol`` moves a threshold of
a mismatch sample by a fraction of its value, and how far depends on the
integration method.
With gear, the review found thresholds at tt 0.35 % to 1.73 % further
from zero than at reltol 1e-5 (19 seeds, 57 thresholds), 0.17 % to 0.62 %
closer at ss_hot, and a shift of up to 0.25 % with what ran before in the
same transient. On the schematic, gear moved a sample by 3.5 % (seed 2,
centre tap, 51.10 against 49.39 mV), beyond the confirmation margin, and
9 of 40 schematic samples failed their confirmations. The bench therefore
integrates with the trapezoidal rule, which reads the extracted samples of
seeds 2 and 7 0.1 % to 0.6 % closer to zero than reltol 1e-5 and the
schematic samples of seeds 2, 7 and 37 1.0 %, 1.3 % and 2.8 % further
(seed 37, bottom tap, -95.39 against -92.75 mV). The bias has either
sign. After extraction the sigma rows can read up to about 0.6 % low, and
a figure is good to about 1 % there and about 3 % on the schematic, or one
final interval, whichever is larger. With a confirmation margin of 0.5 %
the schematic sample of seed 37 failed its confirmation, so the margin is
3 %.
Without mismatch the default tolerances agree with reltol 1e-5 within one
final interval at tt, ss_cold and ss_hot.

The following table compares the bench with the first method on the
extracted netlist of the sign-off run of commit e5d23b3 at tt, seed 7
(runs on one core each, with the bench of this change). "Reset, two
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
no mismatch, reset         -0.078          -0.059          -0.137          141 s
no mismatch, 1e-3, trap    -0.073          -0.073          -0.171          15 s
=========================  ==============  ==============  ==============  =======

The reset rows come from the prototype of the first method on the same
netlist, before this change. In the review the one-transient search at
reltol 1e-5 matched the reset search to the microvolt on seeds 1 and 9.
``tests/simulation.test`` repeats that comparison on the schematic at tt,
seed 7, at the centre tap (the bench at its own tolerances against the
reset search at reltol 1e-5, -41.24 against -40.81 mV, 1.0 %).

4. Planted case and scale
=========================

A 0.5 mV source in series with the gate of MP1 moves the threshold by
-2 x 0.5 mV x gm1 / (gm1 + gm3), because the input difference reaches MP1
and MP3 half each. At the centre tap that is -0.5 mV. MP1 is nearly off
at the top tap and carries most of the current at the bottom tap, and the
outer taps mirror each other, so their shifts add up to -1.0 mV. On the
schematic at tt the bench reads -0.537, +0.049 and -1.074 mV
(``tests/simulation.test``, offset-2).

5. Budget
=========

One run takes 13 to 17 s on one core of this machine (1.3 s of it loading
the models). The sign-off configuration runs the bench 45 times (40
samples and five corners), and the input_pair_quartered fault runs the
40 samples again. The times on two cores are in the CI budget of
``doc/comparator_sky130.rst``.
