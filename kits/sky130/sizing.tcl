# ==========================================================================
# sizing.tcl  sky130 sizing settings of the comparator
# ==========================================================================

set sizing {}

# --------------------------------------------------------------------------
# Device types
# --------------------------------------------------------------------------

dict set sizing types {plvt pfet_01v8_lvt p pfet_01v8 n nfet_01v8}

# --------------------------------------------------------------------------
# Offset budget
# --------------------------------------------------------------------------

# The offset rows are judged on one set of 40 samples, whose sigma has a
# standard error of about 11 %. The block is sized for a sigma two
# standard errors under the row, so that a fresh set reads above the row
# in about one case in forty.
dict set sizing margin_se    2

# The loop gets a fifth of the variance. Its devices also set the time
# budget, so they keep their sizes here, and where they take more than
# their share the input devices take less.
dict set sizing loop_share   0.2

# The DA/DB and OUTP/OUTN capacitance match may take a tenth of the
# systematic offset row, because layout asymmetry is not the only
# systematic term.
dict set sizing match_share  0.1

# The loop must see this gain from the input before it decides.
dict set sizing gain_least   10

# Input widths are rounded up to this step on the common-centroid array.
dict set sizing input_step   1.0
dict set sizing input_w_max  100

# Drain diffusion length of a finger, for the junction estimates. The
# sky130 models draw no junction without AD, AS, PD and PS, so the budget's
# netlist is given them from the placement's fingers.
dict set sizing drain_extent 0.29
dict set sizing junctions    1

# --------------------------------------------------------------------------
# Starting sizes  (W and L in um, every device of the role)
# --------------------------------------------------------------------------

# Input and loop areas are set by the offset budget. The others are
# chosen for the time budget and the level shifter.
dict set sizing devices {
    clock_p1    {type plvt w 8    l 0.35}
    clock_n1    {type n    w 2    l 0.15}
    clock_p2    {type plvt w 16   l 0.35}
    clock_n2    {type n    w 8    l 0.15}
    tail        {type plvt w 32   l 0.35}
    input       {type plvt w 30   l 1}
    neutral     {type plvt w 2.64 l 1}
    reset       {type n    w 3    l 0.15}
    hold        {type plvt w 18   l 0.5}
    pullup      {type plvt w 3    l 0.5}
    loop        {type n    w 6    l 0.15}
    loop_tail   {type n    w 32   l 0.25}
    shift_in_p  {type plvt w 2    l 0.35}
    shift_in_n  {type n    w 4.2  l 0.15}
    dcvs_n      {type n    w 2    l 0.15}
    dcvs_p      {type p    w 0.42 l 0.15}
    shift_out_p {type p    w 1    l 0.15}
    shift_out_n {type n    w 0.5  l 0.15}
}

# The neutralisation devices follow the input width at this ratio.
dict set sizing neutral_ratio 0.088

# --------------------------------------------------------------------------
# Adopted sizes
# --------------------------------------------------------------------------

# The offset budget at tt asks for wider input devices than the drawn
# block. Every micrometre of input width costs about 33 fJ per decision
# at ff_hot after extraction, and the 30/1 um inputs already draw 8.3 %
# more than the 25/1 um ones they replaced, so the budget's width would
# add more than a tenth to the energy row, which is missed. The sizing
# stops if the adopted inputs predict an offset above a row.
dict set sizing adopted {
    input   {w 30}
    neutral {w 2.64}
}
dict set sizing adopted_reason {
    {The input devices are adopted at 30/1 um, not at the budget's width. Each}
    {micrometre of input width costs about 33 fJ per decision at ff_hot after}
    {extraction, and the 30/1 um inputs already draw 8.3 % more than the 25/1 um}
    {inputs of the earlier block (2693 against 2487 fJ at ff_hot), so the budget's}
    {width would add more than a tenth to the energy row, which is missed. The}
    {adopted inputs are predicted inside every offset row but above the target}
    {at the outer taps (section 2), and the signed-off block misses the top tap's}
    {row at ss_cold and ss_hot (signoff/pending).}
}
