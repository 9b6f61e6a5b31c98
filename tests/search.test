# ==========================================================================
# search.test  threshold search records, band and stand-in decks
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tests lib simulation.tcl]

# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

# Records of both bisections at one tap for a comparator whose threshold
# is rising after a low decision and falling after a high one.
proc probes {tap rising falling {bracket 0.004} {steps 12}} {
    set text ""
    foreach kind {rising falling} threshold [list $rising $falling] {
        set low [expr {-$bracket}]
        set high $bracket
        for {set step 0} {$step < $steps} {incr step} {
            set probe [expr {($low + $high) / 2.0}]
            set pre [expr {$kind eq "rising" ? $probe - 0.02 : $probe + 0.02}]
            set held [expr {$pre > $threshold}]
            set q [expr {$probe > $threshold}]
            append text [format "@probe tap=%s kind=%s probe=%.8g pre=%.8g pre_q=%d pre_qb=%d q=%d qb=%d\n" \
                    $tap $kind $probe $pre $held [expr {1 - $held}] $q [expr {1 - $q}]]
            if {$q} { set high $probe } else { set low $probe }
        }
    }
    return $text
}

test records-1 {both bisections give the mean, their thresholds, the band and the interval} -body {
    set found [dict get [::riel::bench::thresholds [probes centre 110e-6 90e-6] centre 0.004 12 25e-6 2e-5] centre]
    dict map {key value} $found { format %.4f [expr {$value * 1e6}] }
} -result {threshold 100.5859 rising 110.3516 falling 90.8203 band 19.5312 width 1.9531}

test records-2 {a falling threshold above the rising one gives a negative band} -body {
    set found [::riel::bench::thresholds [probes centre 90e-6 110e-6] centre 0.004 12 25e-6 2e-5]
    format %.1f [expr {[dict get $found centre band] * 1e6}]
} -result -19.5

test records-3 {taps are kept apart} -body {
    set found [::riel::bench::thresholds "[probes centre 1e-4 1e-4][probes top -2e-4 -2e-4]" {centre top} 0.004 12 2e-5 2e-5]
    lmap tap {centre top} { format %.0f [expr {[dict get $found $tap threshold] * 1e6}] }
} -result {101 -200}

test records-4 {a capture with q and qb both high fails} -body {
    set text [probes centre 1e-4 1e-4]
    set text [regsub {(kind=falling probe=\S+ pre=\S+ pre_q=1 pre_qb=0) q=\d qb=\d} $text {\1 q=1 qb=1}]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*undecided capture at falling probe 1 at tap centre*}

test records-5 {a capture with q and qb both low fails} -body {
    set text [regsub {q=1 qb=0} [probes centre 1e-4 1e-4] {q=0 qb=0}]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*undecided capture*}

test records-6 {an undefined capture fails} -body {
    set text [regsub {q=0 qb=1} [probes centre 1e-4 1e-4] {q=0.5 qb=0.5}]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*undecided capture*}

test records-7 {a held decision of the wrong sign before a rising probe fails} -body {
    set text [regsub {pre_q=0 pre_qb=1} [probes centre 1e-4 1e-4] {pre_q=1 pre_qb=0}]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*held decision before rising probe 1*q=1 qb=0*}

test records-8 {a held decision of the wrong sign before a falling probe fails} -body {
    set text [regsub {pre_q=1 pre_qb=0} [probes centre 1e-4 1e-4] {pre_q=0 pre_qb=1}]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*held decision before falling probe 1*}

test records-9 {an undecided held decision fails} -body {
    set text [regsub {pre_q=1 pre_qb=0} [probes centre 1e-4 1e-4] {pre_q=1 pre_qb=1}]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*held decision*}

# In a 0.1 V bracket the second falling probe lies at -50 mV and its held
# input at -30 mV, on the probe's own side of a -5 mV threshold.
test records-22 {a held decision within half the step of the interval is not judged} -body {
    set found [::riel::bench::thresholds [probes centre -5e-3 -5e-3 0.1 12] centre 0.1 12 1e-3 1e-3]
    format %.2f [expr {[dict get $found centre threshold] * 1e3}]
} -result -5.00

