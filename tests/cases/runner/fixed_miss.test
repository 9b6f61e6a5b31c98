# ==========================================================================
# fixed_miss.test  planted listed case that passes
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

test fixed-1 {a listed case that passes} -body { expr {1 + 1} } -result 2

cleanupTests
