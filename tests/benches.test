# ==========================================================================
# benches.test  bench figures, thresholds, corners and ngspice logs
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches decision.tcl]
source [file join $root benches energy.tcl]
source [file join $root benches balance.tcl]

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Decision times per tap: t(1 mV), t(100 uV), t(10 uV) for each sign, with
# "" for an input that did not resolve.
proc times {centre top} {
    set result {}
    foreach tap {centre top} values [list $centre $top] {
        foreach magnitude {1e-3 1e-4 1e-5} pair $values {
            dict set result $tap $magnitude 1 [lindex $pair 0]
            dict set result $tap $magnitude -1 [lindex $pair 1]
        }
    }
    return $result
}

# tau = 50 ps centred at 1.0 ns and tau = 60 ps at 1.2 ns
set fast {{1.0e-9 0.99e-9} {1.115e-9 1.1e-9} {1.230e-9 1.22e-9}}
set slow {{1.19e-9 1.2e-9} {1.338e-9 1.32e-9} {1.476e-9 1.47e-9}}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# --------------------------------------------------------------------------
# Decision figures
# --------------------------------------------------------------------------

test combine-1 {slower tap last: its decision time is reported} -body {
    format %.3f [dict get [::riel::decision::combine [times $fast $slow] {99 98}] decision_ns]
} -result 1.200

test combine-2 {slower tap first: its decision time is reported} -body {
    format %.3f [dict get [::riel::decision::combine [times $slow $fast] {99 98}] decision_ns]
} -result 1.200

test combine-3 {the slower sign is taken at each input} -body {
    set figures [::riel::decision::combine [times $fast $fast] {99 98}]
    format %.3f [dict get $figures decision_ns]
} -result 1.000

test combine-4 {larger tau and error rate in both tap orders} -body {
    set a [::riel::decision::combine [times $fast $slow] {99}]
    set b [::riel::decision::combine [times $slow $fast] {99}]
    list [expr {[dict get $a tau_ps] == [dict get $b tau_ps]}] \
         [expr {[dict get $a error_rate] == [dict get $b error_rate]}] \
         [expr {[dict get $a tau_ps] > 55}]
} -result {1 1 1}

# Eq 4.6 worked out for the slow tap: 62 * 1e-5 V * exp(-(2.0 - 1.476) ns / tau) / 0.8 V,
# where the fitted tau is (1.476 - 1.200) ns / ln(100) = 59.93 ps
test combine-9 {without a balanced-point tau the fitted 60 ps is used} -body {
    format %.4g [dict get [::riel::decision::combine [times $fast $slow] {99}] error_rate]
} -result 1.237e-07

test combine-10 {a larger balanced-point tau replaces the fit} -body {
    format %.4g [dict get [::riel::decision::combine [times $fast $slow] {99} 80e-12] error_rate]
} -result 1.108e-06

test combine-11 {a smaller balanced-point tau leaves the fit} -body {
    format %.4g [dict get [::riel::decision::combine [times $slow $fast] {99} 30e-12] error_rate]
} -result 1.237e-07

test combine-12 {the basis of the worst error rate names its tap and tau} -body {
    ::riel::decision::combine [times $slow $fast] {99} 80e-12
    set ::riel::decision::basis
} -result {tap=centre tau_ps=80 input_v=1e-05 time_ns=1.476}

test combine-13 {the basis of the worst error rate, worse tap second} -body {
    ::riel::decision::combine [times $fast $slow] {99} 80e-12
    set ::riel::decision::basis
} -result {tap=top tau_ps=80 input_v=1e-05 time_ns=1.476}

test combine-5 {an unresolved 10 uV point gives the bound of the 100 uV point} -body {
    set top {{1.19e-9 1.2e-9} {1.338e-9 1.32e-9} {"" 1.47e-9}}
    set figures [::riel::decision::combine [times $fast $top] {99}]
    list [format %.4g [dict get $figures error_rate]] [dict exists $figures tau_ps]
} -result {0.00775 0}

test unresolved-1 {a tap with an unresolved 1 mV sign is named, in either order} -body {
    list [::riel::decision::unresolved [times $fast {{"" 1.2e-9} {1.3e-9 1.3e-9} {1.4e-9 1.4e-9}}]] \
         [::riel::decision::unresolved [times {{1.2e-9 ""} {1.3e-9 1.3e-9} {1.4e-9 1.4e-9}} $fast]] \
         [::riel::decision::unresolved [times $fast $slow]]
} -result {top centre {}}

