# ==========================================================================
# misses_sky130.tcl  causes of the sky130 calibration misses
# ==========================================================================

set misses {
    latch_ns    {The wiring table holds latch_r but not clk or the clock buffer's inner node, so the first inverter runs without its wiring. The slow corners show it most.}
    energy_hold_fj    {OUTP and OUTN carry well and junction capacitance in the extraction beyond the table's wiring. On the schematic the branch agrees (46 against 45 fJ).}
    energy_shifter_fj {The level shifter's inner nodes have no entry in the wiring table. On the schematic the branch agrees (41 against 49 fJ).}
    energy_fj   {Extraction adds about 19 % at tt (1569 against 1318 fJ measured on both), and the capacitances per um are characterised at tt and 27 C only, so the fast hot corner reads low.}
    error_rate  {Eq 4.6 is exponential in the margin left in the 2.0 ns window, so a 1 mV decision time of the schematic with the wiring table 13 to 16 % short of the extracted one moves the error rate by orders of magnitude.}
}
