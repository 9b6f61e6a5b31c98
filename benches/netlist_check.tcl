# ==========================================================================
# netlist_check.tcl  structure checks on a comparator schematic
# ==========================================================================

package require Tcl 8.6

namespace eval ::riel::netlist {
    variable ports    {inp inn refp refn clk q qb vddl vddh vss}
    variable required {lg_clkbuf lg_core lg_shifter lg_comparator}
}

# Joins continuation lines and drops comments.
proc ::riel::netlist::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string match +* $line]} {
            if {[llength $joined] == 0} { error "riel: continuation line before any element" }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }
    return $joined
}

# Returns the subcircuits as a dict of name to ports. Only what the sign-off
# does not judge is checked here: no m= on an own subcircuit, and the top
# cell's ports. Any line other than a subcircuit boundary or an X or M
# instance inside one is not read, and fails rather than being skipped.
proc ::riel::netlist::check {text top} {
    variable ports
    variable required
    set subcircuits {}
    set instances {}
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$current ne ""} { error "riel: subcircuit inside $current: $line" }
                set current [lindex $words 1]
                if {[dict exists $subcircuits $current]} { error "riel: subcircuit $current is defined twice" }
                dict set subcircuits $current [lrange $words 2 end]
            }
            .ends {
                if {$current eq ""} { error "riel: .ends outside a subcircuit" }
                set current ""
            }
            x* - m* {
                if {$current eq ""} { error "riel: instance outside a subcircuit: $line" }
                set positional {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} { lappend parameters $word } else { lappend positional $word }
                }
                lappend instances [list $current [lindex $words 0] [lindex $positional end] $parameters]
            }
            default {
                error "riel: line not read by the netlist check: $line"
            }
        }
    }
    if {$current ne ""} { error "riel: subcircuit $current has no .ends" }
    foreach name $required {
        if {![dict exists $subcircuits $name]} { error "riel: subcircuit $name is missing" }
    }
    if {[dict get $subcircuits $top] ne $ports} {
        error "riel: $top has ports '[dict get $subcircuits $top]', expected '$ports'"
    }
    foreach instance $instances {
        lassign $instance parent name model parameters
        if {![dict exists $subcircuits $model]} continue
        foreach parameter $parameters {
            if {[string match -nocase m=* $parameter]} {
                error "riel: $name in $parent puts m= on own subcircuit $model"
            }
        }
    }
    return $subcircuits
}

if {[info exists ::argv0] && [file tail $::argv0] eq "netlist_check.tcl"} {
    lassign $::argv path top
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set found [::riel::netlist::check $text $top]
        puts "netlist: $path holds [join [dict keys $found] {, }]"
    } message]} {
        puts stderr "netlist check failed: $message"
        exit 1
    }
}
