# ==========================================================================
# riel.test  RIEL characterisation fits, readers and generated files
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require riel

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]
        && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]

# A run from the project's root would otherwise make its scratch folder
# inside the package folder riel/.
set scratch [file join [::tcltest::temporaryDirectory] riel_test_scratch]
file delete -force $scratch
file mkdir $scratch

# --------------------------------------------------------------------------
# Synthetic devices
# --------------------------------------------------------------------------

# Linear-region current of a device with a smooth turn-on and mobility
# loss, at the 50 mV drain of the characterisation
proc linear_sweep {threshold beta} {
    set gate {}
    set current {}
    set slope 0.04
    for {set index 0} {$index <= 600} {incr index} {
        set vg [expr {0.002 * $index}]
        set drive [expr {$slope * log(1.0 + exp(($vg - $threshold - 0.025) / $slope))}]
        lappend gate $vg
        lappend current [expr {$beta * $drive * 0.05 / (1.0 + 0.8 * $drive)}]
    }
    return [list $gate $current]
}

test extrapolated-1 {the threshold of a smooth device lies near its true value} -body {
    lassign [linear_sweep 0.45 1e-3] gate current
    lassign [::riel::fit::extrapolated $gate $current 0.05] threshold beta
    expr {abs($threshold - 0.45) < 0.03 && $beta > 0.5e-3 && $beta < 1e-3}
} -result 1

test extrapolated-2 {a 3 mV shift reads as 3 mV within 10 uV, in both orders} -body {
    lassign [linear_sweep 0.45 1e-3] gate first
    lassign [linear_sweep 0.453 1e-3] gate second
    set low [lindex [::riel::fit::extrapolated $gate $first 0.05] 0]
    set high [lindex [::riel::fit::extrapolated $gate $second 0.05] 0]
    list [expr {abs(($high - $low) - 0.003) < 1e-5}] [expr {abs(($low - $high) + 0.003) < 1e-5}]
} -result {1 1}

test extrapolated-3 {a 2 % current factor step reads as 2 %} -body {
    lassign [linear_sweep 0.45 1e-3] gate first
    lassign [linear_sweep 0.45 1.02e-3] gate second
    set ratio [expr {[lindex [::riel::fit::extrapolated $gate $second 0.05] 1]
            / [lindex [::riel::fit::extrapolated $gate $first 0.05] 1]}]
    expr {abs($ratio - 1.02) < 1e-6}
} -result 1

test extrapolated-4 {a sweep that ends before the device turns on fails} -body {
    lassign [linear_sweep 1.5 1e-3] gate current
    ::riel::fit::extrapolated $gate $current 0.05
} -returnCodes error -match glob -result {*largest transconductance at the end of the sweep*}

test extrapolated-5 {a sweep of four points fails} -body {
    ::riel::fit::extrapolated {0 0.1 0.2 0.3} {0 1 2 3} 0.05
} -returnCodes error -match glob -result {*too short*}

test extrapolated-6 {a gate sweep that does not rise fails} -body {
    ::riel::fit::extrapolated {0 0.1 0.1 0.3 0.4 0.5} {0 1 2 3 4 5} 0.05
} -returnCodes error -match glob -result {*does not rise*}

test extrapolated-7 {a garbled drain voltage fails} -body {
    lassign [linear_sweep 0.45 1e-3] gate current
    ::riel::fit::extrapolated $gate $current fifty
} -returnCodes error -match glob -result {*not a finite number*}

test constant-current-1 {the gate voltage at a current level, on the logarithm} -body {
    format %.4f [::riel::fit::constant_current {0.1 0.2 0.3} {1e-9 1e-8 1e-7} 1e-8]
} -result 0.2000

test constant-current-2 {a level just past the last current fails} -body {
    ::riel::fit::constant_current {0.1 0.2 0.3} {1e-9 1e-8 1e-7} 1.0001e-7
} -returnCodes error -match glob -result {*never reaches*}

test constant-current-3 {a level at the last current is reached} -body {
    format %.4f [::riel::fit::constant_current {0.1 0.2 0.3} {1e-9 1e-8 1e-7} 1e-7]
} -result 0.3000

test constant-current-4 {a current above the level from the start fails} -body {
    ::riel::fit::constant_current {0.1 0.2 0.3} {2e-8 3e-8 4e-8} 1e-8
} -returnCodes error -match glob -result {*never reaches*}

# --------------------------------------------------------------------------
# Statistics and fits
# --------------------------------------------------------------------------

