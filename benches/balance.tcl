# ==========================================================================
# balance.tcl  loop balanced point against the shifter's trip
# ==========================================================================

source [file join [file dirname [info script]] lib bench.tcl]

namespace eval ::riel::balance {}

# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

# Both VDDL inverters must read the balanced loop as high, or both DCVS
# pull-downs conduct.
proc ::riel::balance::deck {settings} {
    set netlist [dict get $settings SIGNOFF_NETLIST]
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set separator [expr {[regexp {\mxls_opb\M} $text] ? "_" : "."}]
    return "[::riel::bench::held_in_regeneration $settings {balance bench}][string map [list @S@ $separator] {.control
op
echo "@balance outp=$&v(xdut.outp) outn=$&v(xdut.outn) opb=$&v(xdut.xls@S@opb) onb=$&v(xdut.xls@S@onb)"
echo "@done"
.endc
.end
}]"
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc ::riel::balance::figures {text} {
    set records [::riel::measure::records $text balance]
    if {[llength $records] != 1} { error "riel: expected one balance record, got [llength $records]" }
    set record [lindex $records 0]
    foreach name {outp outn opb onb} {
        if {![dict exists $record $name]} { error "riel: balance record has no $name" }
        set $name [::riel::measure::number [dict get $record $name] $name]
    }
    if {abs($outp - $outn) > 1e-3} {
        error "riel: the operating point is not balanced (outp $outp V, outn $outn V)"
    }
    return [dict create balance_v [expr {($outp + $outn) / 2.0}] \
            shifter_idle_v [::riel::measure::worst [list $opb $onb] max]]
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "balance.tcl"} {
    if {[catch {
        set settings [::riel::bench::environment]
        set text [::riel::bench::run $settings balance.sp [::riel::balance::deck $settings]]
        dict for {name value} [::riel::balance::figures $text] {
            puts [format "%s = %.4g" $name $value]
        }
    } message]} {
        puts stderr "balance bench failed: $message"
        exit 1
    }
}