# Held decisions that went the wrong way, with the interval [0, 1 mV]
foreach {number kind pre verdict} {
    1 rising  -0.0101 judged
    2 rising  -0.0099 passed
    3 falling  0.0111 judged
    4 falling  0.0109 passed
} {
    test held-$number "a wrong $kind held decision at $pre V is $verdict" -body {
        set want [expr {"$kind" eq "rising" ? "pre_q=1 pre_qb=0" : "pre_q=0 pre_qb=1"}]
        set record [lindex [::riel::measure::records "@probe tap=centre kind=$kind probe=5e-4 pre=$pre $want q=1 qb=0" \
                probe] 0]
        list [catch {::riel::bench::held $record $kind 3 centre 0.0 0.001}]
    } -result [expr {$verdict eq "judged" ? 1 : 0}]
}

test records-10 {a probe off the bisection fails} -body {
    set text [string map {probe=0.002 probe=0.0026} [probes centre 1e-4 1e-4]]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*probe 2 at tap centre lies at 2600.0000 uV*}

test records-11 {a search cut short fails} -body {
    set lines [split [string trim [probes centre 1e-4 1e-4]] \n]
    ::riel::bench::thresholds [join [lreplace $lines end end] \n] centre 0.004 12 2e-5 2e-5
} -returnCodes error -result {riel: the falling search at tap centre has 11 probes, not 12}

test records-12 {a tap with no records fails} -body {
    ::riel::bench::thresholds [probes centre 1e-4 1e-4] {centre top} 0.004 12 2e-5 2e-5
} -returnCodes error -result {riel: the rising search at tap top has 0 probes, not 12}

test records-13 {a record of a tap not searched fails} -body {
    ::riel::bench::thresholds "[probes centre 1e-4 1e-4][probes bottom 0 0]" centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*unknown tap bottom*}

test records-14 {a threshold at the upper edge of the bracket fails} -body {
    ::riel::bench::thresholds [probes centre 0.0045 0.0045] centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*edge of the search*}

test records-15 {a threshold at the lower edge of the bracket fails} -body {
    ::riel::bench::thresholds [probes centre -0.0045 -0.0045] centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*edge of the search*}

test records-19 {a band with its interval just past the limit fails} -body {
    ::riel::bench::thresholds [probes centre 110e-6 90e-6] centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*band at tap centre is 19.531 uV with a 1.953 uV interval*}

test records-20 {the band is judged in both orders} -body {
    ::riel::bench::thresholds [probes centre 90e-6 110e-6] centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*band at tap centre is -19.531 uV*}

# ngspice stops a search whose bisections already lie farther apart than
# the limit allows.
test records-21 {a search stopped with its bisections apart fails on its band} -body {
    set lines [split [string trim [probes centre 0.004 -0.004 0.004 12]] \n]
    set text [join [concat [lrange $lines 0 1] [lrange $lines 12 13]] \n]
    ::riel::bench::thresholds $text centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*band at tap centre is at least 4001.953 uV after 2 probes*}

# The gap between the two bisections' intervals stops a search, never the
# distance between their probes. After the first probe at 0 a rising
# threshold of +0.128 mV and a falling one of -0.067 mV leave intervals
# [0, 4] and [-4, 0] mV, whose probes lie 4 mV apart.
test records-24 {thresholds on either side of the first probe do not stop the search} -body {
    set found [::riel::bench::thresholds [probes centre 0.128e-3 -0.067e-3] centre 0.004 12 2e-3 2e-6]
    format %.1f [expr {[dict get $found centre band] * 1e6}]
} -result 195.3

test records-25 {a search stopped with intervals [2, 4] and [-4, -2] mV fails on its band} -body {
    set lines [split [string trim [probes centre 0.003 -0.003]] \n]
    set text [join [concat [lrange $lines 0 1] [lrange $lines 12 13]] \n]
    ::riel::bench::thresholds $text centre 0.004 12 2e-3 2e-6
} -returnCodes error -match glob -result {*band at tap centre is at least 4001.953 uV after 2 probes*}

test records-16 {a threshold one interval inside the edge stands} -body {
    set found [::riel::bench::thresholds [probes centre 0.00399 0.00399] centre 0.004 12 2e-5 2e-5]
    expr {[dict get $found centre threshold] > 0.0039}
} -result 1

