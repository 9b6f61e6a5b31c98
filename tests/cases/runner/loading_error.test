# ==========================================================================
# loading_error.test  runner case: a file that fails while loading
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

test loading-1 {a test that passes before the error} -body { expr {2 + 2} } -result 4
error "a patch that no longer applies"

cleanupTests
