* plain decision deck
* ==========================================================================
* plain_decision.sp  decision time and held levels with a pulse clock
* ==========================================================================

.include @HEADER@
.include @NETLIST@

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------

* Cycle 0 powers up and is never measured. The +1 mV decision in cycle 2
* follows -20 mV in cycle 1, and the -1 mV decision in cycle 4 follows
* +20 mV in cycle 3. The Latch edge of cycle k is the clk fall k+1.
Vddl vddl 0 @VDD@
Vddh vddh 0 @VDDH@
Vclk clk  0 pulse(@VDD@ 0 2n 50p 50p 1.95n 4n)
Vinp inp  0 pwl(@INP@)
Vinn inn  0 pwl(@INN@)
Vrfp refp 0 @REFP@
Vrfn refn 0 @REFN@

Cq   q    0 5f
Cqb  qb   0 5f
Xdut inp inn refp refn clk q qb vddl vddh 0 lg_comparator

.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear
.tran 2p 20.3n 0 50p

* --------------------------------------------------------------------------
* Decision times
* --------------------------------------------------------------------------

.meas tran q_rise    trig v(clk) val=@VDD_HALF@ fall=3 targ v(q)  val=@VDDH_HALF@ td=10n cross=1
.meas tran qb_fall   trig v(clk) val=@VDD_HALF@ fall=3 targ v(qb) val=@VDDH_HALF@ td=10n cross=1
.meas tran q_fall    trig v(clk) val=@VDD_HALF@ fall=5 targ v(q)  val=@VDDH_HALF@ td=18n cross=1
.meas tran qb_rise   trig v(clk) val=@VDD_HALF@ fall=5 targ v(qb) val=@VDDH_HALF@ td=18n cross=1

* A later crossing in the same regeneration phase would make the first
* one too early. The next crossing of q and qb after cycle 2 must wait
* for the decision of cycle 4, and the last one of the run must be the
* crossing timed in cycle 4.
.meas tran q_next    when v(q)=@VDDH_HALF@  td=10n cross=2
.meas tran qb_next   when v(qb)=@VDDH_HALF@ td=10n cross=2
.meas tran q_last    when v(q)=@VDDH_HALF@  cross=last
.meas tran qb_last   when v(qb)=@VDDH_HALF@ cross=last

* --------------------------------------------------------------------------
* Held levels at the end of each regeneration phase
* --------------------------------------------------------------------------

.meas tran q_1  find v(q)  at=7.99n
.meas tran qb_1 find v(qb) at=7.99n
.meas tran q_2  find v(q)  at=11.99n
.meas tran qb_2 find v(qb) at=11.99n
.meas tran q_3  find v(q)  at=15.99n
.meas tran qb_3 find v(qb) at=15.99n
.meas tran q_4  find v(q)  at=19.99n
.meas tran qb_4 find v(qb) at=19.99n

.end
