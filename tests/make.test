# ==========================================================================
# make.test  stages of make test end the run when they fail
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

testConstraint make [expr {[auto_execok make] ne ""}]

proc make_test {args} {
    set status [catch {exec make -C $::root --no-print-directory test {*}$args 2>@1} output]
    return [list $status $output]
}

test stage-1 {a failing unit stage ends make test before the layout} -constraints make -body {
    lassign [make_test UNIT=false] status output
    list $status [string match "*ci-stage unit*" $output] [string match "*ci-stage layout*" $output]
} -result {1 0 0}

test stage-2 {a failing layout stage ends make test before the rebuild and the sign-off} -constraints make -body {
    lassign [make_test UNIT=true KIT=nokit] status output
    list $status [string match "*ci-stage unit*" $output] [string match "*ci-stage layout*" $output] \
            [string match "*signoff run*" $output]
} -result {1 1 0 0}

file delete -force [file join $root build nokit]
cleanupTests
