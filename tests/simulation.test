# ==========================================================================
# simulation.test  threshold search and tau on the sky130 schematic
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib bench.tcl]

set schematic [file join $root cells sky130 lg_comparator.spice]
set work [file join $root build tests simulation]
file delete -force $work
file mkdir $work

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# A corner header, typical unless named. A seed gives the typical corner
# with mismatch, drawn under that seed.
set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
proc header {folder {corner tt} {seed ""}} {
    if {$seed eq ""} {
        return [::riel::bench::header $folder {*}[dict get $::corners $corner]]
    }
    set path [::riel::bench::header $folder tt_mm {*}[lrange [dict get $::corners tt] 1 end]]
    set channel [open $path a]
    puts $channel ".option seed=$seed"
    close $channel
    return $path
}

# A copy of the schematic with deliberate test bugs applied
proc patched {tag args} {
    set copy [file join $::work $tag source]
    file mkdir [file join $copy cells sky130]
    file copy -force $::schematic [file join $copy cells sky130]
    foreach patch $args {
        exec patch -s -p1 -d $copy < [file join $::root tests cases $patch]
    }
    return [file join $copy cells sky130 lg_comparator.spice]
}

# Settings as signoff gives them, for a run outside it
proc settings {netlist tag {corner tt} {seed ""}} {
    set folder [file join $::work $tag]
    file mkdir $folder
    lassign [dict get $::corners $corner] process temp vdd vddh
    return [dict create SIGNOFF_HEADER [header $folder $corner $seed] SIGNOFF_NETLIST $netlist \
            SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]
}

