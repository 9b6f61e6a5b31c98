# ==========================================================================
# runner.test  the unit test runner on planted test files
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Runs all.tcl on some of the planted files, and returns its exit status
# and last line.
proc runner {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
            -testdir $::cases -file $args 2>@1} output]
    set lines [split [string trimright $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    return [list $status [lindex $lines end]]
}

# The same, from a copy of the planted files without their list.
proc runner_without_list {args} {
    set folder [file join $::root build tests runner_unlisted]
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -directory $::cases *.test] { file copy $file $folder }
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
            -testdir $folder -file $args 2>@1} output]
    set lines [split [string trimright $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    return [list $status [lindex $lines end]]
}

test runner-1 {passing and skipped tests give a zero exit} -body {
    runner passing.test
} -result {0 {1 passed, 0 failed, 1 skipped}}

test runner-2 {a file that errors while loading fails the run} -body {
    runner passing.test loading_error.test
} -result {1 {1 passed, 1 failed, 1 skipped}}

test runner-3 {a file that exits before its summary fails the run} -body {
    runner early_exit.test
} -result {1 {0 passed, 1 failed}}

test runner-4 {a folder without test files fails} -body {
    lindex [runner nothing_here.test] 0
} -result 1

test runner-5 {a listed failing case is printed and does not fail the run} -body {
    runner listed_miss.test passing.test
} -result {0 {1 passed, 0 failed, 1 skipped, 1 listed miss}}

test runner-6 {a listed case that passes fails the run} -body {
    runner fixed_miss.test
} -result {1 {1 passed, 1 failed}}

test runner-7 {an unlisted failing case fails the run} -body {
    runner_without_list listed_miss.test
} -result {1 {0 passed, 1 failed}}

test runner-8 {a job count below one fails} -body {
    list [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -testdir $::cases \
            -file passing.test -jobs 0 2>@1} output] [string match {*-jobs takes a whole number*} $output]
} -result {1 1}

test runner-9 {one job at a time gives the same result} -body {
    list [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -testdir $::cases \
            -file {passing.test listed_miss.test} -jobs 1 2>@1} output] [lindex [split [string trim $output] \n] end]
} -result {0 {1 passed, 0 failed, 1 skipped, 1 listed miss}}

cleanupTests
