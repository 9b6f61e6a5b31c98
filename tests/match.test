# ==========================================================================
# match.test  matched-net capacitances from an extracted netlist
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches capacitance_match.tcl]

# DA gets 1 fF + 2 fF + 10 aF = 3.01 fF and DB 1 fF + 2.5 fF = 3.5 fF
set netlist {.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
X0 xcore_da inp xcore_tail vddl sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
C1 xcore_da xcore_db 1f
Cw2 xcore_da vss 2e-15
Cw3 xcore_db vss 2.5e-15
Cw4 xcore_da inp 10a
.ends
}

# Two nets whose capacitances differ by the amount given, in aF
proc pair {first second} {
    return "C1 a vss ${first}a\nC2 b vss ${second}a\n"
}

test match-1 {capacitances are summed over every capacitor of a net} -body {
    set totals [::riel::match::capacitances $netlist]
    format "%.4f %.4f" [expr {[dict get $totals xcore_da] * 1e15}] [expr {[dict get $totals xcore_db] * 1e15}]
} -result {3.0100 3.5000}

test match-2 {a difference 1 aF inside the limit is met} -body {
    lindex [::riel::match::check [pair 1000 1076] {a b 77e-18}] 0 6
} -result 1

test match-3 {a difference 1 aF past the limit is missed} -body {
    lindex [::riel::match::check [pair 1000 1078] {a b 77e-18}] 0 6
} -result 0

test match-4 {the difference is the same with the larger net first or second} -body {
    set first  [lindex [::riel::match::check [pair 1078 1000] {a b 77e-18}] 0]
    set second [lindex [::riel::match::check [pair 1000 1078] {a b 77e-18}] 0]
    list [format %.1f [expr {[lindex $first 4] * 1e18}]] [lindex $first 6] \
         [format %.1f [expr {[lindex $second 4] * 1e18}]] [lindex $second 6]
} -result {78.0 0 78.0 0}

test match-5 {a net without capacitance fails} -body {
    ::riel::match::check [pair 1000 1000] {a c 77e-18}
} -returnCodes error -match glob -result {*net c has no extracted capacitance*}

test match-6 {a garbled capacitor line fails} -body {
    ::riel::match::capacitances "C1 a vss\n"
} -returnCodes error -match glob -result {*garbled capacitor line*}

test match-7 {a capacitor value that is not a number fails} -body {
    ::riel::match::capacitances "C1 a vss 1.2x\n"
} -returnCodes error -match glob -result {*not a number*}

test match-8 {a netlist without capacitors fails} -body {
    ::riel::match::capacitances ".subckt lg_comparator a b\n.ends\n"
} -returnCodes error -match glob -result {*holds no capacitors*}

test match-9 {a missing netlist fails the command} -body {
    set status [catch {exec tclsh [file join $root benches capacitance_match.tcl] /nonexistent/netlist.spice 2>@1} output]
    list $status [string match "*capacitance match failed*" $output]
} -result {1 1}

test match-10 {a negative capacitor fails} -body {
    ::riel::match::capacitances "C1 a vss -1f\n"
} -returnCodes error -match glob -result {*negative capacitor*}

# The limits come from the capacitance study, so every matched net must be
# one that it loads. Extracted names of lg_core nets carry the prefix xcore_.
test match-11 {every matched net is one that the capacitance study loads} -body {
    source [file join $root study offset capacitance_sensitivity.tcl]
    set unstudied {}
    foreach {first second limit} $::riel::match::pairs {
        foreach net [list $first $second] {
            if {[regsub {^xcore_} $net {}] ni $::riel::sensitivity::nodes} { lappend unstudied $net }
        }
    }
    list [expr {[llength $::riel::match::pairs] / 3}] $unstudied
} -result {2 {}}

cleanupTests