test combine-6 {an unresolved 1 mV point leaves decision_ns out and gives the 20 mV bound} -body {
    set figures [::riel::decision::combine [times $fast {{"" 1.2e-9} {1.3e-9 1.3e-9} {1.4e-9 1.4e-9}}] {99}]
    list [dict exists $figures decision_ns] [format %.4g [dict get $figures error_rate]] [dict exists $figures tau_ps]
} -result {0 1.55 0}

test combine-7 {the smaller output margin is reported, in both orders} -body {
    list [dict get [::riel::decision::combine [times $fast $fast] {99.5 96}] swing_pct] \
         [dict get [::riel::decision::combine [times $fast $fast] {96 99.5}] swing_pct]
} -result {96.0 96.0}

test combine-8 {a bent fit uses the bound instead of tau} -body {
    set bent {{1.0e-9 0.99e-9} {1.115e-9 1.1e-9} {1.40e-9 1.40e-9}}
    format %.4g [dict get [::riel::decision::combine [times $bent $fast] {99}] error_rate]
} -result 0.000775

# --------------------------------------------------------------------------
# Corners of a limits file
# --------------------------------------------------------------------------

test corners-1 {the five corners of the sky130 limits are read} -body {
    ::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]
} -result {tt {tt 27 1.2 1.8} ss_cold {ss -40 1.14 1.98} ss_hot {ss 125 1.14 1.62} ff_cold {ff -40 1.26 1.62} ff_hot {ff 125 1.26 1.98}}

