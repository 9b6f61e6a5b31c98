# ==========================================================================
# simulation.test  threshold search and tau on the sky130 schematic
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tests lib simulation.tcl]
source [file join $root benches decision.tcl]

# --------------------------------------------------------------------------
# Design review row 5: built-in asymmetry
# --------------------------------------------------------------------------

test asymmetry-1 {the symmetric schematic gives every figure} -body {
    set ::symmetric [bench decision $::schematic symmetric]
    lassign $::symmetric status output figures
    list $status [lsort [dict keys $figures]]
} -result {0 {band_centre_uv band_top_uv decision_ns error_rate swing_pct tau_balanced_ps tau_ps threshold_centre_uv threshold_top_uv}}

# Design review row 11: the switching point must not read tau short of the
# bench's slope on the same netlist, the schematic without wiring.
test riel-tau-1 {RIEL's tau at tt is not below the decision bench's slope tau} -body {
    lappend ::auto_path $::root
    package require riel
    set kit [::riel::kit::get sky130]
    set timing [::riel::budget::run $kit $::schematic [dict create corners tt folder [file join $::work riel_tau] \
            wiring {} loop_start [dict create tt [lindex [dict get [::riel::characterise::load sky130] thresholds nfet_01v8 0.25 tt] 1]]]]
    set bench [dict get [lindex $::symmetric 2] tau_ps]
    set riel [tcl::mathfunc::max [dict get $timing tt centre tau_ps] [dict get $timing tt top tau_ps]]
    list [expr {$riel >= $bench}] [format "%.1f %.1f" $riel $bench]
} -match glob -result {1 *}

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
# stage sets the threshold, and MPN1 then weighs 1.6 % against MP1, so the
# threshold sits at -492 uV (asymmetry-2 is a listed miss). With the source
# on both gates the threshold is -0.5 mV by symmetry.
test asymmetry-4 {the search finds the 0.5 mV threshold of a source on inp} -body {
    lassign [::riel::bench::search [settings [patched asymmetric_inp asymmetry_inp_500uv.patch] asymmetric_inp] \
            {centre 0} $::riel::decision::bracket $::riel::decision::steps 2e-3 2e-6] found
    set threshold [expr {1e6 * [dict get $found centre]}]
    puts [format "asymmetric threshold with the source on inp %.3f uV" $threshold]
    expr {abs($threshold + 500.0) < 5.0}
} -result 1

# --------------------------------------------------------------------------
# Threshold search where the window is missed
# --------------------------------------------------------------------------

# With 40 fF on each output the loop at ss_hot misses the 2.0 ns window
# for inputs near the threshold, as the extracted layout does. The search
# regenerates for 8 ns, so both bisections resolve, and the asymmetry
# moves the threshold after either decision by its 0.5 mV.
test search-1 {the 0.5 mV asymmetry moves both thresholds within 20 uV at ss_hot on a slow loop} -body {
    set taps {centre 0}
    lassign [::riel::bench::search [settings [patched slow slow_loop.patch] slow ss_hot] $taps 0.004 10 2e-3 2e-5] \
            - - slow
    lassign [::riel::bench::search [settings [patched slow_asymmetric slow_loop.patch asymmetry_500uv.patch] \
            slow_asymmetric ss_hot] $taps 0.004 10 2e-3 2e-5] - - shifted
    set moved {}
    foreach history {rising falling} {
        set before [dict get $slow centre $history]
        set after [dict get $shifted centre $history]
        puts [format "slow loop at ss_hot, %s: threshold %.1f uV, with the asymmetry %.1f uV" $history \
                [expr {1e6 * $before}] [expr {1e6 * $after}]]
        lappend moved [expr {abs(1e6 * ($after - $before) + 500.0) < 20.0}]
    }
    set moved
} -result {1 1}

# In a 2 ns regeneration phase the same loop leaves inputs of a few
# millivolts undecided, and the held decisions part the bisections.
test search-2 {the slow loop at ss_hot fails a search that regenerates for 2 ns} -body {
    set ::riel::bench::search_period 4.0e-9
    ::riel::bench::search [settings [patched slow slow_loop.patch] slow_short ss_hot] {centre 0} 0.004 10 2e-3 2e-5
} -cleanup {
    set ::riel::bench::search_period 10.0e-9
} -returnCodes error -match regexp -result {undecided capture|search band at tap centre}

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
