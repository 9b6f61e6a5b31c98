# ==========================================================================
# calibration.test  RIEL's predictions against the extracted sky130 block
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require riel

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]
        && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]

set scratch [file join [::tcltest::temporaryDirectory] calibration_test_scratch]
file delete -force $scratch
file mkdir $scratch

# The measured figures belong to the starting sizes of the settings, which
# are the block that was extracted.
set measured [::riel::size::measured sky130]

# One prediction of the starting sizes at the three corners of the
# calibration, shared by the cases below
proc prediction {} {
    if {[info exists ::prediction]} { return $::prediction }
    set kit [::riel::kit::get sky130]
    set settings [::riel::size::settings sky130]
    set budget [::riel::size::evaluate $kit $settings [dict get $settings devices] \
            [::riel::characterise::load sky130] [::riel::wiring::load sky130] \
            [::riel::size::spec [dict get $kit limits]] [file join $::scratch run] {tt ss_cold ss_hot} 2 "bin/riel size sky130"]
    set ::prediction [::riel::size::predicted $budget]
    return $::prediction
}

# Predicted over measured, for one figure at one corner
proc ratio {corner key} {
    set guess [dict get [prediction] $corner $key]
    set value [dict get $::measured $corner $key]
    return [expr {$guess / $value}]
}

proc within_two {corner key} {
    set value [ratio $corner $key]
    return [expr {$value > 0.5 && $value < 2.0}]
}

# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

test files-1 {the calibration figures read, at the three corners} -body {
    list [dict exists $measured tt offset_top_mv] [dict exists $measured ss_cold loop_start_ns] \
            [dict exists $measured ss_hot tau_slope_ps] [dict exists $measured tt energy_pullups_fj]
} -result {1 1 1 1}

test files-2 {a garbled figure in the calibration file fails} -body {
    set fake [file join $scratch garbled]
    file mkdir [file join $fake study calibration]
    set channel [open [file join $fake study calibration measured_sky130.tcl] w]
    puts $channel "set measured {tt {gain_centre nine}}"
    close $channel
    set saved $::riel::root
    set ::riel::root $fake
    set status [catch {::riel::size::measured sky130} message]
    set ::riel::root $saved
    list $status [string match {*tt gain_centre is not a finite number*} $message]
} -result {1 1}

test files-3 {a kit without calibration files gives no figures} -body {
    set saved $::riel::root
    set ::riel::root $scratch
    set result [::riel::size::measured sky130]
    set ::riel::root $saved
    set result
} -result {}

test files-4 {the table pairs only figures that both give, and a zero measurement fails} -body {
    set rows [::riel::size::calibration {tt {a 2.0 b 3.0}} {tt {a 1.0 c 5.0}}]
    list $rows [catch {::riel::size::calibration {tt {a 2.0}} {tt {a 0}}}]
} -result {{{tt a 2.0 1.0 2.0}} 1}

test files-5 {every missed figure needs its cause, and one without fails} -body {
    set known [::riel::size::causes sky130 {{ss_cold latch_ns 0.2 0.3 0.7 miss} {tt energy_fj 1 1 1 {}}}]
    set status [catch {::riel::size::causes sky130 {{tt offset_top_mv 2.0 1.0 2.0 miss}}} message]
    list [string match "*latch_ns\n    The wiring table*" $known] [string match *energy_fj* $known] \
            $status [string match {*no cause for the missed offset_top_mv*} $message]
} -result {1 0 1 1}

# --------------------------------------------------------------------------
# Offset sigma at the three taps
# --------------------------------------------------------------------------

test offset-1 {offset sigma within a factor of two at every tap} -constraints ngspice -body {
    lmap tap {centre top bottom} { within_two tt offset_${tap}_mv }
} -result {1 1 1}

test offset-2 {the top tap reads above the centre in both} -constraints ngspice -body {
    list [expr {[dict get [prediction] tt offset_top_mv] > [dict get [prediction] tt offset_centre_mv]}] \
            [expr {[dict get $measured tt offset_top_mv] > [dict get $measured tt offset_centre_mv]}]
} -result {1 1}

# --------------------------------------------------------------------------
# Gain to the loop
# --------------------------------------------------------------------------

test gain-1 {gain to the loop within a factor of two, both taps, three corners} -constraints ngspice -body {
    set result {}
    foreach corner {tt ss_cold ss_hot} {
        foreach tap {centre top} { lappend result [within_two $corner gain_$tap] }
    }
    set result
} -result {1 1 1 1 1 1}

test gain-2 {the gain is highest at ss_cold and lower at the top tap, in both} -constraints ngspice -body {
    set result {}
    foreach figures [list [prediction] $measured] {
        lappend result [expr {[dict get $figures ss_cold gain_centre] > [dict get $figures tt gain_centre]
                && [dict get $figures tt gain_centre] > [dict get $figures ss_hot gain_centre]
                && [dict get $figures tt gain_top] < [dict get $figures tt gain_centre]}]
    }
    set result
} -result {1 1}

# --------------------------------------------------------------------------
# Loop start and integration (design review, row 13)
# --------------------------------------------------------------------------