test sigma-1 {sample standard deviation} -body {
    format %.6f [::riel::fit::sigma {1 2 3 4}]
} -result 1.290994

test sigma-2 {one value has no spread} -body {
    ::riel::fit::sigma {1}
} -returnCodes error -match glob -result {*of 1 values*}

test chi-square-1 {quantiles of 100 degrees of freedom against the table} -body {
    list [format %.1f [::riel::fit::chi_square 100 1.959964]] [format %.1f [::riel::fit::chi_square 100 -1.959964]]
} -result {129.6 74.2}

# sigma of pair differences that follow A / sqrt(area) exactly
proc exact_points {coefficient areas pairs} {
    set points {}
    foreach area $areas { lappend points [list $area [expr {$coefficient / sqrt($area)}] $pairs] }
    return $points
}

test pelgrom-1 {an exact Pelgrom set returns its coefficient inside its interval} -body {
    lassign [::riel::fit::pelgrom [exact_points 5.0 {0.5 4 24} 100] 3] value low high
    list [format %.4f $value] [expr {$low < 5.0 && $high > 5.0}] [expr {$high / $low < 1.25}]
} -result {5.0000 1 1}

test pelgrom-2 {two areas where three are needed fail} -body {
    ::riel::fit::pelgrom [exact_points 5.0 {0.5 4} 100] 3
} -returnCodes error -match glob -result {*on 2 areas, where 3 are needed*}

test pelgrom-3 {an area one pair short of the least fails} -body {
    set points [exact_points 5.0 {0.5 4 24} 100]
    lset points 1 2 [expr {$::riel::fit::least_pairs - 1}]
    ::riel::fit::pelgrom $points 3
} -returnCodes error -match glob -result {*has 49 pairs, where 50 are needed*}

test pelgrom-4 {an area at the least pair count fits} -body {
    set points [exact_points 5.0 {0.5 4 24} 100]
    lset points 1 2 $::riel::fit::least_pairs
    format %.4f [lindex [::riel::fit::pelgrom $points 3] 0]
} -result 5.0000

test pelgrom-5 {a garbled point fails} -body {
    ::riel::fit::pelgrom {{0.5 7.07 100} {4 2.5} {24 1.02 100}} 3
} -returnCodes error -match glob -result {*garbled fit point*}

test pelgrom-6 {a sigma that is not a number fails} -body {
    ::riel::fit::pelgrom {{0.5 7.07 100} {4 nan 100} {24 1.02 100}} 3
} -returnCodes error -match glob -result {*not a finite number*}

test pelgrom-7 {one area twice fails} -body {
    ::riel::fit::pelgrom {{0.5 7.07 100} {0.5 7.07 100} {24 1.02 100}} 3
} -returnCodes error -match glob -result {*appears twice*}

test agree-1 {figures a factor 1.5 apart agree, in both orders} -body {
    list [::riel::fit::agree 1.5 1.0] [::riel::fit::agree 1.0 1.5]
} -result {1 1}

test agree-2 {figures just past a factor 1.5 apart disagree, in both orders} -body {
    list [::riel::fit::agree 1.501 1.0] [::riel::fit::agree 1.0 1.501]
} -result {0 0}

test agree-3 {a factor of two disagrees, in both orders} -body {
    list [::riel::fit::agree 2.0 1.0] [::riel::fit::agree 1.0 2.0]
} -result {0 0}

test agree-4 {a zero or negative figure disagrees} -body {
    list [::riel::fit::agree 0 1.0] [::riel::fit::agree 1.0 -1.0]
} -result {0 0}

test extreme-1 {the largest and least of unequal values, in both orders} -body {
    list [::riel::fit::extreme {a 1 b 2} max] [::riel::fit::extreme {b 2 a 1} max] \
         [::riel::fit::extreme {a 1 b 2} min] [::riel::fit::extreme {b 2 a 1} min]
} -result {{b 2} {b 2} {a 1} {a 1}}

test extreme-2 {no figures fail} -body {
    ::riel::fit::extreme {} max
} -returnCodes error -match glob -result {*no figures*}

test extreme-3 {a garbled figure fails} -body {
    ::riel::fit::extreme {a 1 b two} max
} -returnCodes error -match glob -result {*not a finite number*}

