# ==========================================================================
# capture.test  capture flop timing against the regeneration window
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches decision.tcl]

set work [file join $root build tests capture]
file delete -force $work
file mkdir $work

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# One three-cycle transient of the bench stimulus on the stand-in
# comparator, whose output follows the Latch edge by the delay given.
# Returns the captured levels and the decision read from the waveform.
proc delayed {delay_seconds} {
    set delay [format %.4gn [expr {$delay_seconds * 1e9}]]
    set folder [file join $::work $delay]
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel ".temp 27\n.param vdd=1.2\n.param vddh=1.8"
    close $channel
    set settings [dict create SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST [file join $::root tests cases delayed_output.spice] \
            SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_VDDH 1.8 SIGNOFF_CORNER tt]
    set deck "* capture timing\n[::riel::bench::stimulus $settings 3]
.control
save v(q) v(qb) v(qcap) v(qbcap) v(clk)
alterparam delay = $delay[::riel::bench::transient]
wrdata wave.txt v(q) v(qb) v(qcap) v(qbcap) v(clk)
echo \"@point cap_q=\$&cap_q cap_qb=\$&cap_qb\"
echo \"@done\"
.endc
.end"
    set text [::riel::bench::run $settings capture.sp $deck]
    set record [lindex [::riel::measure::records $text point] 0]
    set wave [::riel::measure::read_wrdata [file join $folder wave.txt] {q qb qcap qbcap clk}]
    set nominal [expr {2 * $::riel::bench::period + $::riel::bench::reset}]
    set edge [::riel::measure::first_crossing [dict get $wave time] [dict get $wave clk] 0.6 \
            [expr {$nominal - 0.5e-9}] [expr {$nominal + 0.5e-9}]]
    set result [::riel::measure::decision $wave 1.8 1 $edge]
    # the output crosses within a few picoseconds of the delay set
    set time [dict get $result time]
    if {$time ne ""} {
        set time [expr {abs($time - $delay_seconds) < 5e-12 ? "on time" : "$time s"}]
    }
    return [list [expr {round([dict get $record cap_q])}] [expr {round([dict get $record cap_qb])}] \
            [dict get $result resolved] $time]
}

# --------------------------------------------------------------------------
# Capture at the end of the window
# --------------------------------------------------------------------------

# The capture flops once took the digital oscillator's edge, 25 ps before
# the analog clock ends the window, and missed this decision.
test capture-1 {a decision 10 ps before the window end is captured and timed} -body {
    delayed 1.99e-9
} -result {1 0 1 {on time}}

# The stand-in sees the clock through its own bridge, which ngspice steps
# to within a few picoseconds, so the closest cases sit 5 ps from the end.
test capture-2 {a decision 5 ps before the window end is captured} -body {
    delayed 1.995e-9
} -result {1 0 1 {on time}}

test capture-3 {a decision 5 ps after the window end is not captured} -body {
    delayed 2.005e-9
} -result {0 1 0 {}}

# --------------------------------------------------------------------------
# Late decisions
# --------------------------------------------------------------------------

test late-1 {a late decision timed inside the window fails} -body {
    ::riel::decision::outside_window {2.3e-9 1.98e-9}
} -returnCodes error -match glob -result {*not captured but timed at 1.980 ns*}

test late-2 {late decisions past the window pass in either order} -body {
    list [::riel::decision::outside_window {2.3e-9 2.1e-9}] [::riel::decision::outside_window {2.1e-9 2.3e-9}]
} -result {{} {}}

cleanupTests
