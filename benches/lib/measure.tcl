# ==========================================================================
# measure.tcl  figures from ngspice output for the comparator benches
# ==========================================================================

package require Tcl 8.6
namespace eval ::riel::measure {
    namespace export *

    # Eq 4.6 of the reference document: 31 comparators, 0.8 V range
    variable comparators 31
    variable full_scale  0.8
    variable window      2.0e-9

    # record kinds printed by the bench decks
    variable kinds {bisect probe confirm threshold point done balance drive}
}

# --------------------------------------------------------------------------
# Number checks
# --------------------------------------------------------------------------

proc ::riel::measure::number {value what} {
    if {![string is double -strict $value]
            || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "riel: $what is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

# --------------------------------------------------------------------------
# Records printed by the bench decks
# --------------------------------------------------------------------------

# A record line is "@KIND key=value ...". A line that starts with '@' and
# names no known kind is garbled and fails, because a lost record would
# hide a decision.
proc ::riel::measure::records {text kind} {
    variable kinds
    if {$kind ni $kinds} { error "riel: unknown record kind '$kind'" }
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match @* $line]} continue
        set words [split [regsub -all {\s+} $line " "] " "]
        set name [string range [lindex $words 0] 1 end]
        if {$name ni $kinds} { error "riel: garbled record '$line'" }
        if {$name ne $kind} continue
        set record {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
                error "riel: garbled record '$line'"
            }
            if {[dict exists $record $key]} { error "riel: garbled record '$line'" }
            dict set record $key $value
        }
        lappend found $record
    }
    return $found
}

# --------------------------------------------------------------------------
# Waveform files written by wrdata
# --------------------------------------------------------------------------

# wrdata writes a time column before every vector. Returns a dict with
# time and one list per name.
proc ::riel::measure::read_wrdata {path names} {
    if {![file readable $path]} {
        error "riel: waveform file missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [llength $names]
    set table [dict create time {}]
    foreach name $names { dict set table $name {} }
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "riel: garbled line in $path: '$line'"
        }
        dict lappend table time [number [lindex $fields 0] "time in $path"]
        set column 1
        foreach name $names {
            dict lappend table $name [number [lindex $fields $column] "$name in $path"]
            incr column 2
        }
        incr rows
    }
    if {$rows < 2} {
        error "riel: waveform file $path holds $rows rows"
    }
    return $table
}

# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------