test records-17 {a record without its captures fails} -body {
    ::riel::bench::thresholds [regsub { q=\d qb=\d} [probes centre 1e-4 1e-4] {}] centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*probe record has no q*}

test records-18 {a garbled capture fails} -body {
    ::riel::bench::thresholds [regsub {q=1} [probes centre 1e-4 1e-4] {q=x}] centre 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*not a finite number*}

# --------------------------------------------------------------------------
# Band
# --------------------------------------------------------------------------

test band-1 {a band and interval just under the limit stand} -body {
    ::riel::bench::narrow centre 17.9e-6 2e-6 20e-6 20e-6
} -result {}

test band-2 {a band and interval just past the limit fail} -body {
    ::riel::bench::narrow centre 18.1e-6 2e-6 20e-6 20e-6
} -returnCodes error -match glob -result {*band at tap centre is 18.100 uV with a 2.000 uV interval*}

test band-3 {a negative band counts by its size} -body {
    ::riel::bench::narrow top -18.1e-6 2e-6 20e-6 20e-6
} -returnCodes error -match glob -result {*band at tap top*}

test band-4 {an interval just under its own limit stands with a wide band limit} -body {
    ::riel::bench::narrow centre -100e-6 19.9e-6 2e-3 20e-6
} -result {}

test band-5 {an interval just past its own limit fails} -body {
    ::riel::bench::narrow centre 0 20.1e-6 2e-3 20e-6
} -returnCodes error -match glob -result {*search interval at tap centre is 20.100 uV*}

# --------------------------------------------------------------------------
# Probe clock
# --------------------------------------------------------------------------

# Clock edges of a probe in ns: the power-up and held cycles at the
# operating 4 ns period with 2 ns of reset, then 8 ns of regeneration
test clock-1 {the held cycles keep the operating period and only the probe is stretched} -body {
    regexp {pwl\((.*)\)} [::riel::bench::search_clock 2] -> points
    lmap {start - end -} [lrange $points 2 end] {
        format %.3f/%.3f [expr {[string trimright $start n] - 0.001}] [expr {[string trimright $end n] - 0.051}]
    }
} -result {2.000/2.000 4.000/4.000 6.000/6.000 8.000/8.000 10.000/10.000 18.000/18.000}

test clock-2 {the probe is captured at the end of its stretched phase and the held decision before it} -body {
    regexp -all -inline {at=\S+} [::riel::bench::search_transient 2]
} -result {at=18.15n at=18.15n at=9n at=9n}

# --------------------------------------------------------------------------
# Stand-in decks
# --------------------------------------------------------------------------

test standin-1 {outputs that both stay high within 1 mV of the threshold fail the search} -body {
    ::riel::bench::search [settings [file join $root tests cases undecided_output.spice] undecided] \
            {centre 0} 0.004 12 2e-5 2e-5
} -returnCodes error -match glob -result {*undecided capture at rising probe 1 at tap centre*}

# The shifter flips after 20 mV but holds a 2 mV decision, so the
# bisections part at their second probes and the search stops there.
test standin-2 {a level shifter that cannot flip fails after two probes of each bisection} -body {
    set copy [file join $work weak_shifter source]
    foreach path {cells/sky130/lg_comparator.spice layout/sky130/params.tcl} {
        file mkdir [file dirname [file join $copy $path]]
        file copy -force [file join $root $path] [file join $copy $path]
    }
    exec patch -s -p1 -d $copy < [file join $root tests faults weak_shifter.patch]
    set status [catch {::riel::bench::search [settings [file join $copy cells sky130 lg_comparator.spice] \
            weak_shifter] {centre 0 top 0.375} 0.004 12 2e-3 2e-5} message]
    set output [::riel::bench::check_log [file join $work weak_shifter search.out] 0 ""]
    list $status [string match "*band at tap centre is at least*after 2 probes*" $message] \
            [llength [::riel::measure::records $output probe]]
} -result {1 1 4}

test standin-3 {a limit that is not a number fails before any run} -body {
    ::riel::bench::search [settings $schematic limit] {centre 0} 0.004 12 twenty 2e-5
} -returnCodes error -match glob -result {*search band limit is not a finite number*}

cleanupTests
