# ==========================================================================
# measure.test  figure extraction for the comparator benches
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib measure.tcl]
namespace import ::riel::measure::*

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# A waveform with q rising and qb falling through VDDH/2 at given times
# after a Latch edge at 10 ns, and the captured levels at 12 ns.
proc wave {q_cross qb_cross captured_q captured_qb {vddh 1.8}} {
    set times {}
    set q {}; set qb {}; set qcap {}; set qbcap {}
    for {set step 0} {$step <= 1300} {incr step} {
        set time [expr {9.0e-9 + $step * 2.5e-12}]
        lappend times $time
        lappend q [ramp $time $q_cross $vddh 1]
        lappend qb [ramp $time $qb_cross $vddh -1]
        lappend qcap [expr {$time > 12.01e-9 ? $captured_q : 1 - $captured_q}]
        lappend qbcap [expr {$time > 12.01e-9 ? $captured_qb : 1 - $captured_qb}]
    }
    return [dict create time $times q $q qb $qb qcap $qcap qbcap $qbcap]
}

# 20 ps linear edge centred on the crossing, or a flat level with none
proc ramp {time cross vddh direction} {
    set start [expr {$direction > 0 ? 0.0 : $vddh}]
    if {$cross eq ""} { return $start }
    set at [expr {10e-9 + $cross}]
    set fraction [expr {min(1.0, max(0.0, ($time - $at) / 20e-12 + 0.5))}]
    return [expr {$direction > 0 ? $vddh * $fraction : $vddh * (1.0 - $fraction)}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# --------------------------------------------------------------------------
# Numbers and records
# --------------------------------------------------------------------------

test number-1 {a plain number passes} -body {
    number 1.5e-3 x
} -result 0.0015

test number-2 {nan fails} -body {
    number nan x
} -returnCodes error -match glob -result {*not a finite number*}

test number-3 {a word fails} -body {
    number abc x
} -returnCodes error -match glob -result {*not a finite number*}

test number-4 {an empty value fails} -body {
    number "" x
} -returnCodes error -match glob -result {*not a finite number*}

test records-1 {records of one kind are read} -body {
    records "noise\n@point tap=top sign=-1\n@bisect mid=0\n@point tap=centre sign=1" point
} -result {{tap top sign -1} {tap centre sign 1}}

test records-2 {a garbled record fails} -body {
    records "@point tap=top sign" point
} -returnCodes error -match glob -result {*garbled record*}

test records-3 {a misspelt kind fails while another kind is read} -body {
    records "@thresh0ld tap=centre offset=1e-5\n@point tap=top sign=1" point
} -returnCodes error -match glob -result {*garbled record '@thresh0ld*}

test records-4 {a bare @ line fails} -body {
    records "@\n@done" done
} -returnCodes error -match glob -result {*garbled record*}

test records-5 {a repeated key fails} -body {
    records "@point tap=top tap=centre" point
} -returnCodes error -match glob -result {*garbled record*}

test records-6 {asking for an unknown kind fails} -body {
    records "@done" dne
} -returnCodes error -match glob -result {*unknown record kind*}

# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

test wrdata-1 {columns are read} -setup {
    set path [write_file [makeFile {} wave1.txt] " 0 1 0 2\n 1e-9 3 1e-9 4\n"]
} -body {
    read_wrdata $path {a b}
} -result {time {0.0 1e-9} a {1.0 3.0} b {2.0 4.0}}

test wrdata-2 {a missing file fails} -body {
    read_wrdata /nonexistent/wave.txt {a}
} -returnCodes error -match glob -result {*waveform file missing*}

test wrdata-3 {a short line fails} -setup {
    set path [write_file [makeFile {} wave2.txt] " 0 1 0 2\n 1e-9 3\n"]
} -body {
    read_wrdata $path {a b}
} -returnCodes error -match glob -result {*garbled line*}

test wrdata-4 {a non-numeric value fails} -setup {
    set path [write_file [makeFile {} wave3.txt] " 0 1\n 1e-9 nan\n"]
} -body {
    read_wrdata $path {a}
} -returnCodes error -match glob -result {*not a finite number*}

test wrdata-5 {an empty file fails} -setup {
    set path [write_file [makeFile {} wave4.txt] ""]
} -body {
    read_wrdata $path {a}
} -returnCodes error -match glob -result {*holds 0 rows*}

# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------

test crossing-1 {the last of two crossings is taken} -body {
    format %.3g [last_crossing {0 1 2 3 4} {0 1 0 1 1} 0.5 0 4]
} -result 2.5

test crossing-2 {no crossing gives an empty result} -body {
    last_crossing {0 1 2} {0 0.2 0.4} 0.5 0 2
} -result {}

test crossing-4 {the first of two crossings is taken} -body {
    format %.3g [first_crossing {0 1 2 3 4} {0 1 0 1 1} 0.5 0 4]
} -result 0.5

test crossing-5 {unequal time and value lists fail} -body {
    last_crossing {0 1 2} {0 1} 0.5 0 2
} -returnCodes error -match glob -result {*differ in length*}

test crossing-3 {a crossing before the window is ignored} -body {
    last_crossing {0 1 2 3} {0 1 1 1} 0.5 1.5 3
} -result {}

# In the next two cases the segment of the crossing overlaps the window,
# so only the crossing time itself decides.
test crossing-6 {a crossing just before the window start is ignored} -body {
    crossings {0 1 2 3} {0 1 1 1} 0.5 0.51 3
} -result {}

test crossing-7 {a crossing just after the window end is ignored} -body {
    crossings {0 1 2} {0 0 1} 0.5 0 1.49
} -result {}

test crossing-8 {crossings on both window ends count} -body {
    crossings {0 1 2} {0 1 0} 0.5 0.5 1.5
} -result {0.5 1.5}

# --------------------------------------------------------------------------
# One decision
# --------------------------------------------------------------------------

test decision-1 {q later than qb: the q crossing is taken} -body {
    set result [decision [wave 1.30e-9 1.10e-9 1 0] 1.8 1 10e-9]
    format "%d %.3f" [dict get $result resolved] [expr {[dict get $result time] * 1e9}]
} -result {1 1.300}

test decision-2 {qb later than q: the qb crossing is taken} -body {
    set result [decision [wave 1.10e-9 1.30e-9 1 0] 1.8 1 10e-9]
    format "%d %.3f" [dict get $result resolved] [expr {[dict get $result time] * 1e9}]
} -result {1 1.300}

test decision-3 {q and qb captured both high is not resolved} -body {
    dict get [decision [wave 1.1e-9 "" 1 1] 1.8 1 10e-9] resolved
} -result 0

test decision-4 {the wrong sense is not resolved} -body {
    dict get [decision [wave 1.1e-9 1.2e-9 1 0] 1.8 -1 10e-9] resolved
} -result 0

test decision-5 {a captured decision without an output change fails} -body {
    decision [wave "" "" 1 0] 1.8 1 10e-9
} -returnCodes error -match glob -result {*did not both change*}

# The captured levels below are correct in both cases, so only the time
# of the later crossing decides.
test decision-6 {a crossing 5 ps past the window does not count} -body {
    dict get [decision [wave 2.005e-9 1.1e-9 1 0] 1.8 1 10e-9] resolved
} -result 0

test decision-7 {a crossing 5 ps inside the window counts} -body {
    set result [decision [wave 1.995e-9 1.1e-9 1 0] 1.8 1 10e-9]
    format "%d %.3f" [dict get $result resolved] [expr {[dict get $result time] * 1e9}]
} -result {1 1.995}

test decision-8 {a late qb crossing counts against the window too} -body {
    dict get [decision [wave 1.1e-9 2.005e-9 1 0] 1.8 1 10e-9] resolved
} -result 0

test decision-9 {a captured decision with q alone changed fails} -body {
    decision [wave 1.1e-9 "" 1 0] 1.8 1 10e-9
} -returnCodes error -match glob -result {*did not both change*}

test decision-10 {a captured decision with qb alone changed fails} -body {
    decision [wave "" 1.1e-9 1 0] 1.8 1 10e-9
} -returnCodes error -match glob -result {*did not both change*}

# The outputs settle at 1.75 V and 0.04 V, q high in the first case and
# low in the second.
proc settled {wave} {
    foreach name {q qb} {
        dict set wave $name [lmap value [dict get $wave $name] {expr {0.04 + $value * 1.71 / 1.8}}]
    }
    return $wave
}

proc swapped {wave} {
    return [dict replace $wave q [dict get $wave qb] qb [dict get $wave q] \
            qcap [dict get $wave qbcap] qbcap [dict get $wave qcap]]
}

test decision-11 {the high and low levels at the window end, in both orders} -body {
    set rising  [decision [settled [wave 1.1e-9 1.2e-9 1 0]] 1.8 1 10e-9]
    set falling [decision [swapped [settled [wave 1.1e-9 1.2e-9 1 0]]] 1.8 -1 10e-9]
    lmap result [list $rising $falling] {
        format "%d %.2f %.2f" [dict get $result resolved] [dict get $result high] [dict get $result low]
    }
} -result {{1 1.75 0.04} {1 1.75 0.04}}

# --------------------------------------------------------------------------
# Regeneration time constant
# --------------------------------------------------------------------------

# t = t0 + tau ln(1 mV / v) with tau = 50 ps
proc linear_points {tau {bend 1.0}} {
    set points {}
    foreach input {1e-3 1e-4 1e-5} scale [list 1.0 1.0 $bend] {
        lappend points [list $input [expr {1.0e-9 + $tau * $scale * log(1e-3 / $input)}]]
    }
    return $points
}

test tau-1 {tau of a linear set is recovered} -body {
    format %.2f [expr {[tau [linear_points 50e-12]] * 1e12}]
} -result 50.00

test tau-2 {order of points does not matter} -body {
    format %.2f [expr {[tau [lreverse [linear_points 50e-12]]] * 1e12}]
} -result 50.00

# The second segment slope is tau * (2 * bend - 1).
test tau-3 {segments 27 % apart fail the 25 % linearity limit} -body {
    tau [linear_points 50e-12 1.19]
} -returnCodes error -match glob -result {*not linear*}

test tau-4 {segments 23 % apart pass} -body {
    expr {[tau [linear_points 50e-12 1.15]] > 0}
} -result 1

test tau-5 {a falling decision time fails} -body {
    tau {{1e-3 1.2e-9} {1e-4 1.1e-9} {1e-5 1.0e-9}}
} -returnCodes error -match glob -result {*does not grow*}

test tau-6 {two points are not enough} -body {
    tau {{1e-3 1.2e-9} {1e-4 1.3e-9}}
} -returnCodes error -match glob -result {*needs three*}

test tau-7 {a zero input fails} -body {
    tau {{1e-3 1.2e-9} {1e-4 1.3e-9} {0 1.4e-9}}
} -returnCodes error -match glob -result {*must be positive and distinct*}

test tau-8 {a negative input fails} -body {
    tau {{1e-3 1.2e-9} {1e-4 1.3e-9} {-1e-5 1.4e-9}}
} -returnCodes error -match glob -result {*must be positive and distinct*}

test tau-9 {a repeated input fails} -body {
    tau {{1e-3 1.2e-9} {1e-3 1.2e-9} {1e-4 1.3e-9}}
} -returnCodes error -match glob -result {*must be positive and distinct*}

test tau-10 {a smallest input of 1 nV is still used} -body {
    set points [lrange [linear_points 50e-12] 0 1]
    lappend points [list 1e-9 [expr {1.0e-9 + 50e-12 * log(1e-3 / 1e-9)}]]
    format %.2f [expr {[tau $points] * 1e12}]
} -result 50.00

# --------------------------------------------------------------------------
# Error rate, Eq 4.6
# --------------------------------------------------------------------------

# Hand value: 62 * 10 uV / 0.8 * exp(-(2.0 - 1.5) ns / 50 ps) = 3.518e-8
test rate-1 {Eq 4.6 matches the hand value} -body {
    format %.4g [error_rate 50e-12 1e-5 1.5e-9]
} -result 3.518e-08

test rate-2 {an input resolved after the window fails} -body {
    error_rate 50e-12 1e-5 2.001e-9
} -returnCodes error -match glob -result {*after the window*}

test rate-3 {the bound for 10 uV is 7.75e-4} -body {
    format %.4g [error_bound 1e-5]
} -result 0.000775

test rate-4 {a zero tau fails} -body {
    error_rate 0 1e-5 1.5e-9
} -returnCodes error -match glob -result {*tau must be positive*}

# --------------------------------------------------------------------------
# Worst of several
# --------------------------------------------------------------------------

test worst-1 {greatest, larger first} -body { worst {3 2} max } -result 3.0
test worst-2 {greatest, larger last}  -body { worst {2 3} max } -result 3.0
test worst-3 {least, smaller first}   -body { worst {2 3} min } -result 2.0
test worst-4 {least, smaller last}    -body { worst {3 2} min } -result 2.0
test worst-5 {no values fail} -body {
    worst {} max
} -returnCodes error -match glob -result {*no values*}
test worst-6 {a garbled value fails} -body {
    worst {1 x} max
} -returnCodes error -match glob -result {*not a finite number*}

# --------------------------------------------------------------------------
# Growth of the output difference
# --------------------------------------------------------------------------

proc exponential {tau} {
    set times {}; set a {}; set b {}
    for {set step 0} {$step < 400} {incr step} {
        set time [expr {$step * 1e-12}]
        set difference [expr {1e-6 * exp($time / $tau)}]
        lappend times $time
        lappend a [expr {0.8 + $difference / 2}]
        lappend b [expr {0.8 - $difference / 2}]
    }
    return [list $times $a $b]
}

test growth-1 {a 40 ps exponential is recovered} -body {
    lassign [exponential 40e-12] times a b
    format %.2f [expr {1e12 * [growth_tau $times $a $b 1e-4 1e-2 0]}]
} -result 40.00

test growth-2 {sides swapped give the same tau} -body {
    lassign [exponential 40e-12] times a b
    format %.2f [expr {1e12 * [growth_tau $times $b $a 1e-4 1e-2 0]}]
} -result 40.00

test growth-3 {a window the difference never reaches fails} -body {
    lassign [exponential 40e-12] times a b
    growth_tau $times $a $b 10 20 0
} -returnCodes error -match glob -result {*only 0 samples*}

cleanupTests
