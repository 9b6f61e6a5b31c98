# ==========================================================================
# runner.test  the unit test runner on planted test files
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Runs all.tcl on some of the planted files, and returns its exit status
# and last line. The whole output is kept in ::output.
proc runner {args} {
    return [runner_in $::cases {*}$args]
}

proc runner_in {folder args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
            -testdir $folder -file $args 2>@1} ::output]
    set lines [split [string trimright $::output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    return [list $status [lindex $lines end]]
}

# The same, from a copy of the planted files with the named list as
# misses.txt, or with no list.
proc runner_with_list {list args} {
    set folder [file join $::root build tests runner_listed]
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -directory $::cases *.test] { file copy $file $folder }
    if {$list ne ""} { file copy [file join $::cases $list] [file join $folder misses.txt] }
    return [runner_in $folder {*}$args]
}

# One file at a time, so the reports come in the order the files start.
proc order {args} {
    catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -testdir $::cases -jobs 1 \
            -file {passing.test listed_miss.test} {*}$args 2>@1} output
    return [lmap line [split $output \n] {
        expr {[regexp {^(\S+\.test):\s+Total} $line -> name] ? $name : [continue]}
    }]
}

test order-1 {files start in name order, and a file named first starts first} -body {
    list [order] [order -first listed_miss.test]
} -result {{listed_miss.test passing.test} {listed_miss.test passing.test}}

test order-2 {a file named first starts before one that sorts ahead of it} -body {
    list [order -first passing.test] [order -first {nothing.test passing.test}]
} -result {{passing.test listed_miss.test} {passing.test listed_miss.test}}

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
    runner_with_list "" listed_miss.test
} -result {1 {0 passed, 1 failed}}

test runner-8 {a job count below one fails} -body {
    list [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -testdir $::cases \
            -file passing.test -jobs 0 2>@1} output] [string match {*-jobs takes a whole number*} $output]
} -result {1 1}

test runner-9 {one job at a time gives the same result} -body {
    list [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -testdir $::cases \
            -file {passing.test listed_miss.test} -jobs 1 2>@1} output] [lindex [split [string trim $output] \n] end]
} -result {0 {1 passed, 0 failed, 1 skipped, 1 listed miss}}

test runner-10 {a listed miss in a test file that is gone fails the run} -body {
    runner_with_list stale_misses.txt passing.test
} -result {1 {1 passed, 1 failed, 1 skipped}}

test runner-11 {a file that exits with an error after its summary fails the run} -body {
    runner late_exit.test
} -result {1 {1 passed, 1 failed}}

test runner-12 {a file that fails and then exits with an error counts once} -body {
    runner failing_exit.test
} -result {1 {0 passed, 1 failed}}

# The two planted files write shared.txt at the same time, each in its
# temporary folder.
test runner-13 {two files writing the same temporary name do not clash} -setup {
    set meeting [file join $::root build tests runner_meeting]
    file delete -force $meeting
    file mkdir $meeting
    set ::env(RUNNER_MEETING) $meeting
} -body {
    list {*}[runner shared_a.test shared_b.test] [regexp {left behind} $::output]
} -cleanup {
    unset ::env(RUNNER_MEETING)
} -result {0 {2 passed, 0 failed} 0}

cleanupTests
