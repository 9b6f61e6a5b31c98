# ==========================================================================
# early_exit.test  runner case: a file that exits before its summary
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

test early-1 {a test that passes before the exit} -body { expr {3 + 3} } -result 6
exit 0