test extremes-1 {worst threshold corner and largest A_VT, in both orders} -body {
    set mismatch {first {avt_mv_um 4.0} second {avt_mv_um 9.0}}
    set reversed {second {avt_mv_um 9.0} first {avt_mv_um 4.0}}
    set thresholds {first {0.15 {tt {0.7 0.6} ss_cold {0.8 0.75} ff_hot {0.5 0.4}}}}
    set turned {first {0.15 {ff_hot {0.5 0.4} ss_cold {0.8 0.75} tt {0.7 0.6}}}}
    set one [::riel::characterise::extremes $mismatch $thresholds]
    set two [::riel::characterise::extremes $reversed $turned]
    list [dict get $one largest_avt] [dict get $two largest_avt] [dict get $one first 0.15] [dict get $two first 0.15]
} -result {{second 9.0} {second 9.0} {highest {ss_cold 0.75} lowest {ff_hot 0.4}} {highest {ss_cold 0.75} lowest {ff_hot 0.4}}}

test differences-1 {pair differences in mV and %, first minus second} -body {
    lassign [::riel::characterise::differences {{0.502 1.01e-3} {0.500 0.99e-3}}] thresholds factors
    list [format %.3f [lindex $thresholds 0]] [format %.3f [lindex $factors 0]]
} -result {2.000 2.000}

test seeds-1 {every group of a kit draws its own seeds} -body {
    set all {}
    foreach device {0 1 2} { foreach area {0 1 2 3 4} { lappend all {*}[::riel::characterise::group_seeds $device $area] } }
    expr {[llength $all] == [llength [lsort -unique $all]]}
} -result 1

# --------------------------------------------------------------------------
# ngspice runs and tables
# --------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test table-1 {a wrdata table reads by column} -body {
    set path [write_file [file join $scratch table1.txt] " v-sweep i(Vd0) i(Vd1)\n 0 1e-9 2e-9\n 0.002 3e-9 4e-9\n"]
    lmap value [dict get [::riel::spice::table $path {i(Vd0) i(Vd1)}] i(Vd1)] { format %.2g $value }
} -result {2e-09 4e-09}

test table-2 {a column in the wrong place fails} -body {
    set path [write_file [file join $scratch table2.txt] " v-sweep i(Vd1) i(Vd0)\n 0 1e-9 2e-9\n"]
    ::riel::spice::table $path {i(Vd0) i(Vd1)}
} -returnCodes error -match glob -result {*has column 'i(Vd1)' where 'i(Vd0)' belongs*}

test table-3 {a short row fails} -body {
    set path [write_file [file join $scratch table3.txt] " v-sweep i(Vd0) i(Vd1)\n 0 1e-9 2e-9\n 0.002 3e-9\n"]
    ::riel::spice::table $path {i(Vd0) i(Vd1)}
} -returnCodes error -match glob -result {*row 2 of * is garbled*}

test table-4 {a value that is not a number fails} -body {
    set path [write_file [file join $scratch table4.txt] " v-sweep i(Vd0)\n 0 1e-9\n 0.002 nan\n"]
    ::riel::spice::table $path {i(Vd0)}
} -returnCodes error -match glob -result {*not a finite number*}

test table-5 {a missing table fails} -body {
    ::riel::spice::table [file join $scratch none.txt] {i(Vd0)}
} -returnCodes error -match glob -result {*table missing*}

test table-6 {a table with a header alone fails} -body {
    set path [write_file [file join $scratch table6.txt] " v-sweep i(Vd0)\n"]
    ::riel::spice::table $path {i(Vd0)}
} -returnCodes error -match glob -result {*holds no points*}

proc logs {name out err} {
    set folder [file join $::scratch $name]
    write_file [file join $folder deck.out] $out
    if {$err ne "none"} { write_file [file join $folder deck.err] $err }
    return $folder
}

test check-1 {a clean run returns its output} -body {
    string trim [::riel::spice::check [logs check1 "No. of Data Rows : 1\n@done\n" ""] 0 "run"]
} -result "No. of Data Rows : 1\n@done"

test check-2 {a run without the end marker fails} -body {
    ::riel::spice::check [logs check2 "No. of Data Rows : 1\n" ""] 0 "run"
} -returnCodes error -match glob -result {*no end marker*}

test check-3 {a nonzero exit fails} -body {
    ::riel::spice::check [logs check3 "@done\n" ""] 1 "run"
} -returnCodes error -match glob -result {*exited with status 1*}

test check-4 {an error line fails} -body {
    ::riel::spice::check [logs check4 "@done\n" "Error: unknown subckt: xfoo\n"] 0 "run"
} -returnCodes error -match glob -result {*ngspice failed*}

test check-5 {a missing error output fails} -body {
    ::riel::spice::check [logs check5 "@done\n" none] 0 "run"
} -returnCodes error -match glob -result {*wrote no deck.err*}

