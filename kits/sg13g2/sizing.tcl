# ==========================================================================
# sizing.tcl  sg13g2 sizing settings of the comparator
# ==========================================================================

set sizing {}

# --------------------------------------------------------------------------
# Device types
# --------------------------------------------------------------------------

# VDDH is 1.2 V, so the level shifter's VDDH devices are low-voltage
# devices as well.
dict set sizing types {plvt lv_pmos p lv_pmos n lv_nmos}

# --------------------------------------------------------------------------
# Offset budget
# --------------------------------------------------------------------------

# Same reasons as on sky130: two standard errors of a 40-sample sigma,
# a fifth of the variance for the loop, a tenth of the systematic row for
# the capacitance match, and a gain of 10 to the loop.
dict set sizing margin_se    2
dict set sizing loop_share   0.2
dict set sizing match_share  0.1
dict set sizing gain_least   10

# Input widths are rounded up to this step on the common-centroid array.
dict set sizing input_step   0.5
dict set sizing input_w_max  100

# Drain diffusion length of a finger, for the junction estimates
dict set sizing drain_extent 0.31

# --------------------------------------------------------------------------
# Starting sizes  (W and L in um, every device of the role)
# --------------------------------------------------------------------------

# The input length is one that the characterisation tables, so that the
# threshold per corner is measured rather than interpolated. The loop
# devices and their tails are 0.25 um long, because at 0.13 um their
# mismatch alone filled the offset budget at the top tap, where the gain
# to the loop is lowest.
dict set sizing devices {
    clock_p1    {type plvt w 4    l 0.13}
    clock_n1    {type n    w 1    l 0.13}
    clock_p2    {type plvt w 8    l 0.13}
    clock_n2    {type n    w 4    l 0.13}
    tail        {type plvt w 16   l 0.13}
    input       {type plvt w 6    l 0.5}
    neutral     {type plvt w 0.52 l 0.5}
    reset       {type n    w 4    l 0.25}
    hold        {type plvt w 8    l 0.25}
    pullup      {type plvt w 1.5  l 0.25}
    loop        {type n    w 4    l 0.25}
    loop_tail   {type n    w 16   l 0.25}
    shift_in_p  {type plvt w 1    l 0.13}
    shift_in_n  {type n    w 0.7  l 0.13}
    dcvs_n      {type n    w 1    l 0.13}
    dcvs_p      {type p    w 0.3  l 0.13}
    shift_out_p {type p    w 0.5  l 0.13}
    shift_out_n {type n    w 0.3  l 0.13}
}

dict set sizing neutral_ratio 0.088
