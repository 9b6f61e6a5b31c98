# ==========================================================================
# offset.test  offset bench records, replay and log checks
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches offset.tcl]

set bracket $::riel::offset::bracket
set width   [expr {2.0 * $bracket / 2 ** $::riel::offset::steps}]

# --------------------------------------------------------------------------
# Records of an ideal comparator
# --------------------------------------------------------------------------

# The records that the control script prints for a comparator whose
# threshold at each tap is given, as ngspice prints them (six digits).
proc ideal_tap {tap threshold} {
    set low [expr {-$::bracket}]
    set high $::bracket
    set side -1
    set text ""
    for {set step 0} {$step < $::riel::offset::steps} {incr step} {
        set probe [expr {($low + $high) / 2.0}]
        set pre [expr {$probe + $side * $::riel::offset::pre}]
        set pre_q [expr {$pre > $threshold}]
        set q [expr {$probe > $threshold}]
        append text [format "@bisect tap=%s probe=%.6g pre=%.6g pre_q=%d pre_qb=%d q=%d qb=%d\n" \
                $tap $probe $pre $pre_q [expr {!$pre_q}] $q [expr {!$q}]]
        if {$q} { set high $probe } else { set low $probe }
        set side [expr {-$side}]
    }
    set middle [expr {($low + $high) / 2.0}]
    set margin [expr {$high - $low + $::riel::offset::confirm_relative * abs($middle)}]
    foreach name {high low} sense {1 -1} {
        set input [expr {$middle + $sense * $margin}]
        set pre [expr {$middle - $sense * ($margin + $::riel::offset::pre)}]
        set pre_q [expr {$pre > $threshold}]
        set q [expr {$input > $threshold}]
        append text [format "@confirm tap=%s side=%s input=%.6g pre=%.6g pre_q=%d pre_qb=%d q=%d qb=%d\n" \
                $tap $name $input $pre $pre_q [expr {!$pre_q}] $q [expr {!$q}]]
    }
    append text [format "@threshold tap=%s low=%.6g high=%.6g misplaced=0\n" $tap $low $high]
    return $text
}

proc ideal {centre top bottom} {
    return "[ideal_tap centre $centre][ideal_tap top $top][ideal_tap bottom $bottom]@done\n"
}

# A text with one confirmation record changed
proc confirm_changed {text tap side pattern replacement} {
    set line [lindex [regexp -all -inline -line "^@confirm tap=$tap side=$side .*\$" $text] 0]
    return [string map [list $line [regsub $pattern $line $replacement]] $text]
}

# The first line of a text that matches a pattern, replaced
proc replace_line {text pattern replacement} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} { error "no line matches $pattern" }
    return [join [lreplace $lines $index $index $replacement] \n]
}

