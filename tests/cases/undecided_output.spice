* ==========================================================================
* undecided_output.spice  stand-in with both outputs high near threshold
* ==========================================================================

* Test stand-in, never a design. q and qb both stay above VDDH/2 within
* 1 mV of the reference.
.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
Bq  q  vss v = v(vddh, vss) * (0.5 + 0.5 * tanh((v(inp, inn) - v(refp, refn) + 1m) / 1m))
Bqb qb vss v = v(vddh, vss) * (0.5 - 0.5 * tanh((v(inp, inn) - v(refp, refn) - 1m) / 1m))
.ends
