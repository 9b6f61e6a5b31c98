# ==========================================================================
# passing.test  runner case: one passing and one skipped test
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

test passing-1 {a test that passes} -body { expr {1 + 1} } -result 2
test passing-2 {a test whose constraint is never set} -constraints never -body { error no } -result {}

cleanupTests