# Runs a bench as signoff would, and returns its exit status, its output
# and the figures it printed.
proc bench {name netlist tag {corner tt} {seed ""}} {
    set folder [file join $::work $tag]
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    lassign [dict get $::corners $corner] process temp vdd vddh
    array set ::env [list SIGNOFF_HEADER [header $folder $corner $seed] SIGNOFF_NETLIST $netlist \
            SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]
    set status [catch {exec tclsh [file join $::root benches $name.tcl] 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return [list $status $output $figures]
}

# --------------------------------------------------------------------------
# Design review row 5: built-in asymmetry
# --------------------------------------------------------------------------

test asymmetry-1 {the symmetric schematic gives every figure} -body {
    set ::symmetric [bench decision $::schematic symmetric]
    lassign $::symmetric status output figures
    list $status [lsort [dict keys $figures]]
} -result {0 {decision_ns error_rate swing_pct tau_balanced_ps tau_ps threshold_centre_uv threshold_top_uv}}

test asymmetry-2 {the search finds the 0.5 mV threshold} -body {
    set ::asymmetric [bench decision [patched asymmetric asymmetry_500uv.patch] asymmetric]
    lassign $::asymmetric status output figures
    puts "asymmetric threshold [dict get $figures threshold_centre_uv] uV, tau [dict get $figures tau_ps] ps\
            against [dict get [lindex $::symmetric 2] tau_ps] ps"
    expr {$status == 0 && abs([dict get $figures threshold_centre_uv] + 500.0) < 5.0}
} -result 1

test asymmetry-3 {tau agrees with the symmetric schematic within 5 %} -body {
    set tau_symmetric [dict get [lindex $::symmetric 2] tau_ps]
    set tau_asymmetric [dict get [lindex $::asymmetric 2] tau_ps]
    expr {abs($tau_asymmetric / $tau_symmetric - 1.0) < 0.05}
} -result 1

# The source of asymmetry-2 sits on MP1 alone, and MPN1, whose gate is
# also on inp, does not see it. With the loop tails on DA and DB the first
# stage sets the threshold, and MPN1 then weighs 1.4 % against MP1, so the
# threshold sits at -493 uV (asymmetry-2 is a listed miss). With the source
# on both gates the threshold is -0.5 mV by symmetry.
test asymmetry-4 {the search finds the 0.5 mV threshold of a source on inp} -body {
    lassign [bench decision [patched asymmetric_inp asymmetry_inp_500uv.patch] asymmetric_inp] status output figures
    puts "asymmetric threshold with the source on inp [dict get $figures threshold_centre_uv] uV"
    expr {$status == 0 && abs([dict get $figures threshold_centre_uv] + 500.0) < 5.0}
} -result 1

# --------------------------------------------------------------------------
# Threshold search where the window is missed
# --------------------------------------------------------------------------

# With 40 fF on each output the loop at ss_hot misses the 2.0 ns window
# for inputs near the threshold, as the extracted layout does. The search
# regenerates for 8 ns, so both searches resolve and the asymmetry moves
# the threshold by its 0.5 mV.
test search-1 {the 0.5 mV asymmetry is found within 20 uV at ss_hot on a slow loop} -body {
    set taps {centre 0}
    lassign [::riel::bench::search [settings [patched slow slow_loop.patch] slow ss_hot] $taps 0.004 10] slow
    lassign [::riel::bench::search [settings [patched slow_asymmetric slow_loop.patch asymmetry_500uv.patch] \
            slow_asymmetric ss_hot] $taps 0.004 10] shifted
    set moved [expr {1e6 * ([dict get $shifted centre] - [dict get $slow centre])}]
    puts [format "slow loop at ss_hot: threshold %.1f uV, with the asymmetry %.1f uV, moved %.1f uV" \
            [expr {1e6 * [dict get $slow centre]}] [expr {1e6 * [dict get $shifted centre]}] $moved]
    expr {abs($moved + 500.0) < 20.0}
} -result 1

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
# decision at tt (offset-3 is a listed miss). 300 fF does.
test offset-4 {a loop too slow to leave a held decision fails the bench, 300 fF} -body {
    lassign [bench offset [patched slower_regeneration slower_regeneration.patch] offset_slower] status output figures
    list $status [regexp {held the earlier decision} $output] [dict size $figures]
} -result {1 1 0}

# Second simulation of one mismatch sample: the decision bench's search,
# one transient per step at reltol 1e-5 with two bisections, at the centre
# tap. The bench reads this sample 0.1 % further from zero, and the test
# allows 10 %, which still catches a factor of two or a swapped sign.
test offset-second-1 {the bench against the reset search on mismatch seed 7} -body {
    lassign [bench offset $::schematic offset_seed7 tt 7] status output figures
    lassign [::riel::bench::search [settings $::schematic search_seed7 tt 7] {centre 0} 0.1 13] second
    set bench_mv [dict get $figures offset_mv]
    set second_mv [expr {1e3 * [dict get $second centre]}]
    puts [format "seed 7 centre: bench %.3f mV, reset search %.3f mV" $bench_mv $second_mv]
    list $status [expr {abs($second_mv) > 5.0 && abs($bench_mv / $second_mv - 1.0) < 0.1}]
} -result {0 1}

# Seed 7 reads 0.17 mV on the block with the loop tails on DA and DB, too
# close to zero for the ratio (offset-second-1 is a listed miss). Seed 21
# read -5.49 mV in the decision-path study.
test offset-second-2 {the bench against the reset search on mismatch seed 21} -body {
    lassign [bench offset $::schematic offset_seed21 tt 21] status output figures
    lassign [::riel::bench::search [settings $::schematic search_seed21 tt 21] {centre 0} 0.1 13] second
    set bench_mv [dict get $figures offset_mv]
    set second_mv [expr {1e3 * [dict get $second centre]}]
    puts [format "seed 21 centre: bench %.3f mV, reset search %.3f mV" $bench_mv $second_mv]
    list $status [expr {abs($second_mv) > 5.0 && abs($bench_mv / $second_mv - 1.0) < 0.1}]
} -result {0 1}

# --------------------------------------------------------------------------
# Second method for tau
# --------------------------------------------------------------------------

# The slope of ln|outp - outn| while a 10 uV decision regenerates through
# 3 mV to 100 mV must match the bench's tau. The tolerance catches a factor
# of two in either direction.
test tau-second-1 {growth of the output difference against the bench tau} -body {
    set folder [file join $work growth]
    file mkdir $folder
    set settings [settings $schematic growth]
    set control {
.control
save v(xdut.outp) v(xdut.outn)
alterparam vpre = -0.02
alterparam vstep = 1e-5
reset
tran 2p 12.3n
wrdata growth.txt v(xdut.outp) v(xdut.outn)
echo "@done"
.endc
.end
}
    ::riel::bench::run $settings growth.sp "* growth\n[::riel::bench::stimulus $settings 3]\n$control"
    set wave [::riel::measure::read_wrdata [file join $folder growth.txt] {outp outn}]
    set tau_growth [::riel::measure::growth_tau [dict get $wave time] [dict get $wave outp] \
            [dict get $wave outn] 3e-3 0.1 10e-9]
    set ratio [expr {1e12 * $tau_growth / [dict get [lindex $::symmetric 2] tau_ps]}]
    puts "tau from growth [format %.1f [expr {1e12 * $tau_growth}]] ps, ratio [format %.3f $ratio]"
    expr {$ratio > 0.75 && $ratio < 1.33}
} -result 1

# The decision bench extrapolates its error rate with the larger of the
# fitted tau and the tau at the balanced point. At tt on the schematic the
# two must lie within a factor of 1.6 of each other, and the note must
# name the larger.
test tau-balanced-1 {the balanced-point tau against the fitted tau} -body {
    lassign $::symmetric status output figures
    set fitted [dict get $figures tau_ps]
    set balanced [dict get $figures tau_balanced_ps]
    regexp {error_rate from tap=\S+ tau_ps=(\S+)} $output -> used
    puts [format "tau fitted %.1f ps, at the balanced point %.1f ps, used %s ps" $fitted $balanced $used]
    list [expr {max($fitted, $balanced) / min($fitted, $balanced) < 1.6}] \
         [expr {abs($used - max($fitted, $balanced)) < 0.01 * $used}]
} -result {1 1}

cleanupTests
