# ==========================================================================
# failing_exit.test  runner case: a failure, then a non-zero exit
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

test failing-1 {a failing case before the exit} -body { expr {5 + 5} } -result 11

cleanupTests
exit 2
