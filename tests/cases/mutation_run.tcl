# ==========================================================================
# mutation_run.tcl  planted bugs in copies, each caught by its test
# ==========================================================================

package require Tcl 8.6

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests mutation]

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# A copy of the project without its build and repository folders
proc copy_project {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach entry [glob -nocomplain -tails -directory $::root * .ci] {
        if {$entry eq "build"} continue
        file copy [file join $::root $entry] $folder
    }
}

# The failing cases of one test file in a copy, or "(no summary)" when
# the file stopped before it
proc failures {folder test_file} {
    set temporary [file join $folder build tests tmp]
    file mkdir $temporary
    catch {exec [info nameofexecutable] [file join $folder tests $test_file] -tmpdir $temporary 2>@1} output
    if {![regexp -line {^\S+:\s+Total\s+\d+} $output]} { return [list "(no summary)"] }
    set found {}
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] { lappend found $name }
    return [lsort -unique $found]
}

# --------------------------------------------------------------------------
# Planted bugs
# --------------------------------------------------------------------------

# Each patch names the test file that must fail in its header. Cases that
# already fail in an unchanged copy do not count as caught.
set names $argv
if {[llength $names] == 0} {
    foreach path [lsort [glob -directory $cases mutation_*.patch]] {
        lappend names [string range [file rootname [file tail $path]] 9 end]
    }
}
copy_project [file join $work baseline]
set baseline {}
set survivors 0
foreach name $names {
    set patch [file join $cases mutation_$name.patch]
    set channel [open $patch r]
    set text [read $channel]
    close $channel
    if {![regexp {tests/(\w+\.test) must fail} $text -> test_file]} {
        puts "$name: the patch names no test file"
        incr survivors
        continue
    }
    if {![dict exists $baseline $test_file]} {
        dict set baseline $test_file [failures [file join $work baseline] $test_file]
    }

    set copy [file join $work $name]
    copy_project $copy
    if {[catch {exec patch -s -p1 -d $copy < $patch} message]} {
        puts "$name: the patch does not apply: $message"
        incr survivors
        continue
    }
    set caught {}
    foreach failure [failures $copy $test_file] {
        if {$failure ni [dict get $baseline $test_file]} { lappend caught $failure }
    }
    if {[llength $caught] == 0} {
        puts "$name: not caught by $test_file"
        incr survivors
    } else {
        puts "$name: caught by $test_file ([join $caught {, }])"
    }
}
exit [expr {$survivors > 0 ? 1 : 0}]
