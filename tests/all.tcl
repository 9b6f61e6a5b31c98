# ==========================================================================
# all.tcl  runs every tcltest file in tests/
# ==========================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set directory $here
set patterns {*.test}
set jobs 2
set temporary ""
set passthrough {}

# The files that run whole benches start first, so that the files running
# side by side end close together instead of one long file ending alone.
set first {simulation.test second_methods.test simulation_offset.test riel.test
    budget.test size.test calibration.test}

foreach {option value} $argv {
    switch -- $option {
        -testdir { set directory [file normalize $value] }
        -file    { set patterns $value }
        -jobs    { set jobs $value }
        -tmpdir  { set temporary [file normalize $value] }
        -first   { set first $value }
        default  { lappend passthrough $option $value }
    }
}
if {$temporary eq ""} {
    set temporary [file join [file dirname $here] build tests tmp [file tail $directory]]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "unit tests: -jobs takes a whole number of at least 1, not '$jobs'"
    exit 1
}
set files [lsort [glob -nocomplain -directory $directory -- {*}$patterns]]
if {[llength $files] == 0} {
    puts stderr "unit tests: no test files in $directory"
    exit 1
}
set early {}
foreach name $first {
    set index [lsearch -exact [lmap file $files { file tail $file }] $name]
    if {$index >= 0} {
        lappend early [lindex $files $index]
        set files [lreplace $files $index $index]
    }
}
set files [concat $early $files]

# --------------------------------------------------------------------------
# Listed misses
# --------------------------------------------------------------------------

# misses.txt in the test folder names failing cases that stay in: one
# line each of file, test name and reason. A listed case that fails is
# printed as a listed miss and does not fail the run; a listed case that
# passes fails the run until it is taken off the list.
set listed {}
set list_path [file join $directory misses.txt]
if {[file exists $list_path]} {
    set channel [open $list_path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {#*} $line]} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> list_file list_test reason]} {
            close $channel
            puts stderr "unit tests: garbled line in $list_path: $line"
            exit 1
        }
        dict set listed [list $list_file $list_test] $reason
    }
    close $channel
}
set misses {}

# --------------------------------------------------------------------------
# One process per file
# --------------------------------------------------------------------------

# Up to $jobs files run at once. Each file's output is held and printed
# whole when it ends, so the files' reports do not mix.
# A file that raises an error, exits early or prints no summary counts as
# one failed test, so that cases lost while loading never pass silently.
set passed 0
set failed 0
set skipped 0
set waiting $files
set running 0

# Each file gets a fresh temporary folder of its own under $temporary
# (-tmpdir), because tcltest would otherwise use the working folder, where
# files running side by side overwrite each other's files and report them
# as left behind.
proc start_next {} {
    global waiting running passthrough output temporary
    set file [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set folder [file join $temporary [file rootname [file tail $file]]]
    file delete -force $folder
    file mkdir $folder
    set channel [open |[list [info nameofexecutable] $file {*}$passthrough -tmpdir $folder 2>@1] r]
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list read_file $channel $file]
    incr running
}

proc read_file {channel file} {
    global output
    append output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    finish $file $output($channel) $status $message
    unset output($channel)
    incr ::running -1
}

proc finish {file text status message} {
    global listed misses passed skipped failed
    set name [file tail $file]
    set summary ""
    set file_failures {}
    foreach line [split [string trimright $text \n] \n] {
        puts $line
        if {[regexp {^==== (\S+) .*FAILED$} $line -> test_name]} { lappend file_failures $test_name }
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total file_passed file_skipped file_failed]} {
            set summary [list $file_passed $file_skipped $file_failed]
        }
    }
    if {$summary eq ""} {
        puts "unit tests: $name printed no summary"
        incr failed
        return
    }
    lassign $summary file_passed file_skipped file_failed
    dict for {key reason} $listed {
        lassign $key list_file list_test
        if {$list_file ne $name} continue
        if {$list_test in $file_failures} {
            incr file_failed -1
            lappend misses "$name $list_test: $reason"
        } else {
            puts "unit tests: listed miss $name $list_test passed or did not run, take it off the list"
            incr file_failed
        }
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "unit tests: $name exited with an error: $message"
        incr failed
    }
}

while {[llength $waiting] > 0 || $running > 0} {
    while {$running < $jobs && [llength $waiting] > 0} { start_next }
    vwait running
}

# --------------------------------------------------------------------------
# Listed misses of removed files
# --------------------------------------------------------------------------

# A miss listed for a test file that no longer exists can never be
# checked, so it fails the run until it is taken off the list.
dict for {key reason} $listed {
    lassign $key list_file list_test
    if {![file exists [file join $directory $list_file]]} {
        puts "unit tests: listed miss $list_file $list_test names a test file that does not exist"
        incr failed
    }
}

# --------------------------------------------------------------------------
# Result
# --------------------------------------------------------------------------

if {[llength $misses] > 0} {
    puts "listed misses:"
    foreach miss $misses { puts "  $miss" }
}
set line "$passed passed, $failed failed"
if {$skipped > 0} { append line ", $skipped skipped" }
if {[llength $misses] > 0} { append line ", [llength $misses] listed [expr {[llength $misses] == 1 ? "miss" : "misses"}]" }
puts $line
exit [expr {$failed > 0 ? 1 : 0}]
