# ==========================================================================
# all.tcl  runs every tcltest file in tests/
# ==========================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set directory $here
set patterns {*.test}
set passthrough {}
foreach {option value} $argv {
    switch -- $option {
        -testdir { set directory [file normalize $value] }
        -file    { set patterns $value }
        default  { lappend passthrough $option $value }
    }
}
set files [lsort [glob -nocomplain -directory $directory -- {*}$patterns]]
if {[llength $files] == 0} {
    puts stderr "unit tests: no test files in $directory"
    exit 1
}

# --------------------------------------------------------------------------
# One process per file
# --------------------------------------------------------------------------

# A file that raises an error, exits early or prints no summary counts as
# one failed test, so that cases lost while loading never pass silently.
set passed 0
set failed 0
set skipped 0
foreach file $files {
    set name [file tail $file]
    set summary ""
    set channel [open |[list [info nameofexecutable] $file {*}$passthrough 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total file_passed file_skipped file_failed]} {
            set summary [list $file_passed $file_skipped $file_failed]
        }
    }
    set status [catch {close $channel} message]
    if {$summary eq ""} {
        puts "unit tests: $name printed no summary"
        incr failed
        continue
    }
    lassign $summary file_passed file_skipped file_failed
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "unit tests: $name exited with an error: $message"
        incr failed
    }
}

# --------------------------------------------------------------------------
# Result
# --------------------------------------------------------------------------

set line "$passed passed, $failed failed"
if {$skipped > 0} { append line ", $skipped skipped" }
puts $line
exit [expr {$failed > 0 ? 1 : 0}]
