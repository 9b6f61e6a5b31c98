# ==========================================================================
# capacitance_match.tcl  matched-net capacitances of an extracted netlist
# ==========================================================================

package require Tcl 8.6

namespace eval ::riel::match {
    # Largest difference per pair, in farads. At tt, 1 fF added on DA moves
    # the threshold by -2.80 mV and 1 fF on OUTP by +0.867 mV, and DB and
    # OUTN move it the other way (study/offset/capacitance_sensitivity.tcl
    # on the schematic of commit 94ae60b). A difference of 35.8 aF or
    # 115.4 aF costs 0.1 mV, a tenth of the systematic offset row, and the
    # limits are rounded down.
    variable pairs {
        xcore_da xcore_db  35e-18
        outp     outn     115e-18
    }
}

# --------------------------------------------------------------------------
# Extracted capacitors
# --------------------------------------------------------------------------

proc ::riel::match::value {word} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $word]} { return [expr {double($word)}] }
    if {[regexp -nocase {^([-+0-9.eE]+)([afpnum])f?$} $word -> number unit]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $unit]]}]
    }
    error "riel: capacitor value '$word' is not a number"
}

# Total capacitance of every net, summed over the capacitor lines. A
# capacitor line that does not read as name, two nets and a value fails.
proc ::riel::match::capacitances {text} {
    set totals {}
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^c\S*\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} { error "riel: garbled capacitor line '$line'" }
        lassign $words name first second word
        set capacitance [value $word]
        if {$capacitance < 0} { error "riel: negative capacitor '$line'" }
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} { dict set totals $net 0.0 }
            dict set totals $net [expr {[dict get $totals $net] + $capacitance}]
        }
        incr count
    }
    if {$count == 0} { error "riel: the netlist holds no capacitors" }
    return $totals
}

# One row per pair: nets, their capacitances, the difference and its limit
proc ::riel::match::check {text pairs} {
    set totals [capacitances $text]
    set rows {}
    foreach {first second limit} $pairs {
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} { error "riel: net $net has no extracted capacitance" }
        }
        set difference [expr {abs([dict get $totals $first] - [dict get $totals $second])}]
        lappend rows [list $first $second [dict get $totals $first] [dict get $totals $second] \
                $difference $limit [expr {$difference <= $limit}]]
    }
    return $rows
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "capacitance_match.tcl"} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh benches/capacitance_match.tcl NETLIST"
        exit 2
    }
    if {[catch {
        set channel [open [lindex $::argv 0] r]
        set text [read $channel]
        close $channel
        set rows [::riel::match::check $text $::riel::match::pairs]
    } message]} {
        puts stderr "capacitance match failed: $message"
        exit 1
    }
    set failed 0
    puts [format "%-10s %-10s %12s %12s %12s %10s" Net Mirror "C (fF)" "C (fF)" "Diff (aF)" "Limit (aF)"]
    foreach row $rows {
        lassign $row first second first_capacitance second_capacitance difference limit met
        puts [format "%-10s %-10s %12.4f %12.4f %12.2f %10.1f %s" $first $second \
                [expr {$first_capacitance * 1e15}] [expr {$second_capacitance * 1e15}] \
                [expr {$difference * 1e18}] [expr {$limit * 1e18}] [expr {$met ? "met" : "missed"}]]
        if {!$met} { incr failed }
    }
    exit [expr {$failed > 0}]
}
