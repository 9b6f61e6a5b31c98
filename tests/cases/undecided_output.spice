* ==========================================================================
* undecided_output.spice  stand-in with both outputs high near threshold
* ==========================================================================

* q and qb are both above VDDH/2 while the input lies within 1 mV of
* the reference, as a capture that never decides. It is a test stand-in,
* never a design.
.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
Bq  q  vss v = v(vddh, vss) * (0.5 + 0.5 * tanh((v(inp, inn) - v(refp, refn) + 1m) / 1m))
Bqb qb vss v = v(vddh, vss) * (0.5 - 0.5 * tanh((v(inp, inn) - v(refp, refn) - 1m) / 1m))
.ends
