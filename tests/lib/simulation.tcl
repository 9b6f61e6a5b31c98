# ==========================================================================
# simulation.tcl  helpers for the benches on the sky130 schematic
# ==========================================================================

# The including test file sets root and work, its own run folder.
source [file join $root benches lib measure.tcl]
source [file join $root benches lib bench.tcl]

set schematic [file join $root cells sky130 lg_comparator.spice]
file delete -force $work
file mkdir $work

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# A corner header, typical unless named. A seed gives the typical corner
# with mismatch, drawn under that seed.
set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
proc header {folder {corner tt} {seed ""}} {
    if {$seed ne ""} { set corner tt }
    return [::riel::bench::header $folder {*}[dict get $::corners $corner] $seed]
}

# A copy of the schematic with deliberate test bugs applied
proc patched {tag args} {
    set copy [file join $::work $tag source]
    file mkdir [file join $copy cells sky130]
    file copy -force $::schematic [file join $copy cells sky130]
    foreach patch $args {
        exec patch -s -p1 -d $copy < [file join $::root tests cases $patch]
    }
    return [file join $copy cells sky130 lg_comparator.spice]
}

# Settings as signoff gives them, for a run outside it
proc settings {netlist tag {corner tt} {seed ""}} {
    set folder [file join $::work $tag]
    file mkdir $folder
    lassign [dict get $::corners $corner] process temp vdd vddh
    return [dict create SIGNOFF_HEADER [header $folder $corner $seed] SIGNOFF_NETLIST $netlist \
            SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]
}

# Runs a bench as signoff would, and returns its exit status, its output
# and the figures it printed.
proc bench {name netlist tag {corner tt} {seed ""}} {
    set folder [file join $::work $tag]
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    lassign [dict get $::corners $corner] process temp vdd vddh
    array set ::env [list SIGNOFF_HEADER [header $folder $corner $seed] SIGNOFF_NETLIST $netlist \
            SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]
    set status [catch {exec tclsh [file join $::root benches $name.tcl] 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return [list $status $output $figures]
}
