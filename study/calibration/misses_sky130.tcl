# ==========================================================================
# misses_sky130.tcl  causes of the sky130 calibration misses
# ==========================================================================

set misses {
    latch_ns    {The wiring table holds latch_r but not clk or the clock buffer's inner node, so the first inverter runs without its wiring. The slow corners show it most.}
    energy_hold_fj    {OUTP and OUTN carry well and junction capacitance in the extraction beyond the table's wiring. On the schematic the branch agrees (57 against 53 fJ).}
    energy_shifter_fj {The level shifter's inner nodes have no entry in the wiring table. On the schematic the branch agrees (44 against 52 fJ).}
    energy_fj   {Extraction adds about 18 % at tt (1691 against 1430 fJ measured on both), and the capacitances per um are characterised at tt and 27 C only, so the fast hot corner reads low.}
    offset_centre_mv {The input devices alone give 2.56 mV at the centre tap at ss_cold on the sign-off samples (study/offset/shares.tcl), against an input share of 3.39 mV from A_VT, which is characterised at 100 nA per square, far below the input devices' current. The prediction errs high.}
    offset_bottom_mv {The bottom tap takes the top tap's prediction, because the block is symmetric, while on the sign-off samples the bottom tap reads 14 to 28 % below the top one. The cause of the centre tap's miss applies as well.}
    error_rate  {Eq 4.6 is exponential in the margin left in the 2.0 ns window, so a 1 mV decision time of the schematic with the wiring table 12 to 18 % short of the extracted one moves the error rate by orders of magnitude.}
}
