# ==========================================================================
# shared_b.test  runner case: a temporary file named as in shared_a.test
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

# Each file waits, for up to 5 s, until the other has written its file
# too, so that the two writes overlap when both files run at once.
proc meet {name other} {
    set folder $::env(RUNNER_MEETING)
    close [open [file join $folder $name] w]
    for {set wait 0} {$wait < 100} {incr wait} {
        if {[file exists [file join $folder $other]]} return
        after 50
    }
}

test shared-b-1 {a temporary file keeps what this file wrote} -body {
    makeFile b shared.txt
    meet b a
    viewFile shared.txt
} -result b

cleanupTests
