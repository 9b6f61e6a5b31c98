# ==========================================================================
# listed_miss.test  planted failing case on the runner's list
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

test miss-1 {a failing case on the list} -body { expr {1 + 1} } -result 3

cleanupTests