test check-6 {failed gmin and source stepping read as no convergence} -body {
    ::riel::spice::check [logs check6 "@done\n" "Warning: Dynamic gmin stepping failed\n"] 0 "thresholds at ss_cold"
} -returnCodes error -match glob -result {riel: thresholds at ss_cold did not converge*}

test check-7 {a real operating point that does not converge fails} -constraints ngspice -body {
    set folder [file join $scratch check7]
    set channel [open [file join $root tests cases no_convergence.sp] r]
    set deck [read $channel]
    close $channel
    ::riel::spice::prepare $folder [::riel::kit::get sky130] $deck
    ::riel::spice::pool [list [list run $folder "corner nocorner"]]
} -returnCodes error -match glob -result {riel: corner nocorner did not converge*}

test pool-1 {a run without ngspice on the PATH fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty]
    set status [catch {::riel::spice::pool {{run /nowhere "run"}}} message]
    set ::env(PATH) $saved
    list $status $message
} -result {1 {riel: ngspice is not on the PATH}}

# --------------------------------------------------------------------------
# Kits
# --------------------------------------------------------------------------

test kit-1 {a kit that RIEL does not know fails} -body {
    ::riel::kit::get nokit
} -returnCodes error -result {riel: unknown kit 'nokit' (known: sky130, sg13g2)}

test kit-2 {a PDK_ROOT without the kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nopdk]
    file mkdir $::env(PDK_ROOT)
    set status [catch {::riel::kit::get sky130} message]
    set ::env(PDK_ROOT) $saved
    list $status [string match {*kit sky130 is not on this machine*} $message]
} -result {1 1}

test kit-3 {a kit folder without its model library fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch emptykit]
    file mkdir [file join $::env(PDK_ROOT) sky130A]
    set status [catch {::riel::kit::get sky130} message]
    set ::env(PDK_ROOT) $saved
    list $status [string match {*has no model file*sky130.lib.spice} $message]
} -result {1 1}

