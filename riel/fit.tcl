# ==========================================================================
# fit.tcl  threshold extraction and Pelgrom fits
# ==========================================================================

namespace eval ::riel::fit {
    # Each fit needs this many areas, and each area this many pairs
    variable fit_areas     3
    variable second_areas  2
    variable least_pairs   50

    # A second method agrees when the two figures are within a factor of
    # 1.5, which still catches a factor of two either way.
    variable agreement     1.5

    # 97.5 % point of the normal distribution
    variable z975          1.959964
}

# --------------------------------------------------------------------------
# Threshold and current factor of one device
# --------------------------------------------------------------------------

# Linear extrapolation at the largest transconductance of a sweep taken
# at a small drain voltage. The gate voltages and currents are
# magnitudes, the gate voltage rising. Returns the threshold and the
# largest transconductance over the drain voltage (beta).
proc ::riel::fit::extrapolated {gate current drain} {
    set count [llength $gate]
    if {$count < 5 || [llength $current] != $count} {
        error "riel: sweep of [llength $current] currents on $count gate steps is too short"
    }
    set drain [::riel::number $drain "drain voltage"]
    if {$drain <= 0} { error "riel: drain voltage $drain is not positive" }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $gate $index] <= [lindex $gate [expr {$index - 1}]]} {
            error "riel: gate sweep does not rise at step $index"
        }
    }

    # slope by central differences, largest one refined by a parabola
    set best 1
    set best_slope -Inf
    set slopes {}
    for {set index 1} {$index < $count - 1} {incr index} {
        set slope [expr {([lindex $current [expr {$index + 1}]] - [lindex $current [expr {$index - 1}]])
                / ([lindex $gate [expr {$index + 1}]] - [lindex $gate [expr {$index - 1}]])}]
        lappend slopes $slope
        if {$slope > $best_slope} {
            set best_slope $slope
            set best $index
        }
    }
    if {$best == 1 || $best == $count - 2} {
        error "riel: largest transconductance at the end of the sweep (step $best of $count)"
    }
    set before [lindex $slopes [expr {$best - 2}]]
    set after  [lindex $slopes $best]
    set curvature [expr {$before - 2.0 * $best_slope + $after}]
    set shift [expr {$curvature < 0 ? 0.5 * ($before - $after) / $curvature : 0.0}]
    set step [expr {[lindex $gate [expr {$best + 1}]] - [lindex $gate $best]}]
    set peak_gate [expr {[lindex $gate $best] + $shift * $step}]
    set peak_slope [expr {$best_slope - 0.25 * ($before - $after) * $shift}]
    set peak_current [value_at $gate $current $peak_gate]
    if {$peak_slope <= 0} { error "riel: the device does not conduct" }
    set threshold [expr {$peak_gate - $peak_current / $peak_slope - $drain / 2.0}]
    return [list $threshold [expr {$peak_slope / $drain}]]
}

# Gate voltage at which the current reaches a level, interpolated on the
# logarithm of the current
proc ::riel::fit::constant_current {gate current level} {
    if {$level <= 0} { error "riel: current level $level is not positive" }
    set count [llength $gate]
    if {$count < 2 || [llength $current] != $count} { error "riel: sweep too short for a constant-current threshold" }
    for {set index 1} {$index < $count} {incr index} {
        set low [lindex $current [expr {$index - 1}]]
        set high [lindex $current $index]
        if {$low > 0 && $high > 0 && $low < $level && $high >= $level} {
            set fraction [expr {(log($level) - log($low)) / (log($high) - log($low))}]
            set start [lindex $gate [expr {$index - 1}]]
            return [expr {$start + $fraction * ([lindex $gate $index] - $start)}]
        }
    }
    error "riel: the current never reaches [format %.3g $level] A in the sweep"
}

proc ::riel::fit::value_at {xs ys x} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set left [lindex $xs [expr {$index - 1}]]
        set right [lindex $xs $index]
        if {$x >= $left && $x <= $right} {
            set fraction [expr {($x - $left) / ($right - $left)}]
            set start [lindex $ys [expr {$index - 1}]]
            return [expr {$start + $fraction * ([lindex $ys $index] - $start)}]
        }
    }
    error "riel: $x lies outside the sweep"
}

# --------------------------------------------------------------------------
# Statistics
# --------------------------------------------------------------------------

proc ::riel::fit::mean {values} {
    if {[llength $values] == 0} { error "riel: mean of no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation
proc ::riel::fit::sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "riel: standard deviation of $count values" }
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Chi-square quantile (Wilson and Hilferty), good to a fraction of a
# percent from 20 degrees of freedom up
proc ::riel::fit::chi_square {freedom z} {
    set term [expr {2.0 / (9.0 * $freedom)}]
    return [expr {$freedom * (1.0 - $term + $z * sqrt($term)) ** 3}]
}

# --------------------------------------------------------------------------
# Pelgrom fit (Eq 4.1 and Eq 4.2)
# --------------------------------------------------------------------------

# Fit sigma = A / sqrt(W L) to per-area sigmas of pair differences. Each
# area is a list of area (um^2), sigma and pair count. The estimate pools
# the variances weighted by their degrees of freedom, and the interval
# is the 95 % chi-square interval of that pool.
proc ::riel::fit::pelgrom {areas least_areas} {
    variable least_pairs
    variable z975
    if {[llength $areas] < $least_areas} {
        error "riel: a fit on [llength $areas] areas, where $least_areas are needed"
    }
    set seen {}
    set weighted 0.0
    set freedom 0
    foreach entry $areas {
        if {[llength $entry] != 3} { error "riel: garbled fit point '$entry'" }
        lassign $entry area sigma pairs
        ::riel::number $area "area"
        ::riel::number $sigma "sigma"
        if {![string is integer -strict $pairs]} { error "riel: pair count '$pairs' is not a whole number" }
        if {$area <= 0 || $sigma < 0} { error "riel: fit point '$entry' out of range" }
        if {$pairs < $least_pairs} {
            error "riel: area $area um^2 has $pairs pairs, where $least_pairs are needed"
        }
        if {$area in $seen} { error "riel: area $area um^2 appears twice in one fit" }
        lappend seen $area
        set weighted [expr {$weighted + ($pairs - 1) * $sigma ** 2 * $area}]
        incr freedom [expr {$pairs - 1}]
    }
    set coefficient [expr {sqrt($weighted / $freedom)}]
    set low  [expr {sqrt($weighted / [chi_square $freedom $z975])}]
    set high [expr {sqrt($weighted / [chi_square $freedom [expr {-$z975}]])}]
    return [list $coefficient $low $high]
}

# True when two figures of one quantity agree within the factor rule
proc ::riel::fit::agree {first second} {
    variable agreement
    ::riel::number $first "first figure"
    ::riel::number $second "second figure"
    if {$first <= 0 || $second <= 0} { return 0 }
    set ratio [expr {$first / $second}]
    return [expr {$ratio <= $agreement && $ratio >= 1.0 / $agreement}]
}

# Largest and least of a dict of figures: {name value}
proc ::riel::fit::extreme {figures sense} {
    if {[dict size $figures] == 0} { error "riel: no figures to pick from" }
    if {$sense ni {max min}} { error "riel: unknown sense '$sense'" }
    set best_name ""
    dict for {name value} $figures {
        ::riel::number $value $name
        if {$best_name eq ""
                || ($sense eq "max" && $value > $best_value)
                || ($sense eq "min" && $value < $best_value)} {
            set best_name $name
            set best_value $value
        }
    }
    return [list $best_name $best_value]
}
