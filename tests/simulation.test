# ==========================================================================
# simulation.test  bench cases on the sky130 schematic at tt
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

# A corner header, typical unless named
proc header {folder {corner tt}} {
    set settings {tt {tt 27 1.2 1.8} ff_hot {ff 125 1.26 1.98}}
    return [::riel::bench::header $folder {*}[dict get $settings $corner]]
}

# A copy of the schematic with a deliberate test bug applied.
proc patched {patch tag} {
    set copy [file join $::work $tag source]
    file mkdir [file join $copy cells sky130]
    file copy -force $::schematic [file join $copy cells sky130]
    exec patch -s -p1 -d $copy < [file join $::root tests cases $patch]
    return [file join $copy cells sky130 lg_comparator.spice]
}

# Runs a bench as signoff would, and returns its exit status, its output
# and the figures it printed.
proc bench {name netlist tag {corner tt}} {
    set folder [file join $::work $tag]
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    lassign [dict get {tt {1.2 1.8} ff_hot {1.26 1.98}} $corner] vdd vddh
    array set ::env [list SIGNOFF_HEADER [header $folder $corner] SIGNOFF_NETLIST $netlist \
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

set symmetric [bench decision $schematic symmetric]

# --------------------------------------------------------------------------
# Design review row 5: built-in asymmetry
# --------------------------------------------------------------------------

test asymmetry-1 {the symmetric schematic gives every figure} -body {
    lassign $symmetric status output figures
    list $status [lsort [dict keys $figures]]
} -result {0 {decision_ns error_rate swing_pct tau_ps threshold_centre_uv threshold_top_uv}}

set asymmetric [bench decision [patched asymmetry_500uv.patch asymmetric] asymmetric]

test asymmetry-2 {the search finds the 0.5 mV threshold} -body {
    lassign $asymmetric status output figures
    puts "asymmetric threshold [dict get $figures threshold_centre_uv] uV, tau [dict get $figures tau_ps] ps\
            against [dict get [lindex $symmetric 2] tau_ps] ps"
    expr {$status == 0 && abs([dict get $figures threshold_centre_uv] + 500.0) < 5.0}
} -result 1

test asymmetry-3 {tau agrees with the symmetric schematic within 5 %} -body {
    set tau_symmetric [dict get [lindex $symmetric 2] tau_ps]
    set tau_asymmetric [dict get [lindex $asymmetric 2] tau_ps]
    expr {abs($tau_asymmetric / $tau_symmetric - 1.0) < 0.05}
} -result 1

# --------------------------------------------------------------------------
# Design review row 6: a level shifter that cannot flip
# --------------------------------------------------------------------------

set weak [patched weak_shifter.patch weak]

# The bench then either stops or prints no decision_ns, and either way the
# decision-time row fails.
test weak-1 {the decision bench gives no decision time} -body {
    lassign [bench decision $weak weak_decision] status output figures
    list [expr {$status != 0 || ![dict exists $figures decision_ns]}] \
         [regexp {did not resolve|does not resolve|did not both change} $output]
} -result {1 1}

test weak-2 {the energy bench fails} -body {
    lassign [bench energy $weak weak_energy] status output
    list $status [regexp {did not toggle} $output]
} -result {1 1}

# --------------------------------------------------------------------------
# Balanced point against the shifter's trip point
# --------------------------------------------------------------------------

test balance-1 {the schematic keeps both inverter outputs low at ff_hot} -body {
    lassign [bench balance $schematic balance_good ff_hot] status output figures
    list $status [expr {[dict get $figures shifter_idle_v] < 0.25}]
} -result {0 1}

test balance-2 {pull-ups of 1/0.5 fail the row at ff_hot} -body {
    lassign [bench balance [patched weak_pullups.patch weak_pullups] balance_weak ff_hot] status output figures
    list $status [expr {[dict get $figures shifter_idle_v] > 0.25}]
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
    set settings [dict create SIGNOFF_HEADER [header $folder] SIGNOFF_NETLIST $schematic \
            SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_VDDH 1.8 SIGNOFF_CORNER tt]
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
    set ratio [expr {1e12 * $tau_growth / [dict get [lindex $symmetric 2] tau_ps]}]
    puts "tau from growth [format %.1f [expr {1e12 * $tau_growth}]] ps, ratio [format %.3f $ratio]"
    expr {$ratio > 0.75 && $ratio < 1.33}
} -result 1

cleanupTests
