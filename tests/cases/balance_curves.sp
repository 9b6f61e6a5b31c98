* balance curves deck
* ==========================================================================
* balance_curves.sp  loop half curves and VDDL inverter sweeps
* ==========================================================================

.include @HEADER@
.include @NETLIST@

* --------------------------------------------------------------------------
* Loop half curves
* --------------------------------------------------------------------------

* latch_r is held low with equal inputs, so DA and DB charge to VDDL and
* MP7 and MP8 are off. Xp gives outp against a held outn, and Xn outn
* against a held outp. With one output of each core held, every point of
* the sweep is stable and no nodeset is needed.
Vddl  vddl    0 @VDD@
Vddh  vddh    0 @VDDH@
Vin   in      0 0.2
Vrst  latch_r 0 0
Vheld held    0 0

Xp    in in in in latch_r outp held vddl 0 lg_core
Xn    in in in in latch_r held outn vddl 0 lg_core

* --------------------------------------------------------------------------
* VDDL inverters
* --------------------------------------------------------------------------

* Each shifter has one input on the held level and the other low
Xsp   held 0    qp qbp vddl vddh 0 lg_shifter
Xsn   0    held qn qbn vddl vddh 0 lg_shifter

* --------------------------------------------------------------------------
* Sweep
* --------------------------------------------------------------------------

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
dc Vheld 0 @VDD@ 0.5m
wrdata @CURVES@ v(outp) v(outn) v(xsp.opb) v(xsn.onb)
.endc
.end
