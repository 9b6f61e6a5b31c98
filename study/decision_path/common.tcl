# ==========================================================================
# common.tcl  corner, run folder and header for the study scripts
# ==========================================================================

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches lib bench.tcl]

namespace eval ::study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# A new run folder under build/study/decision_path with the corner's
# header, and the settings that the benches read from signoff. A seed
# selects the kit's mismatch library under that .option seed.
proc ::study::prepare {candidate name netlist corner {seed ""}} {
    variable root
    set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
    if {![dict exists $corners $corner]} { error "no corner $corner in the sky130 limits" }
    lassign [dict get $corners $corner] process temp vdd vddh
    set folder [file join $root build study decision_path $candidate $name]
    file delete -force $folder
    file mkdir $folder
    set header [::riel::bench::header $folder $process $temp $vdd $vddh $seed]
    return [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
            SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]
}
