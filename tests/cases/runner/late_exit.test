# ==========================================================================
# late_exit.test  runner case: a non-zero exit after the summary
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

test late-1 {a test that passes before the exit} -body { expr {4 + 4} } -result 8

cleanupTests
exit 2