# Every crossing of level by y in [from, to], linearly interpolated.
proc ::riel::measure::crossings {times values level from to} {
    if {[llength $times] != [llength $values]} {
        error "riel: time and value lists differ in length"
    }
    set found {}
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time >= $from && $previous_time <= $to
                && ($previous_value < $level) != ($value < $level) && $value != $previous_value} {
            set at [expr {$previous_time + ($level - $previous_value) \
                    * ($time - $previous_time) / ($value - $previous_value)}]
            if {$at >= $from && $at <= $to} { lappend found $at }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# First and last crossing, or "" when there is none
proc ::riel::measure::first_crossing {times values level from to} {
    return [lindex [crossings $times $values $level $from $to] 0]
}

proc ::riel::measure::last_crossing {times values level from to} {
    return [lindex [crossings $times $values $level $from $to] end]
}

# Value of y at time, linearly interpolated.
proc ::riel::measure::value_at {times values at} {
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq "" || $time == $previous_time} { return $value }
            return [expr {$previous_value + ($value - $previous_value) \
                    * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "riel: time $at lies past the end of the waveform"
}

# --------------------------------------------------------------------------
# One timed decision
# --------------------------------------------------------------------------

# The decision time is the later of the last q and qb crossings of VDDH/2
# after the Latch edge, because the falling output waits for the DCVS
# PMOS while the rising one follows the direct pull-down. The decision
# counts only when the captured q and qb are complementary and correct and
# both crossings lie inside the window. Crossings are searched up to the
# reading point so that a late one is seen, not lost.
proc ::riel::measure::decision {wave vddh sign latch_edge} {
    variable window
    set times [dict get $wave time]
    set half [expr {$vddh / 2.0}]
    set end [expr {$latch_edge + $window}]
    set read [expr {$end + 0.15e-9}]
    set q_cross  [last_crossing $times [dict get $wave q]  $half $latch_edge $read]
    set qb_cross [last_crossing $times [dict get $wave qb] $half $latch_edge $read]
    set captured_q  [expr {[value_at $times [dict get $wave qcap]  $read] > 0.5}]
    set captured_qb [expr {[value_at $times [dict get $wave qbcap] $read] > 0.5}]
    set want [expr {$sign > 0 ? 1 : 0}]
    set resolved [expr {$captured_q == $want && $captured_qb == !$want}]
    set result [dict create resolved 0 time ""]
    if {$resolved} {
        if {$q_cross eq "" || $qb_cross eq ""} {
            error "riel: q and qb did not both change after a decision of the opposite sign"
        }
        set time [expr {max($q_cross, $qb_cross) - $latch_edge}]
        if {$time <= $window} {
            dict set result resolved 1
            dict set result time $time
        }
    }
    set q_level  [value_at $times [dict get $wave q]  [expr {$end - 0.01e-9}]]
    set qb_level [value_at $times [dict get $wave qb] [expr {$end - 0.01e-9}]]
    dict set result high [expr {max($q_level, $qb_level)}]
    dict set result low  [expr {min($q_level, $qb_level)}]
    return $result
}

# --------------------------------------------------------------------------
# Regeneration time constant and error rate
# --------------------------------------------------------------------------

# tau is the slope of decision time against ln(1/input). Both segments
# must agree within the tolerance, or the fit is not a regeneration.
proc ::riel::measure::tau {points {tolerance 0.25}} {
    if {[llength $points] < 3} {
        error "riel: tau needs three resolved inputs, got [llength $points]"
    }
    set sorted [lsort -real -decreasing -index 0 $points]
    set slopes {}
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        lassign $a input_a time_a
        lassign $b input_b time_b
        if {$input_a <= 0 || $input_b <= 0 || $input_a == $input_b} {
            error "riel: tau inputs must be positive and distinct"
        }
        lappend slopes [expr {($time_b - $time_a) / log($input_a / $input_b)}]
    }
    foreach slope $slopes {
        if {$slope <= 0} {
            error "riel: decision time does not grow as the input falls (slope $slope)"
        }
    }
    set low  [tcl::mathfunc::min {*}$slopes]
    set high [tcl::mathfunc::max {*}$slopes]
    if {($high - $low) / $high > $tolerance} {
        error "riel: decision time is not linear in ln(input): segment slopes $slopes"
    }

    # least squares over all points
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $sorted {
        lassign $point input time
        set x [expr {-log($input)}]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $time}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $time}]
        incr n
    }
    return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
}

# Eq 4.6 with the input that just resolves at the end of the window,
# extrapolated from an input v that resolved at time t.
proc ::riel::measure::error_rate {tau input time} {
    variable comparators
    variable full_scale
    variable window
    if {$tau <= 0} { error "riel: tau must be positive" }
    if {$input <= 0} { error "riel: input must be positive" }
    if {$time > $window} { error "riel: input resolved after the window" }
    set just [expr {$input * exp(-($window - $time) / $tau)}]
    return [expr {2.0 * $comparators * $just / $full_scale}]
}

# Bound when the smallest input does not resolve: every input below the
# smallest resolved one counts as an error.
proc ::riel::measure::error_bound {input} {
    variable comparators
    variable full_scale
    if {$input <= 0} { error "riel: input must be positive" }
    return [expr {2.0 * $comparators * $input / $full_scale}]
}

# --------------------------------------------------------------------------
# Worst of several taps or signs
# --------------------------------------------------------------------------

proc ::riel::measure::worst {values {sense max}} {
    if {[llength $values] == 0} { error "riel: no values to compare" }
    set checked {}
    foreach value $values { lappend checked [number $value "compared value"] }
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$checked] }
        min { return [tcl::mathfunc::min {*}$checked] }
        default { error "riel: unknown sense '$sense'" }
    }
}

# --------------------------------------------------------------------------
# Growth of the output difference
# --------------------------------------------------------------------------

# Least-squares slope of ln|a - b| against time while |a - b| lies between
# low and high, after the time from. Its inverse is the regeneration time
# constant of the loop at that point of the trajectory.
proc ::riel::measure::growth_tau {times a b low high from} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach time $times first $a second $b {
        if {$time < $from} continue
        set difference [expr {abs($first - $second)}]
        if {$difference > $high} break
        if {$difference < $low} continue
        set y [expr {log($difference)}]
        set sx [expr {$sx + $time}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $time * $time}]; set sxy [expr {$sxy + $time * $y}]
        incr n
    }
    if {$n < 5} {
        error "riel: only $n samples of the output difference lie between $low and $high"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope <= 0} { error "riel: the output difference does not grow" }
    return [expr {1.0 / $slope}]
}