test corners-2 {a corner without its VDDH fails} -setup {
    set path [write_file [makeFile {} limits1.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"]
} -body {
    ::riel::bench::corners $path
} -returnCodes error -match glob -result {*has no vddh*}

test corners-3 {a file without corners fails} -setup {
    set path [write_file [makeFile {} limits2.toml] "\[\[spec\]\]\nname = \"offset\"\n"]
} -body {
    ::riel::bench::corners $path
} -returnCodes error -match glob -result {*no corners*}

test corners-4 {a missing limits file fails} -body {
    ::riel::bench::corners /nonexistent/limits.toml
} -returnCodes error -match glob -result {*couldn't open*}

# Each header case writes into a run folder of its own.
proc header_folder {case} {
    set folder [file join $::root build tests benches header$case]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test header-1 {a header without a seed takes the process library} -body {
    set folder [header_folder 1]
    set channel [open [::riel::bench::header $folder ss -40 1.14 1.62] r]
    set text [read $channel]
    close $channel
    list [regexp {\.lib \S+sky130.lib.spice ss\n} $text] [regexp {seed} $text] [regexp {\.temp -40} $text]
} -result {1 0 1}

test header-2 {a seed takes the mismatch library under that seed} -body {
    set folder [header_folder 2]
    set channel [open [::riel::bench::header $folder tt 27 1.2 1.8 21] r]
    set text [read $channel]
    close $channel
    list [regexp {\.lib \S+sky130.lib.spice tt_mm\n} $text] [regexp {\.option seed=21\n} $text]
} -result {1 1}

test header-3 {a seed that is not an integer fails} -body {
    ::riel::bench::header [header_folder 3] tt 27 1.2 1.8 2x
} -returnCodes error -result {riel: the seed must be an integer, not '2x'}

# --------------------------------------------------------------------------
# ngspice output checks
# --------------------------------------------------------------------------

test log-1 {an error line fails the run} -setup {
    set log [write_file [makeFile {} log1.out] "Error: RHS invalid\n@done\n"]
} -body {
    ::riel::bench::check_log $log 0 ""
} -returnCodes error -match glob -result {*ngspice failed*}

test log-2 {a missing end marker fails the run} -setup {
    set log [write_file [makeFile {} log2.out] "@point tap=centre\n"]
} -body {
    ::riel::bench::check_log $log 0 ""
} -returnCodes error -match glob -result {*no end marker*}

test log-3 {a non-zero exit fails the run} -setup {
    set log [write_file [makeFile {} log3.out] "@done\n"]
} -body {
    ::riel::bench::check_log $log 1 "child process exited abnormally"
} -returnCodes error -match glob -result {*exited with an error*}

test log-4 {a missing log fails the run} -body {
    ::riel::bench::check_log /nonexistent/log.out 0 ""
} -returnCodes error -match glob -result {*wrote no output*}

test log-5 {a clean log passes} -setup {
    set log [write_file [makeFile {} log5.out] "Note: fine\n@done\n"]
} -body {
    ::riel::bench::check_log $log 0 ""
} -result "Note: fine\n@done\n"

test log-6 {an error line in the error output fails the run} -setup {
    set log [write_file [makeFile {} log6.out] "@done\n"]
    set errors [write_file [makeFile {} log6.err] "Reference value : 1e-9\rError: timestep too small\n"]
} -body {
    ::riel::bench::check_log $log 0 "" 0 $errors
} -returnCodes error -match glob -result {*ngspice failed: Error: timestep too small*}

test log-7 {a named error output that is missing fails the run} -setup {
    set log [write_file [makeFile {} log7.out] "@done\n"]
} -body {
    ::riel::bench::check_log $log 0 "" 0 /nonexistent/log7.err
} -returnCodes error -match glob -result {*no error output file*}

# In one file, a stop message of the error output once landed inside a
# record of the buffered standard output. Apart, the record stays whole
# and the stop counts.
test log-8 {stop messages in the error output leave the records whole} -setup {
    set log [write_file [makeFile {} log8.out] "@point tap=centre q=1\nsimulation interrupted\n@done\n"]
    set errors [write_file [makeFile {} log8.err] "64: condition met: stop  when time > 3.7e-07\n"]
} -body {
    ::riel::measure::records [::riel::bench::check_log $log 0 "" 1 $errors] point
} -result {{tap centre q 1}}

test environment-1 {a missing header fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    ::riel::bench::environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

# --------------------------------------------------------------------------
# Balanced point figures
# --------------------------------------------------------------------------

test balance-1 {the larger inverter output is taken, opb larger} -body {
    dict get [::riel::balance::figures "@balance outp=0.85 outn=0.8502 opb=0.3 onb=0.1"] shifter_idle_v
} -result 0.3

test balance-2 {the larger inverter output is taken, onb larger} -body {
    dict get [::riel::balance::figures "@balance outp=0.85 outn=0.8502 opb=0.1 onb=0.3"] shifter_idle_v
} -result 0.3

test balance-3 {an unbalanced operating point fails} -body {
    ::riel::balance::figures "@balance outp=1.2 outn=0.05 opb=0 onb=1.2"
} -returnCodes error -match glob -result {*not balanced*}

test balance-4 {a missing record fails} -body {
    ::riel::balance::figures "@done"
} -returnCodes error -match glob -result {*expected one balance record*}

test balance-5 {a garbled value fails} -body {
    ::riel::balance::figures "@balance outp=0.85 outn=0.85 opb=x onb=0.1"
} -returnCodes error -match glob -result {*not a finite number*}

# --------------------------------------------------------------------------
# Energy figures
# --------------------------------------------------------------------------

# Twelve cycles of 4 ns with constant supply currents and a captured
# decision that follows the input sign, except in the cycle named.
proc energy_wave {ivddl ivddh {stuck -1}} {
    set wave [dict create time {} qcap {} qbcap {} ivddl {} ivddh {}]
    for {set step 0} {$step <= 4830} {incr step} {
        set time [expr {$step * 1e-11}]
        set cycle [expr {int(($time - 0.011e-9) / 4e-9) - 1}]
        set q [expr {$cycle >= 0 && $cycle % 2 == 0}]
        if {$cycle == $stuck} { set q [expr {!$q}] }
        dict lappend wave time $time
        dict lappend wave qcap $q
        dict lappend wave qbcap [expr {!$q}]
        dict lappend wave ivddl $ivddl
        dict lappend wave ivddh $ivddh
    }
    return $wave
}

# Hand value: (100 uA * 1.2 V + 10 uA * 1.8 V) * 4 ns = 552 fJ
test energy-1 {constant currents give I V T per decision} -body {
    format %.1f [expr {1e15 * [::riel::energy::per_decision [energy_wave -100e-6 -10e-6] 1.2 1.8]}]
} -result 552.0

test energy-2 {q that toggles every cycle passes} -body {
    ::riel::energy::toggles [energy_wave -1e-6 0]
} -result {}

test energy-3 {q that misses one toggle fails} -body {
    ::riel::energy::toggles [energy_wave -1e-6 0 7]
} -returnCodes error -match glob -result {*did not toggle in cycle 7*}

test energy-4 {a waveform shorter than the measured cycles fails} -body {
    set wave [energy_wave -1e-6 0]
    foreach name {time qcap qbcap ivddl ivddh} { dict set wave $name [lrange [dict get $wave $name] 0 4000] }
    ::riel::energy::per_decision $wave 1.2 1.8
} -returnCodes error -match glob -result {*does not cover*}

# --------------------------------------------------------------------------
# Decision figures from bench output
# --------------------------------------------------------------------------

# Writes one timed point as wrdata would: q, qb, the captured levels and
# clk, with the Latch edge at 10.025 ns and q crossing at the given delay.
# The outputs start from the held decision at 0 V and 1.8 V and settle at
# the high and low levels given.
proc point_file {folder name sign delay {period 4e-9} {high 1.8} {low 0.0}} {
    set fall [expr {2 * $period + 2e-9}]
    set rise [expr {3 * $period}]
    set channel [open [file join $folder $name] w]
    for {set step 0} {$step <= 1700 + 1000 * ($period > 4e-9)} {incr step} {
        set time [expr {$fall - 2.5e-9 + $step * 3e-12}]
        set fraction [expr {min(1.0, max(0.0, ($time - $fall - 0.025e-9 - $delay) / 20e-12 + 0.5))}]
        set rising [expr {$high * $fraction}]
        set falling [expr {1.8 - (1.8 - $low) * $fraction}]
        set q  [expr {$sign > 0 ? $rising : $falling}]
        set qb [expr {$sign > 0 ? $falling : $rising}]
        set in_time [expr {$delay < $rise - $fall}]
        set captured [expr {$time > $rise + 0.02e-9 && $in_time ? ($sign > 0) : ($sign < 0)}]
        set clk [expr {$time > $fall && $time < $rise ? 0.0 : 1.2}]
        if {$time > $fall && $time < $fall + 0.05e-9} { set clk [expr {1.2 * ($fall + 0.05e-9 - $time) / 0.05e-9}] }
        puts $channel [format "%g %g %g %g %g %g %g %g %g %g" $time $q $time $qb $time $captured $time [expr {1 - $captured}] $time $clk]
    }
    close $channel
}

proc bench_output {folder {drop ""}} {
    set text ""
    foreach tap {centre top} extra {0 0.1e-9} {
        foreach magnitude {1e-3 1e-4 1e-5} delay {1.0e-9 1.115e-9 1.230e-9} {
            foreach sign {1 -1} {
                set name "point_${tap}_${sign}_$magnitude.txt"
                point_file $folder $name $sign [expr {$delay + $extra}]
                if {$name eq $drop} { file delete [file join $folder $name] }
                append text "@point tap=$tap sign=$sign magnitude=$magnitude file=$name pre_q=[expr {$sign < 0}] pre_qb=[expr {$sign > 0}]\n"
            }
        }
    }
    return "$text@done\n"
}

test figures-1 {figures from written points: slower tap and its tau} -setup {
    set folder [makeDirectory figures1]
} -body {
    set figures [lindex [::riel::decision::figures [bench_output $folder] $folder 1.2 1.8] 0]
    list [format %.3f [dict get $figures decision_ns]] [format %.1f [dict get $figures tau_ps]]
} -result {1.100 49.9}

test figures-2 {a missing waveform file fails} -setup {
    set folder [makeDirectory figures2]
} -body {
    ::riel::decision::figures [bench_output $folder point_top_-1_1e-4.txt] $folder 1.2 1.8
} -returnCodes error -match glob -result {*waveform file missing*}

# Late points in a 6 ns period with a 4.0 ns regeneration phase
proc late_output {folder first second} {
    set text ""
    foreach sign {1 -1} delay [list $first $second] {
        set name "late_top_${sign}.txt"
        point_file $folder $name $sign $delay 6e-9
        append text "@point tap=top sign=$sign magnitude=1e-3 file=$name pre_q=[expr {$sign < 0}] pre_qb=[expr {$sign > 0}]\n"
    }
    return "$text@done\n"
}

proc with_long_window {script} {
    set ::riel::bench::period 6e-9
    set ::riel::measure::window 4e-9
    set code [catch {uplevel 1 $script} result]
    set ::riel::bench::period 4e-9
    set ::riel::measure::window 2e-9
    return -code $code $result
}

test late-1 {the slower late decision is taken, slower sign first} -setup {
    set folder [makeDirectory late1]
} -body {
    with_long_window { format %.3f [expr {1e9 * [::riel::decision::late [late_output $folder 2.4e-9 2.2e-9] $folder 1.2 1.8 top]}] }
} -result 2.400

test late-2 {the slower late decision is taken, slower sign last} -setup {
    set folder [makeDirectory late2]
} -body {
    with_long_window { format %.3f [expr {1e9 * [::riel::decision::late [late_output $folder 2.2e-9 2.4e-9] $folder 1.2 1.8 top]}] }
} -result 2.400

test late-3 {a late decision past the longer window gives no figure} -setup {
    set folder [makeDirectory late3]
} -body {
    with_long_window { ::riel::decision::late [late_output $folder 2.2e-9 4.1e-9] $folder 1.2 1.8 top }
} -result {}

test figures-3 {a missing timed point fails} -setup {
    set folder [makeDirectory figures3]
} -body {
    set text [bench_output $folder]
    regsub {@point tap=top sign=-1 magnitude=1e-5[^\n]*\n} $text "" text
    ::riel::decision::figures $text $folder 1.2 1.8
} -returnCodes error -match glob -result {*timed points*}

# --------------------------------------------------------------------------
# Held decisions before the timed points
# --------------------------------------------------------------------------

set held_folder [makeDirectory held]
set held_output [bench_output $held_folder]

# The bench output with the held levels of one timed point replaced
proc held {tap sign magnitude levels} {
    set line [lindex [regexp -all -inline -line \
            "^@point tap=$tap sign=$sign magnitude=$magnitude .*\$" $::held_output] 0]
    return [string map [list $line [regsub {pre_q=\S+ pre_qb=\S+} $line $levels]] $::held_output]
}

proc held_figures {text} {
    lindex [::riel::decision::figures $text $::held_folder 1.2 1.8] 0
}

test held-1 {a held decision of the same sign before a positive point fails} -body {
    held_figures [held top 1 1e-4 "pre_q=1 pre_qb=0"]
} -returnCodes error -match glob -result {*decision before top +1e-4 V did not resolve*}

test held-2 {a held decision of the same sign before a negative point fails} -body {
    held_figures [held centre -1 1e-3 "pre_q=0 pre_qb=1"]
} -returnCodes error -match glob -result {*decision before centre -1e-3 V did not resolve*}

test held-3 {a held q or qb alone out of place fails} -body {
    list [catch {held_figures [held centre 1 1e-5 "pre_q=1 pre_qb=1"]} message] \
            [string match {*before centre +1e-5 V did not resolve*} $message] \
            [catch {held_figures [held centre 1 1e-5 "pre_q=0 pre_qb=0"]} message] \
            [string match {*before centre +1e-5 V did not resolve*} $message]
} -result {1 1 1 1}

test held-4 {held levels just on the right side of half pass} -body {
    format %.3f [dict get [held_figures [held top 1 1e-3 "pre_q=0.49 pre_qb=0.51"]] decision_ns]
} -result 1.100

test held-5 {a held q just past half fails} -body {
    held_figures [held top 1 1e-3 "pre_q=0.51 pre_qb=1"]
} -returnCodes error -match glob -result {*decision before top +1e-3 V did not resolve*}

# --------------------------------------------------------------------------
# Output swing
# --------------------------------------------------------------------------

# The smallest output swing of the centre tap's 1 mV and 10 uV points,
# each held at 0 V and 1.8 V before its decision, with the settled levels
# of the points named in levels changed
proc centre_swing {folder levels} {
    set text ""
    foreach magnitude {1e-3 1e-5} delay {1.0e-9 1.230e-9} {
        foreach sign {1 -1} {
            set name "point_centre_${sign}_$magnitude.txt"
            set settled [expr {[dict exists $levels $name] ? [dict get $levels $name] : {1.8 0.0}}]
            point_file $folder $name $sign $delay 4e-9 {*}$settled
            append text "@point tap=centre sign=$sign magnitude=$magnitude file=$name\
                    pre_q=[expr {$sign < 0}] pre_qb=[expr {$sign > 0}]\n"
        }
    }
    lassign [::riel::decision::points $text $folder 1.2 1.8 4] times swings
    format %.2f [::riel::measure::worst $swings min]
}

test swing-1 {a 1 mV point that settles 90 mV short of VDDH gives the swing} -body {
    centre_swing [makeDirectory swing1] {point_centre_1_1e-3.txt {1.71 0.0}}
} -result 95.00

test swing-2 {a 1 mV point that settles 72 mV above ground gives the swing} -body {
    centre_swing [makeDirectory swing2] {point_centre_-1_1e-3.txt {1.8 0.072}}
} -result 96.00

test swing-3 {the settled levels of a 10 uV point are not counted} -body {
    centre_swing [makeDirectory swing3] {point_centre_1_1e-5.txt {1.71 0.072}}
} -result 100.00

# --------------------------------------------------------------------------
# Late decision
# --------------------------------------------------------------------------

test outside-1 {a late decision at the end of the window fails} -body {
    ::riel::decision::outside_window {2.0e-9}
} -returnCodes error -match glob -result {*timed at 2.000 ns, inside the window*}

test outside-2 {a late decision 1 ps past the window passes} -body {
    ::riel::decision::outside_window {2.001e-9}
} -result {}

# The late run is replaced by late points at the top tap, written with
# the delays of the positive and the negative sign. An empty list of
# delays means that no late run is expected.
proc late_stand_in {settings deck_name deck_text {pauses 0}} {
    lappend ::late_runs $deck_name
    if {[llength $::late_delays] == 0} { error "a late run where none was expected" }
    return [late_output [dict get $settings SIGNOFF_DIR] {*}$::late_delays]
}

proc with_late_points {delays script} {
    set ::late_delays $delays
    set ::late_runs {}
    rename ::riel::bench::run ::riel::bench::saved_run
    interp alias {} ::riel::bench::run {} late_stand_in
    catch {uplevel 1 $script} result options
    interp alias {} ::riel::bench::run {}
    rename ::riel::bench::saved_run ::riel::bench::run
    return -options $options $result
}

proc late_settings {folder} {
    return [dict create SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST [file join $folder netlist.spice] SIGNOFF_DIR $folder \
            SIGNOFF_VDD 1.2 SIGNOFF_VDDH 1.8 SIGNOFF_CORNER tt]
}

# the top tap misses the window at 1 mV
set top_missed [times $fast {{"" 1.2e-9} {1.3e-9 1.3e-9} {1.4e-9 1.4e-9}}]
set history {threshold 0 band 0 rising 0 falling 0}
set late_thresholds [dict create centre $history top $history]

test late-4 {a late decision inside the normal window fails} -setup {
    set folder [makeDirectory late4]
} -body {
    with_late_points {1.5e-9 1.4e-9} {
        ::riel::decision::late_decision [late_settings $folder] $late_thresholds $top_missed
    }
} -returnCodes error -match glob -result {*not captured but timed at 1.500 ns, inside the window*}

test late-5 {a late decision 5 ps inside the normal window fails} -setup {
    set folder [makeDirectory late5]
} -body {
    with_late_points {1.9e-9 1.995e-9} {
        ::riel::decision::late_decision [late_settings $folder] $late_thresholds $top_missed
    }
} -returnCodes error -match glob -result {*timed at 1.995 ns, inside the window*}

test late-6 {a late decision 5 ps past the normal window is taken} -setup {
    set folder [makeDirectory late6]
} -body {
    with_late_points {2.005e-9 1.9e-9} {
        format %.4f [expr {1e9 * [::riel::decision::late_decision [late_settings $folder] \
                $late_thresholds $top_missed]}]
    }
} -result 2.0050

test missed-1 {with every 1 mV point resolved no late run is made} -setup {
    set folder [makeDirectory missed1]
} -body {
    with_late_points {} {
        set figures [::riel::decision::late_figures [late_settings $folder] $late_thresholds \
                [times $fast $slow] {decision_ns 1.2}]
    }
    list $figures $::late_runs
} -result {{decision_ns 1.2} {}}

test missed-2 {one tap that missed takes decision_ns from the late run} -setup {
    set folder [makeDirectory missed2]
} -body {
    with_late_points {2.2e-9 2.4e-9} {
        set figures [::riel::decision::late_figures [late_settings $folder] $late_thresholds \
                $top_missed {error_rate 1.55}]
    }
    list [format %.3f [dict get $figures decision_ns]] $::late_runs
} -errorOutput "note: decision_ns is timed in a 4.0 ns regeneration phase at tap top\n" -result {2.400 late.sp}

test missed-3 {a late run that misses the longer window leaves decision_ns out} -setup {
    set folder [makeDirectory missed3]
} -body {
    with_late_points {2.2e-9 4.1e-9} {
        ::riel::decision::late_figures [late_settings $folder] $late_thresholds $top_missed {error_rate 1.55}
    }
} -errorOutput "note: the 1 mV input does not resolve in 4.0 ns either\n" -result {error_rate 1.55}

cleanupTests
