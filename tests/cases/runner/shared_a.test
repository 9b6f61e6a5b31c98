# ==========================================================================
# shared_a.test  runner case: a temporary file named as in shared_b.test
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

test shared-a-1 {a temporary file keeps what this file wrote} -body {
    makeFile a shared.txt
    meet a b
    viewFile shared.txt
} -result a

cleanupTests
