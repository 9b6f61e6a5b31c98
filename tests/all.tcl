# ==========================================================================
# all.tcl  runs every tcltest file in tests/
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {max($::failed, $numTests(Failed))}]
}
runAllTests
if {$failed > 0} {
    puts stderr "unit tests: $failed failed"
    exit 1
}