proc within {figures name value tolerance} {
    expr {abs([dict get $figures $name] - $value) <= $tolerance}
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

test figures-1 {thresholds of both signs come back in millivolts at their taps} -body {
    set figures [::riel::offset::figures [ideal -0.0213 0.0127 0.0004]]
    list [dict keys $figures] [within $figures offset_mv -21.3 [expr {500 * $width}]] \
            [within $figures offset_top_mv 12.7 [expr {500 * $width}]] \
            [within $figures offset_bottom_mv 0.4 [expr {500 * $width}]]
} -result {{offset_mv offset_top_mv offset_bottom_mv} 1 1 1}

test figures-2 {the taps are not swapped when the larger threshold comes first} -body {
    set figures [::riel::offset::figures [ideal 0.030 -0.020 0.010]]
    list [within $figures offset_mv 30 0.05] [within $figures offset_top_mv -20 0.05] \
            [within $figures offset_bottom_mv 10 0.05]
} -result {1 1 1}

test figures-3 {the names follow the taps when the taps run in another order} -body {
    set saved $::riel::offset::taps
    set ::riel::offset::taps {bottom -0.375 top 0.375 centre 0.0}
    set text "[ideal_tap bottom -0.026][ideal_tap top -0.021][ideal_tap centre -0.017]@done\n"
    set code [catch {::riel::offset::figures $text} figures]
    set ::riel::offset::taps $saved
    list $code [within $figures offset_mv -17 0.05] [within $figures offset_top_mv -21 0.05] \
            [within $figures offset_bottom_mv -26 0.05]
} -result {0 1 1 1}

test figures-4 {a tap without a figure name fails} -body {
    set saved $::riel::offset::taps
    set ::riel::offset::taps {centre 0.0 top 0.375 middle 0.1}
    set code [catch {::riel::offset::figures "[ideal 0 0 0][ideal_tap middle 0]"} message]
    set ::riel::offset::taps $saved
    list $code $message
} -result {1 {riel: tap middle has no figure name}}

# --------------------------------------------------------------------------
# Confirmations
# --------------------------------------------------------------------------

test confirm-1 {an input above the threshold that keeps the low decision fails} -body {
    ::riel::offset::figures [confirm_changed [ideal 0.0003 0 0] centre high {q=1 qb=0} {q=0 qb=1}]
} -returnCodes error -match glob -result {*at tap centre, 0.071 mV above the threshold held the earlier decision*}

test confirm-2 {an input below a large threshold that keeps the high decision fails} -body {
    ::riel::offset::figures [confirm_changed [ideal 0 0 -0.0251] bottom low {q=0 qb=1} {q=1 qb=0}]
} -returnCodes error -match glob -result {*at tap bottom, 0.815 mV below the threshold held the earlier decision*}

test confirm-3 {a confirmation closer to the threshold than its margin fails} -body {
    set text [ideal 0.0003 0 0]
    set line [lindex [regexp -all -inline -line {^@confirm tap=centre side=high .*$} $text] 0]
    regexp {input=(\S+) pre=(\S+)} $line -> input pre
    set closer [format %.6g [expr {$input - 0.00002}]]
    set earlier [format %.6g [expr {$pre - 0.00002}]]
    ::riel::offset::figures [confirm_changed $text centre high {input=\S+ pre=\S+} "input=$closer pre=$earlier"]
} -returnCodes error -match glob -result {*the high confirmation at tap centre ran at*}

test confirm-4 {a confirmation whose earlier decision had the same sign fails} -body {
    ::riel::offset::figures [confirm_changed [ideal 0 0.02 0] top low {pre_q=\d pre_qb=\d} {pre_q=0 pre_qb=1}]
} -returnCodes error -match glob -result {*the decision before the low confirmation at tap top went the wrong way*}

test confirm-5 {a tap with one confirmation fails} -body {
    set text [ideal 0 0.02 0]
    set line [lindex [regexp -all -inline -line {^@confirm tap=top side=low .*$} $text] 0]
    ::riel::offset::figures [string map [list "$line\n" ""] $text]
} -returnCodes error -match glob -result {*tap top has 1 confirmations where 2 were run*}

test confirm-6 {two high confirmations at one tap fail} -body {
    ::riel::offset::figures [confirm_changed [ideal 0 0 0] centre low {side=low} {side=high}]
} -returnCodes error -match glob -result {*two high confirmations at tap centre*}

# --------------------------------------------------------------------------
# Bracket ends
# --------------------------------------------------------------------------

test edge-1 {a threshold in the second interval from the low end is reported} -body {
    set threshold [expr {-$bracket + 1.5 * $width}]
    set figures [::riel::offset::figures [ideal $threshold 0 0]]
    within $figures offset_mv [expr {1e3 * $threshold}] [expr {1e3 * $width}]
} -result 1

test edge-2 {a threshold in the last interval at the low end fails} -body {
    ::riel::offset::figures [ideal [expr {-$bracket + 0.5 * $width}] 0 0]
} -returnCodes error -match glob -result {*tap centre lies at the end of the bracket*}

test edge-3 {a threshold beyond the high end fails} -body {
    ::riel::offset::figures [ideal 0 [expr {$bracket + 0.1}] 0]
} -returnCodes error -match glob -result {*tap top lies at the end of the bracket*}

test edge-4 {a threshold in the second interval from the high end is reported} -body {
    set threshold [expr {$bracket - 1.5 * $width}]
    set figures [::riel::offset::figures [ideal 0 0 $threshold]]
    within $figures offset_bottom_mv [expr {1e3 * $threshold}] [expr {1e3 * $width}]
} -result 1

# --------------------------------------------------------------------------
# Decisions
# --------------------------------------------------------------------------

test decision-1 {a probe with q and qb both low fails} -body {
    set text [ideal 0.001 0 0]
    set line [lindex [regexp -all -inline -line {^@bisect tap=centre .*$} $text] 9]
    ::riel::offset::figures [string map [list $line [regsub {q=\d qb=\d$} $line {q=0 qb=0}]] $text]
} -returnCodes error -match glob -result {*captured no decision*}

test decision-2 {a probe at the undefined level fails} -body {
    set text [ideal 0.001 0 0]
    ::riel::offset::figures [replace_line $text {^@bisect tap=bottom} \
            [regsub {q=\d qb=\d$} [lindex [regexp -inline -line {^@bisect tap=bottom .*$} $text] 0] {q=0.5 qb=0.5}]]
} -returnCodes error -match glob -result {*captured no decision*}

# The record of the last centre probe with its earlier decision moved to
# a given distance from the threshold and read high
proc moved_decision {threshold distance} {
    set text [ideal $threshold 0 0]
    set line [lindex [regexp -all -inline -line {^@bisect tap=centre .*$} $text] end]
    set input [format %.6g [expr {$threshold + $distance}]]
    set changed [regsub {pre=\S+ pre_q=\S+ pre_qb=\S+} $line "pre=$input pre_q=1 pre_qb=0"]
    return [string map [list $line $changed] $text]
}

test decision-3 {an earlier decision 10.2 mV below the threshold read high fails} -body {
    ::riel::offset::figures [moved_decision 0.001 -0.0102]
} -returnCodes error -match glob -result {*went the wrong way*}

test decision-4 {an earlier decision 9.8 mV below the threshold read high is let pass} -body {
    set figures [::riel::offset::figures [moved_decision 0.001 -0.0098]]
    within $figures offset_mv 1.0 [expr {1e3 * $width}]
} -result 1

test decision-5 {an earlier decision 20 mV above the threshold read low fails} -body {
    set text [ideal -0.001 0 0]
    set lines [regexp -all -inline -line {^@bisect tap=centre .*$} $text]
    set line [lindex $lines end]
    regexp {pre=(\S+)} $line -> pre
    if {$pre < -0.001} { set line [lindex $lines end-1] }
    ::riel::offset::figures [string map [list $line [regsub {pre_q=1 pre_qb=0} $line {pre_q=0 pre_qb=1}]] $text]
} -returnCodes error -match glob -result {*went the wrong way*}

# --------------------------------------------------------------------------
# Replay
# --------------------------------------------------------------------------

test replay-1 {a probe that is not the middle of its interval fails} -body {
    set text [ideal 0.01 0 0]
    set line [lindex [regexp -all -inline -line {^@bisect tap=centre .*$} $text] 3]
    ::riel::offset::figures [string map [list $line [regsub {probe=(\S+)} $line {probe=0.123}]] $text]
} -returnCodes error -match glob -result {*is not the middle of its interval*}

test replay-2 {a threshold record that disagrees with the probes fails} -body {
    set text [ideal 0.01 0 0]
    ::riel::offset::figures [replace_line $text {^@threshold tap=top} "@threshold tap=top low=0.0001 high=0.00015 misplaced=0"]
} -returnCodes error -match glob -result {*tap top gives low*}

test replay-4 {a stop outside the reset phase fails} -body {
    set text [ideal 0.01 0 0]
    ::riel::offset::figures [string map {"misplaced=0" "misplaced=1"} $text]
} -returnCodes error -match glob -result {*1 stops at tap centre fell outside the reset phase*}

test replay-5 {a threshold record without the misplaced count fails} -body {
    set text [ideal 0.01 0 0]
    set line [lindex [regexp -all -inline -line {^@threshold tap=bottom .*$} $text] 0]
    ::riel::offset::figures [string map [list $line [regsub { misplaced=0} $line {}]] $text]
} -returnCodes error -match glob -result {*tap bottom has no misplaced count*}

test replay-3 {a tap with one probe missing fails} -body {
    set text [ideal 0.01 0 0]
    set line [lindex [regexp -all -inline -line {^@bisect tap=top .*$} $text] 0]
    ::riel::offset::figures [string map [list "$line\n" ""] $text]
} -returnCodes error -match glob -result {*tap top has 9 probes where 10 were run*}

# --------------------------------------------------------------------------
# Missing and garbled output
# --------------------------------------------------------------------------

test garbled-1 {a run without the bottom tap fails} -body {
    ::riel::offset::figures "[ideal_tap centre 0][ideal_tap top 0]@done\n"
} -returnCodes error -match glob -result {*no threshold for tap bottom*}

test garbled-2 {records for a tap that was not searched fail} -body {
    ::riel::offset::figures "[ideal 0 0 0][ideal_tap middle 0]"
} -returnCodes error -match glob -result {*not searched*}

test garbled-8 {a tap with probes and no threshold record fails} -body {
    set text [ideal 0.01 0 0]
    set line [lindex [regexp -all -inline -line {^@threshold tap=bottom .*$} $text] 0]
    ::riel::offset::figures [string map [list "$line\n" ""] $text]
} -returnCodes error -result {riel: no threshold for tap bottom}

test garbled-9 {a tap with a threshold record and no probes fails} -body {
    set text [ideal 0.01 0 0]
    foreach line [regexp -all -inline -line {^@bisect tap=top .*$} $text] {
        set text [string map [list "$line\n" ""] $text]
    }
    ::riel::offset::figures $text
} -returnCodes error -result {riel: no threshold for tap top}

test garbled-7 {a confirmation with an unknown side fails} -body {
    ::riel::offset::figures [confirm_changed [ideal 0 0 0] bottom high {side=high} {side=up}]
} -returnCodes error -match glob -result {*a confirmation at tap bottom has side 'up'*}

test garbled-3 {a probe with a level that is not a number fails} -body {
    set text [ideal 0.01 0 0]
    set line [lindex [regexp -all -inline -line {^@bisect tap=centre .*$} $text] 2]
    ::riel::offset::figures [string map [list $line [regsub {qb=\d$} $line {qb=nan}]] $text]
} -returnCodes error -match glob -result {*is not a finite number*}

test garbled-4 {a probe record without its earlier decision fails} -body {
    set text [ideal 0.01 0 0]
    set line [lindex [regexp -all -inline -line {^@bisect tap=top .*$} $text] 2]
    ::riel::offset::figures [string map [list $line [regsub { pre_q=\S+ pre_qb=\S+} $line {}]] $text]
} -returnCodes error -match glob -result {*has no pre_q*}

test garbled-5 {an empty output fails} -body {
    ::riel::offset::figures ""
} -returnCodes error -match glob -result {*no threshold for tap centre*}

test garbled-6 {two threshold records for one tap fail} -body {
    ::riel::offset::figures "[ideal 0 0 0]@threshold tap=top low=0 high=0.0001 misplaced=0\n"
} -returnCodes error -match glob -result {*two threshold records for tap top*}

# --------------------------------------------------------------------------
# Transient stops in the log
# --------------------------------------------------------------------------

set logs [file join $root build tests offset]
file mkdir $logs

proc log_with {stops} {
    set path [file join $::logs stops_$stops.out]
    set channel [open $path w]
    for {set stop 0} {$stop < $stops} {incr stop} {
        puts $channel "doAnalyses: pause requested"
        puts $channel [expr {$stop == 0 ? "tran simulation interrupted" : "simulation interrupted"}]
    }
    puts $channel "@done"
    close $channel
    return $path
}

test stops-1 {the bench sets one stop after power-up and one per decision} -body {
    ::riel::offset::stops
} -result 73

test stops-2 {a log with as many interruptions as stops passes} -body {
    catch {::riel::bench::check_log [log_with 103] 0 "" 103}
} -result 0

test stops-3 {a log with one interruption fewer than the stops fails} -body {
    ::riel::bench::check_log [log_with 102] 0 "" 103
} -returnCodes error -match glob -result {*stopped the transient 102 times where 103 stops were set*}

test stops-4 {a log with one interruption more than the stops fails} -body {
    ::riel::bench::check_log [log_with 104] 0 "" 103
} -returnCodes error -match glob -result {*stopped the transient 104 times where 103 stops were set*}

test stops-5 {an interruption in a deck that sets no stop fails} -body {
    ::riel::bench::check_log [log_with 1] 0 ""
} -returnCodes error -match glob -result {*stopped the transient 1 times where 0 stops were set*}

# --------------------------------------------------------------------------
# Misplaced stops
# --------------------------------------------------------------------------

# One decision of the bench's control script on a stand-in of resistors.
# The transient first stops just after the time given, and the decision
# then sets its stop for 8.5 ns (cycle 2). When the first stop is already
# past 8.5 ns, the decision's stop lands at the next step. Returns the
# misplaced count and the time of the decision's stop less 8.5 ns.
proc decision_stop {name first end} {
    set folder [file join $::logs $name]
    file mkdir $folder
    set deck [string map [list @FIRST@ $first @END@ $end @DECIDE@ [::riel::offset::decide probe]] {* misplaced stops
Vinps inp 0 dc 0
Vinns inn 0 dc 0
Vq    qcap  0 dc 1
Vqb   qbcap 0 dc 0
Rinp  inp   0 1k
Rinn  inn   0 1k
Rq    qcap  0 1k
Rqb   qbcap 0 1k
.control
save v(qcap) v(qbcap)
let period = 4e-9
let cycle = 1
let misplaced = 0
let probe = 1e-3
let stop_at = @FIRST@
stop when time > $&stop_at
tran 2p @END@ 0 50p
@DECIDE@
echo "@threshold tap=stand_in misplaced=$&misplaced now=$&now stop_at=$&stop_at"
echo "@done"
.endc
.end
}]
    set pauses [expr {$end > 8.5e-9 ? 2 : 1}]
    set settings [dict create SIGNOFF_DIR $folder]
    set record [lindex [::riel::measure::records [::riel::bench::run $settings stop.sp $deck $pauses] threshold] 0]
    if {[dict get $record stop_at] != 8.5e-9} { error "the decision's stop is set for [dict get $record stop_at] s" }
    return [list [expr {int([dict get $record misplaced])}] [expr {[dict get $record now] - 8.5e-9}]]
}

test misplaced-1 {a stop just after its time is not counted} -body {
    lassign [decision_stop on_time 4.5e-9 20e-9] misplaced late
    list $misplaced [expr {$late > 0 && $late < 0.1e-9}]
} -result {0 1}

test misplaced-2 {a transient that ends 10 ps before the stop is counted} -body {
    lassign [decision_stop early 4.5e-9 8.49e-9] misplaced late
    list $misplaced [expr {abs($late + 0.01e-9) < 1e-15}]
} -result {1 1}

test misplaced-3 {a stop just over 1 ns late is counted} -body {
    lassign [decision_stop late 9.55e-9 20e-9] misplaced late
    list $misplaced [expr {$late > 1.0e-9 && $late < 1.1e-9}]
} -result {1 1}

test misplaced-4 {a stop just under 1 ns late is not counted} -body {
    lassign [decision_stop just_late 9.45e-9 20e-9] misplaced late
    list $misplaced [expr {$late > 0.9e-9 && $late < 1.0e-9}]
} -result {0 1}

cleanupTests
