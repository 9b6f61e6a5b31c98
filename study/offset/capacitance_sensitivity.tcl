# ==========================================================================
# capacitance_sensitivity.tcl  threshold shift per fF on matched nets
# ==========================================================================

# Runs outside CI: tclsh study/offset/capacitance_sensitivity.tcl

package require Tcl 8.6

namespace eval ::riel::sensitivity {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable nodes       {none da db outp outn}
    variable capacitance 1e-15

    # A 1 fF load moves the threshold by a few millivolts at most. Twelve
    # halvings of the +-10 mV bracket leave an interval of 4.9 uV, about
    # 0.6 % of the 0.87 mV that 1 fF on OUTP gives, and the band and
    # interval must stay below 10 uV. More halvings fail, because ngspice
    # echoes each probe to six digits and the search's replay rejects a
    # probe near 3 mV once the interval falls below about 5 uV.
    variable bracket     0.01
    variable steps       12
    variable limit       10e-6
}
source [file join $::riel::sensitivity::root benches lib bench.tcl]

# --------------------------------------------------------------------------
# Loaded schematic
# --------------------------------------------------------------------------

# Line numbers of the .subckt and .ends lines of lg_core
proc ::riel::sensitivity::core_span {lines} {
    set starts [lsearch -all -regexp -nocase $lines {^\s*\.subckt\s+lg_core(\s|$)}]
    if {[llength $starts] != 1} {
        error "capacitance: the schematic holds [llength $starts] lg_core subcircuits, not one"
    }
    set start [lindex $starts 0]

    # A later subcircuit's .ends must not close lg_core
    set end [lsearch -start [expr {$start + 1}] -regexp -nocase $lines {^\s*\.(ends|subckt)(\s|$)}]
    if {$end < 0 || ![regexp -nocase {^\s*\.ends} [lindex $lines $end]]} {
        error "capacitance: lg_core has no .ends"
    }
    return [list $start $end]
}

# Ports and nets of lg_core, in lower case. Continuation lines are joined
# to their element before the nets are read.
proc ::riel::sensitivity::core_nets {schematic} {
    set lines [split $schematic \n]
    lassign [core_span $lines] start end
    set elements {}
    foreach line [lrange $lines $start [expr {$end - 1}]] {
        set line [string tolower [string trim $line]]
        if {[string match +* $line] && [llength $elements] > 0} {
            lset elements end "[lindex $elements end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend elements $line
        }
    }

    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $elements 0]] 2 end] {
        if {[string first = $word] >= 0} break
        lappend ports $word
    }
    set nets $ports
    foreach element [lrange $elements 1 end] {
        set words [regexp -all -inline {\S+} $element]
        switch -- [string index $element 0] {
            x {
                set terminals {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend terminals $word
                }
                set terminals [lrange $terminals 0 end-1]
            }
            m       { set terminals [lrange $words 1 4] }
            .       { set terminals {} }
            default { set terminals [lrange $words 1 2] }
        }
        foreach net $terminals {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return [dict create ports $ports nets $nets]
}

# The schematic with a capacitor from the node to vss placed last inside
# lg_core, just before its .ends, so that a resized or reordered device
# leaves the placement unchanged.
proc ::riel::sensitivity::loaded {schematic node {capacitance 1f}} {
    set node [string tolower $node]
    set nets [core_nets $schematic]
    if {"vss" ni [dict get $nets ports]} { error "capacitance: vss is not a port of lg_core" }
    if {$node ni [dict get $nets nets]} { error "capacitance: $node is not a net of lg_core" }
    set lines [split $schematic \n]
    lassign [core_span $lines] start end
    return [join [linsert $lines $end "Cextra $node vss $capacitance"] \n]
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "capacitance_sensitivity.tcl"} {
    namespace eval ::riel::sensitivity {
        set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
        lassign [dict get $corners tt] process temp vdd vddh
        set folder [file join $root build study capacitance]
        set channel [open [file join $root cells sky130 lg_comparator.spice] r]
        set schematic [read $channel]
        close $channel

        set thresholds {}
        if {[catch {
            foreach node $nodes {
                set run [file join $folder $node]
                file mkdir $run
                set text $schematic
                if {$node ne "none"} { set text [loaded $schematic $node $capacitance] }
                set netlist [file join $run lg_comparator.spice]
                set channel [open $netlist w]
                puts -nonewline $channel $text
                close $channel

                set settings [dict create SIGNOFF_HEADER [::riel::bench::header $run $process $temp $vdd $vddh] \
                        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh \
                        SIGNOFF_CORNER tt]
                lassign [::riel::bench::search $settings {centre 0} $bracket $steps $limit $limit] found
                dict set thresholds $node [dict get $found centre]
            }
        } message]} {
            puts stderr "capacitance sensitivity failed: $message"
            exit 1
        }

        # Each threshold lies within half an interval of the bisection.
        set interval [expr {2.0 * $bracket / (1 << $steps)}]
        puts [format "tt, 1 fF to vss, bisection interval %.3f uV" [expr {$interval * 1e6}]]
        puts [format "%-6s %14s %14s %18s" Node "Threshold (uV)" "Shift (uV/fF)" "0.1 mV share (aF)"]
        foreach node $nodes {
            set threshold [dict get $thresholds $node]
            set shift [expr {($threshold - [dict get $thresholds none]) / ($capacitance * 1e15)}]
            set share [expr {$node eq "none" || $shift == 0 ? "" : [format %.1f [expr {1e-4 / abs($shift) * 1e3}]]}]
            puts [format "%-6s %14.2f %14.2f %18s" $node [expr {$threshold * 1e6}] [expr {$shift * 1e6}] $share]
        }
    }
}
