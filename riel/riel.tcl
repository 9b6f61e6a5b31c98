# ==========================================================================
# riel.tcl  RIEL sizer package
# ==========================================================================

package require Tcl 8.6

namespace eval ::riel {
    variable folder [file dirname [file normalize [info script]]]
    variable root   [file dirname $folder]
}

proc ::riel::number {value what} {
    if {![string is double -strict $value]
            || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "riel: $what is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

foreach part {kit fit spice store characterise wiring budget size} {
    source [file join $::riel::folder $part.tcl]
}
unset part

package provide riel 0.1
