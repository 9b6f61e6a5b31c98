# ==========================================================================
# from_signoff.tcl  sign-off figures of the calibrated block
# ==========================================================================

# Runs outside CI: tclsh study/calibration/from_signoff.tcl SPEC_FOLDER COMMIT NAME ?NOTE?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
namespace eval ::riel { variable root $::root }
source [file join $root riel store.tcl]

if {[llength $::argv] ni {3 4}} {
    puts stderr "usage: tclsh study/calibration/from_signoff.tcl SPEC_FOLDER COMMIT NAME ?NOTE?"
    exit 2
}
lassign $::argv folder commit name note
set path [file join $folder values.csv]

# row name -> figure name in the calibration
set wanted {
    offset_sigma                offset_centre_mv
    offset_sigma_top            offset_top_mv
    offset_sigma_bottom         offset_bottom_mv
    offset_sigma_corners        offset_centre_mv
    offset_sigma_top_corners    offset_top_mv
    offset_sigma_bottom_corners offset_bottom_mv
    decision_time               decision_ns
    metastability               error_rate
}

set channel [open $path r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path is not a signoff values table" }
set figures {}
foreach line [lrange $lines 1 end] {
    if {![regexp {^([a-z_]+),"?([^",]*)(?:, sigma of \d+ samples)?"?,([^,]+),[^,]*,(\S+)$} $line -> row where value netlist]} {
        error "$path: line does not read: $line"
    }
    if {![dict exists $wanted $row]} continue
    if {$netlist ne "layout"} { error "$path: $row is not from the extracted layout" }
    if {![string is double -strict $value]} { error "$path: $row at $where is not a number" }
    dict set figures $where [dict get $wanted $row] $value
}
# The energy row has no value where q did not toggle, so the bench's own
# line is read at the corners that printed one.
foreach log [lsort [glob -nocomplain [file join $folder energy * command.log]]] {
    set corner [file tail [file dirname $log]]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^energy_fj = (\S+)$} $text -> value]} {
        if {![string is double -strict $value]} { error "$log: energy_fj is not a number" }
        dict set figures $corner energy_fj $value
    }
}

foreach key [dict values $wanted] {
    set seen 0
    dict for {corner values} $figures { if {[dict exists $values $key]} { set seen 1 } }
    if {!$seen} { error "$path has no figure for $key" }
}

set text [::riel::store::banner $name.tcl "sky130 sign-off figures of one drawn block" \
        [concat tclsh study/calibration/from_signoff.tcl $folder $commit $name [expr {$note eq "" ? "" : [list $note]}]] \
        study/calibration/from_signoff.tcl]
append text "\n# Figures of 'signoff run signoff/comparator_sky130.toml' on commit $commit,\n# extracted layout. $note\n\nset signoff \{\n"
append text [::riel::store::format_dict $figures *]
append text "\}\n"
::riel::store::write [file join $root study calibration $name.tcl] $text