test kit-4 {corners come from the locked limits file} -constraints ngspice -body {
    dict keys [dict get [::riel::kit::get sky130] corners]
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test kit-5 {a limits file corner without a supply fails} -body {
    set path [write_file [file join $scratch limits.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"]
    ::riel::kit::corners $path
} -returnCodes error -match glob -result {*has no vdd*}

test kit-6 {a garbled corner temperature fails} -body {
    set path [write_file [file join $scratch limits2.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = warm\nvdd = 1.2\n"]
    ::riel::kit::corners $path
} -returnCodes error -match glob -result {*has temp 'warm'*}

test kit-10 {a garbled VDDH in a corner fails} -body {
    set path [write_file [file join $scratch limits3.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\nvdd = 1.2\nparams = {vddh = high}\n"]
    ::riel::kit::corners $path
} -returnCodes error -match glob -result {*corner tt * has params '{vddh = high}'*}

test kit-11 {a corner line that does not read fails} -body {
    set path [write_file [file join $scratch limits4.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"]
    ::riel::kit::corners $path
} -returnCodes error -match glob -result {*corner line that does not read: process tt*}

test kit-12 {a corner's VDDH is read} -body {
    set path [write_file [file join $scratch limits5.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\nvdd = 1.2\nparams = {vddh = 1.8}\n"]
    ::riel::kit::corners $path
} -result {tt {tt 27 1.2 1.8}}

test kit-7 {a garbled seed fails} -constraints ngspice -body {
    ::riel::kit::header [::riel::kit::get sky130] tt 27 seven
} -returnCodes error -match glob -result {*seed must be an integer*}

test kit-8 {the documented mismatch is read from the kit's own files} -constraints ngspice -body {
    set kit [::riel::kit::get sky130]
    ::riel::kit::documented_sigma $kit nfet_01v8
} -result 0.003356

test kit-9 {metal 1 capacitance per um of a minimum wire, by hand} -constraints ngspice -body {
    # 25.78 aF/um^2 times 0.14 um plus two fringes of 40.57 aF/um
    format %.2f [::riel::kit::metal_capacitance [::riel::kit::get sky130]]
} -result 84.75

test garbled-library-1 {a garbled model library fails the characterisation and writes nothing} -constraints ngspice -body {
    set saved $::env(PDK_ROOT)
    set fake [file join $scratch garbledpdk]
    foreach relative {sky130A/libs.tech/combined/sky130.lib.spice sky130A/libs.tech/combined/continuous/models_global.spice} {
        write_file [file join $fake $relative] "* garbled\n.lib tt\nthis line is no SPICE\n"
    }
    set saved_root $::riel::root
    set ::riel::root [file join $scratch garbledroot]
    file mkdir [file join $::riel::root signoff]
    file copy -force [file join $saved_root signoff comparator_sky130.limits.toml] [file join $::riel::root signoff]
    set ::env(PDK_ROOT) $fake
    set status [catch {::riel::characterise::run sky130 2} message]
    set ::env(PDK_ROOT) $saved
    set folder [file join $::riel::root kits sky130]
    set written [concat [glob -nocomplain -directory $folder *] [glob -nocomplain -directory $folder -types hidden *]]
    set ::riel::root $saved_root
    list $status [string match {riel: mismatch run*} $message] $written
} -result {1 1 {}}

# --------------------------------------------------------------------------
# Generated files
# --------------------------------------------------------------------------

test store-1 {a write that cannot finish leaves no file} -body {
    set blocker [write_file [file join $scratch blocker] "file, not folder"]
    set status [catch {::riel::store::write [file join $blocker inner.tcl] "set x 1\n"} message]
    list $status [file exists [file join $blocker inner.tcl]]
} -result {1 0}

test store-2 {a written file replaces the old one whole} -body {
    set path [file join $scratch store2 table.tcl]
    ::riel::store::write $path "set table {a 1}\n"
    ::riel::store::write $path "set table {a 2}\n"
    list [dict get [::riel::store::load $path table {a}] a] [glob -nocomplain -directory [file dirname $path] -types hidden *.partial]
} -result {2 {}}

test store-3 {a generated file without a required key fails} -body {
    set path [write_file [file join $scratch store3.tcl] "set table {a 1}\n"]
    ::riel::store::load $path table {a b}
} -returnCodes error -match glob -result {*has no b}

test store-4 {a garbled generated file fails} -body {
    set path [write_file [file join $scratch store4.tcl] "set table \{a 1\n"]
    ::riel::store::load $path table {a}
} -returnCodes error -match glob -result {*does not read*}

test store-5 {a generated file that runs commands is refused} -body {
    set path [write_file [file join $scratch store5.tcl] "exec true\nset table {a 1}\n"]
    ::riel::store::load $path table {a}
} -returnCodes error -match glob -result {*does not read*}

foreach kit {sky130 sg13g2} {
    test committed-$kit-1 "the committed $kit characterisation reads and names its generator" -body {
        set data [::riel::characterise::load $kit]
        set channel [open [file join $root kits $kit characterisation.tcl] r]
        set text [read $channel]
        close $channel
        list [dict get $data kit] [string match "*Generated by riel/characterise.tcl with 'bin/riel characterise $kit*" $text]
    } -result [list $kit 1]

    test committed-$kit-2 "every second method of $kit agrees within a factor 1.5" -body {
        set data [::riel::characterise::load $kit]
        set bad {}
        dict for {check entry} [dict get $data checks] {
            lassign $entry first second about status
            if {$status eq "below"} {
                if {$first >= $::riel::characterise::beta_floor || $second >= $::riel::characterise::beta_floor} { lappend bad $check }
            } elseif {$status ne "agree" || ![::riel::fit::agree $first $second]} {
                lappend bad $check
            }
        }
        set bad
    } -result {}

    test committed-$kit-3 "every $kit device type holds three fit areas and two others" -body {
        set data [::riel::characterise::load $kit]
        set counts {}
        dict for {device facts} [dict get $data mismatch] {
            set sets {}
            dict for {geometry group} [dict get $facts areas] { lappend sets [dict get $group set] }
            lappend counts [llength [lsearch -all $sets fit]] [llength [lsearch -all $sets second]]
        }
        lsort -unique $counts
    } -result {2 3}
}

test committed-factor-1 {a fit doubled against its second fit disagrees} -body {
    set data [::riel::characterise::load sky130]
    set facts [dict get $data mismatch nfet_01v8]
    ::riel::fit::agree [expr {2 * [dict get $facts avt_mv_um]}] [dict get $facts second_avt_mv_um]
} -result 0

# One small group again: nfet_01v8, the smallest fit area, its 20 seeds
test rerun-1 {one group rerun matches the committed characterisation} -constraints ngspice -body {
    set data [::riel::characterise::load sky130]
    set group [dict get $data mismatch nfet_01v8 areas {1 0.5}]
    lassign [dict get $group seeds] first last
    set seeds {}
    for {set seed $first} {$seed <= $last} {incr seed} { lappend seeds $seed }
    set ::riel::spice::jobs 2
    set fresh [::riel::characterise::group [::riel::kit::get sky130] nfet_01v8 1 0.5 $seeds [file join $scratch rerun]]
    set off {}
    foreach key {pairs mean_dvt_mv sigma_dvt_mv sigma_dbeta_pct} {
        set old [dict get $group $key]
        set new [dict get $fresh $key]
        if {abs($new - $old) > 1e-3 * abs($old) + 1e-4} { lappend off "$key $old $new" }
    }
    list [llength $seeds] $off
} -result {20 {}}

# --------------------------------------------------------------------------
# Wiring table
# --------------------------------------------------------------------------

proc wiring_netlist {scale} {
    set text "* wiring case\n.subckt lg_comparator a b\n"
    set index 0
    foreach net {xcore_da xcore_db outp outn xcore_tail latch_r} value {10 10 5 5 20 8} {
        append text "C$index $net 0 [expr {$value * $scale}]f\n"
        incr index
    }
    append text "C$index xcore_da outp 1f\n.ends\n"
    return $text
}

test wiring-1 {net capacitance sums capacitors to ground and to other nets} -body {
    set path [write_file [file join $scratch wiring1.spice] [wiring_netlist 1]]
    set values [::riel::wiring::measure $path]
    list [dict get $values DA] [dict get $values OUTP] [dict get $values TAIL]
} -result {11.000 6.000 20.000}

test wiring-2 {a net missing from the extraction fails} -body {
    set path [write_file [file join $scratch wiring2.spice] "* case\nC0 xcore_da 0 1f\n"]
    ::riel::wiring::measure $path
} -returnCodes error -match glob -result {*has no extracted capacitance*}

test wiring-3 {a garbled capacitor fails} -body {
    set path [write_file [file join $scratch wiring3.spice] "[wiring_netlist 1]C9 outp 0\n"]
    ::riel::wiring::measure $path
} -returnCodes error -match glob -result {*garbled capacitor line*}

set table {kit sky130 estimate 0 source case nets {DA 10.0 DB 10.0 OUTP 4.0 OUTN 4.0 TAIL 20.0 LATCH_R 8.0}}

test wiring-4 {5 % either way holds, just past it fails, in both senses} -body {
    set rows [::riel::wiring::compare $::table {DA 10.49 DB 9.51 OUTP 4.0 OUTN 4.0 TAIL 21.01 LATCH_R 7.59}]
    set result {}
    foreach row $rows { lappend result [lindex $row 0] [lindex $row end] }
    set result
} -result {DA 1 DB 1 OUTP 1 OUTN 1 TAIL 0 LATCH_R 0}

test wiring-5 {the 0.2 fF floor holds on small nets, just past it fails} -body {
    set rows [::riel::wiring::compare $::table {DA 10 DB 10 OUTP 4.19 OUTN 3.79 TAIL 20 LATCH_R 8}]
    list [lindex $rows 2 end] [lindex $rows 3 end]
} -result {1 0}

test wiring-6 {an estimate cannot be compared with an extraction} -body {
    ::riel::wiring::compare [dict replace $::table estimate 1] {DA 10}
} -returnCodes error -match glob -result {*is an estimate*}

test wiring-7 {a fresh extraction without a net of the table fails} -body {
    ::riel::wiring::compare $::table {DA 10 DB 10}
} -returnCodes error -match glob -result {*has no net OUTP*}

test wiring-8 {the committed tables read, sg13g2 as an estimate from sky130} -body {
    set sky [::riel::wiring::load sky130]
    set ihp [::riel::wiring::load sg13g2]
    list [dict get $sky estimate] [dict get $ihp estimate] [dict get $ihp scaled_from] \
         [expr {abs([dict get $ihp nets DA] - [dict get $sky nets DA] * [dict get $ihp ratio]) < 0.002}]
} -result {0 1 sky130 1}

test command-1 {bin/riel with the made-up kit nokit exits nonzero and names it} -body {
    set status [catch {exec tclsh [file join $root bin riel] characterise nokit} message]
    list $status [string match {*unknown kit 'nokit'*} $message]
} -result {1 1}

test command-2 {bin/riel without a command prints its use and exits 2} -body {
    catch {exec tclsh [file join $root bin riel]} message options
    list [lindex [dict get $options -errorcode] end] [string match {usage: bin/riel*} $message]
} -result {2 1}

file delete -force $scratch
cleanupTests
