* plain energy deck
* ==========================================================================
* plain_energy.sp  supply energy per decision with a pulse clock
* ==========================================================================

.include @HEADER@
.include @NETLIST@

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------

* The input steps to +1 mV about the threshold in even cycles and to
* -1 mV in odd ones, so q toggles every cycle. Cycles 0 and 1 warm up.
Vddl vddl 0 @VDD@
Vddh vddh 0 @VDDH@
Vclk clk  0 pulse(@VDD@ 0 2n 50p 50p 1.95n 4n)
Vinp inp  0 pwl(@INP@)
Vinn inn  0 pwl(@INN@)
Vrfp refp 0 0.2
Vrfn refn 0 0.2

Cq   q    0 5f
Cqb  qb   0 5f
Xdut inp inn refp refn clk q qb vddl vddh 0 lg_comparator

.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear
.tran 2p 48.3n 0 50p

* --------------------------------------------------------------------------
* Supply charge over cycles 2 to 11
* --------------------------------------------------------------------------

.meas tran charge_low  integ i(vddl) from=8n to=48n
.meas tran charge_high integ i(vddh) from=8n to=48n

* --------------------------------------------------------------------------
* Held q at the end of each measured cycle
* --------------------------------------------------------------------------

.meas tran q_2  find v(q) at=11.99n
.meas tran q_3  find v(q) at=15.99n
.meas tran q_4  find v(q) at=19.99n
.meas tran q_5  find v(q) at=23.99n
.meas tran q_6  find v(q) at=27.99n
.meas tran q_7  find v(q) at=31.99n
.meas tran q_8  find v(q) at=35.99n
.meas tran q_9  find v(q) at=39.99n
.meas tran q_10 find v(q) at=43.99n
.meas tran q_11 find v(q) at=47.99n

.end