test start-1 {loop start within a factor of two and later at ss_cold, in both} -constraints ngspice -body {
    list [within_two tt loop_start_ns] [within_two ss_cold loop_start_ns] [within_two ss_hot loop_start_ns] \
            [expr {[dict get [prediction] ss_cold loop_start_ns] > [dict get [prediction] tt loop_start_ns]}] \
            [expr {[dict get $measured ss_cold loop_start_ns] > [dict get $measured tt loop_start_ns]}]
} -result {1 1 1 1 1}

test start-2 {loop start within 25 % of the bench's node time at tt and ss_cold} -constraints ngspice -body {
    lmap corner {tt ss_cold} { expr {abs([ratio $corner loop_start_ns] - 1.0) <= 0.25} }
} -result {1 1}

test start-3 {the level DA and DB hold while the loop regenerates, within 10 %} -constraints ngspice -body {
    lmap corner {tt ss_cold ss_hot} { expr {abs([ratio $corner regen_level_v] - 1.0) <= 0.10} }
} -result {1 1 1}

# --------------------------------------------------------------------------
# tau and the 1 mV decision (design review, rows 10 and 11)
# --------------------------------------------------------------------------

test tau-1 {slope tau within a factor of two, and longest at ss_hot in both} -constraints ngspice -body {
    set result [lmap corner {tt ss_cold ss_hot} { within_two $corner tau_slope_ps }]
    foreach figures [list [prediction] $measured] {
        lappend result [expr {[dict get $figures ss_hot tau_slope_ps] > [dict get $figures tt tau_slope_ps]}]
    }
    set result
} -result {1 1 1 1 1}

test tau-2 {RIEL's tau is never below its own slope tau} -constraints ngspice -body {
    lmap corner {tt ss_cold ss_hot} {
        expr {[dict get [prediction] $corner tau_ps] >= [dict get [prediction] $corner tau_slope_ps]}
    }
} -result {1 1 1}

test decision-1 {1 mV decision time within a factor of two, slowest at ss_cold in both} -constraints ngspice -body {
    set result [lmap corner {tt ss_cold ss_hot} { within_two $corner decision_ns }]
    foreach figures [list [prediction] $measured] {
        lappend result [expr {[dict get $figures ss_cold decision_ns] > [dict get $figures ss_hot decision_ns]
                && [dict get $figures ss_hot decision_ns] > [dict get $figures tt decision_ns]}]
    }
    set result
} -result {1 1 1 1 1}

test decision-2 {1 mV decision time within 25 % of the decision bench at three corners} -constraints ngspice -body {
    lmap corner {tt ss_cold ss_hot} { expr {abs([ratio $corner decision_ns] - 1.0) <= 0.25} }
} -result {1 1 1}

# --------------------------------------------------------------------------
# Capacitance match
# --------------------------------------------------------------------------

# The capacitance study on the schematic at tt (study/offset/
# capacitance_sensitivity.tcl, commit 94ae60b) read -2.80 mV per fF on DA
# and +0.867 mV per fF on OUTP.
test match-1 {RIEL's offset per fF on DA and on OUTP within a factor of two of the study} -constraints ngspice -body {
    set da [expr {[dict get [prediction] tt da_mv_per_ff] / 2.80}]
    set out [expr {[dict get [prediction] tt out_mv_per_ff] / 0.867}]
    list [expr {$da > 0.5 && $da < 2.0}] [expr {$out > 0.5 && $out < 2.0}] \
            [expr {[dict get [prediction] tt da_mv_per_ff] > [dict get [prediction] tt out_mv_per_ff]}]
} -result {1 1 1}

# --------------------------------------------------------------------------
# Error rate
# --------------------------------------------------------------------------

# Eq 4.6 in RIEL against the decision bench's own extrapolation from its
# smallest resolved input, both from the bench's time and tau at ff_cold
test error-1 {RIEL's Eq 4.6 on the bench's figures gives the bench's error rate within a factor of two} -body {
    set result [::riel::size::metastability 1.27107e-9 39.9786e-12 1e-10]
    set ratio [expr {[dict get $result error_rate] / [dict get $measured ff_cold error_rate]}]
    expr {$ratio > 0.5 && $ratio < 2.0}
} -result 1

test error-2 {predicted error rate within a factor of two of the bench at tt} -constraints ngspice -body {
    within_two tt error_rate
} -result 1

test error-3 {a longer decision raises the error rate} -body {
    expr {[dict get [::riel::size::metastability 1.5e-9 50e-12 1e-10] error_rate]
            > [dict get [::riel::size::metastability 1.4e-9 50e-12 1e-10] error_rate]}
} -result 1

# --------------------------------------------------------------------------
# Energy by branch
# --------------------------------------------------------------------------

test energy-1 {energy by branch within a factor of two at tt} -constraints ngspice -body {
    lmap branch {tail pullups clock hold shifter} { within_two tt energy_${branch}_fj }
} -result {1 1 1 1 1}

test energy-2 {total energy within 25 %, and the tail switch the largest branch in both} -constraints ngspice -body {
    set result [list [expr {abs([ratio tt energy_fj] - 1.0) <= 0.25}]]
    foreach figures [list [prediction] $measured] {
        set tail [dict get $figures tt energy_tail_fj]
        lappend result [expr {$tail > [dict get $figures tt energy_pullups_fj] && $tail > [dict get $figures tt energy_clock_fj]}]
    }
    set result
} -result {1 1 1}

file delete -force $scratch
cleanupTests
