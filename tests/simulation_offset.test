# ==========================================================================
# simulation_offset.test  offset bench on the sky130 schematic
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tests lib simulation.tcl]

# --------------------------------------------------------------------------
# Offset bench
# --------------------------------------------------------------------------

test offset-1 {the symmetric schematic gives the three thresholds} -body {
    set ::offset_symmetric [bench offset $::schematic offset_symmetric]
    lassign $::offset_symmetric status output figures
    puts "offset without mismatch: $figures"
    list $status [dict keys $figures]
} -result {0 {offset_mv offset_top_mv offset_bottom_mv}}

# 0.5 mV in series with the gate of MP1 moves a threshold by -2 x 0.5 mV
# times gm1 / (gm1 + gm3), because the input difference reaches MP1 and MP3
# half each. That is -0.5 mV at the centre tap. MP1 is nearly off at the
# top tap and carries most of the current at the bottom tap, and the two
# outer taps mirror each other, so their shifts add up to -1.0 mV with the
# bottom tap's the larger. The tolerances are one and two final intervals
# and a little more, and catch a factor of two and a swapped sign or tap.
test offset-2 {the 0.5 mV asymmetry on MP1 moves the taps as gm1 / (gm1 + gm3)} -body {
    lassign [bench offset [patched asymmetric asymmetry_500uv.patch] offset_asymmetric] status output figures
    set moved {}
    foreach name {offset_mv offset_top_mv offset_bottom_mv} {
        dict set moved $name [expr {[dict get $figures $name] - [dict get [lindex $::offset_symmetric 2] $name]}]
    }
    puts [format "moved by the asymmetry: centre %.4f, top %.4f, bottom %.4f mV" {*}[dict values $moved]]
    dict with moved {
        list $status [expr {abs($offset_mv + 0.5) < 0.06}] \
                [expr {abs($offset_top_mv + $offset_bottom_mv + 1.0) < 0.11}] \
                [expr {$offset_bottom_mv < -0.75 && $offset_top_mv > -0.25}]
    }
} -result {0 1 1 1}

# With 200 fF on each output the loop at tt keeps the earlier decision for
# inputs within about 0.3 mV of the threshold, so a bisection alone would
# print a threshold anywhere in that band. The confirmations must fail it.
test offset-3 {a loop too slow to leave a held decision fails the bench} -body {
    lassign [bench offset [patched slow_regeneration slow_regeneration.patch] offset_slow] status output figures
    list $status [regexp {held the earlier decision} $output] [dict size $figures]
} -result {1 1 0}

# With the gain of the loop tails on DA and DB, 200 fF no longer holds a
# decision at tt (offset-3 is a listed miss). 300 fF held one with a bracket
# of 0.8 V. With the 0.1 V and the 32 mV brackets it captures no decision
# instead, and offset-4 is a listed miss too.
test offset-4 {a loop too slow to leave a held decision fails the bench, 300 fF} -body {
    lassign [bench offset [patched slower_regeneration slower_regeneration.patch] offset_slower] status output figures
    list $status [regexp {held the earlier decision} $output] [dict size $figures]
} -result {1 1 0}

# Second simulation of one mismatch sample: the decision bench's search,
# one transient per step at reltol 1e-5 with two bisections, at the centre
# tap. The bench reads this sample 0.1 % further from zero, and the test
# allows 10 %, which still catches a factor of two or a swapped sign. The
# search's band and interval must stay below 0.5 mV, a tenth of the 5 mV
# that the ratio needs.
test offset-second-1 {the bench against the reset search on mismatch seed 7} -body {
    lassign [bench offset $::schematic offset_seed7 tt 7] status output figures
    lassign [::riel::bench::search [settings $::schematic search_seed7 tt 7] {centre 0} 0.1 13 5e-4 5e-4] second
    set bench_mv [dict get $figures offset_mv]
    set second_mv [expr {1e3 * [dict get $second centre]}]
    puts [format "seed 7 centre: bench %.3f mV, reset search %.3f mV" $bench_mv $second_mv]
    list $status [expr {abs($second_mv) > 5.0 && abs($bench_mv / $second_mv - 1.0) < 0.1}]
} -result {0 1}

# Seed 7 reads 0.16 mV on the block with the loop tails on DA and DB, too
# close to zero for the ratio (offset-second-1 is a listed miss). Seed 21
# read -5.49 mV in the decision-path study.
test offset-second-2 {the bench against the reset search on mismatch seed 21} -body {
    lassign [bench offset $::schematic offset_seed21 tt 21] status output figures
    lassign [::riel::bench::search [settings $::schematic search_seed21 tt 21] {centre 0} 0.1 13 5e-4 5e-4] second
    set bench_mv [dict get $figures offset_mv]
    set second_mv [expr {1e3 * [dict get $second centre]}]
    puts [format "seed 21 centre: bench %.3f mV, reset search %.3f mV" $bench_mv $second_mv]
    list $status [expr {abs($second_mv) > 5.0 && abs($bench_mv / $second_mv - 1.0) < 0.1}]
} -result {0 1}

cleanupTests
