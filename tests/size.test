# ==========================================================================
# size.test  RIEL sizing steps, readers and written views
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require riel

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]
        && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]

set scratch [file join [::tcltest::temporaryDirectory] size_test_scratch]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A project root holding copies of the sizer's inputs, so that a test can
# damage one of them
proc fake_root {name} {
    set fake [file join $::scratch $name]
    file delete -force $fake
    foreach relative {signoff/comparator_sky130.limits.toml kits/sky130/characterisation.tcl
            kits/sky130/wiring.tcl kits/sky130/sizing.tcl kits/sky130/placement.tcl} {
        file mkdir [file dirname [file join $fake $relative]]
        file copy [file join $::root $relative] [file join $fake $relative]
    }
    return $fake
}

proc with_root {fake script} {
    set saved $::riel::root
    set ::riel::root $fake
    set code [catch {uplevel 1 $script} result options]
    set ::riel::root $saved
    return -options $options $result
}

set characterisation [::riel::characterise::load sky130]
set settings [::riel::size::settings sky130]

# --------------------------------------------------------------------------
# Specification rows
# --------------------------------------------------------------------------

test spec-1 {the offset row and its sample count read from the locked limits} -body {
    set spec [::riel::size::spec [file join $root signoff comparator_sky130.limits.toml]]
    list [dict get $spec offset_sigma max] [dict get $spec offset_sigma samples] [dict get $spec decision_time max]
} -result {5 40 2}

test spec-2 {a limits file without the energy row fails and names it} -body {
    set text [read_file [file join $root signoff comparator_sky130.limits.toml]]
    set text [string map {{name      = "energy"} {name      = "power"}} $text]
    ::riel::size::spec [write_file [file join $scratch no_energy.toml] $text]
} -returnCodes error -match glob -result {*no spec row energy*}

test spec-3 {a garbled limit fails} -body {
    set text [read_file [file join $root signoff comparator_sky130.limits.toml]]
    set text [string map {{max       = 2
unit      = "ns"} {max       = two
unit      = "ns"}} $text]
    ::riel::size::spec [write_file [file join $scratch garbled.toml] $text]
} -returnCodes error -match glob -result {*max of spec row decision_time is not a finite number*}

test spec-4 {an offset row without its sample count fails} -body {
    set text [read_file [file join $root signoff comparator_sky130.limits.toml]]
    regsub {samples   = 40} $text {} text
    ::riel::size::spec [write_file [file join $scratch no_samples.toml] $text]
} -returnCodes error -match glob -result {*offset_sigma * gives no sample count*}

test spec-5 {a line that does not read fails} -body {
    set text [read_file [file join $root signoff comparator_sky130.limits.toml]]
    set text [string map {{name      = "noise"} {name      = "noise"
this is no key}} $text]
    ::riel::size::spec [write_file [file join $scratch unread.toml] $text]
} -returnCodes error -match glob -result {*does not read: this is no key*}

test spec-6 {a missing limits file fails} -body {
    ::riel::size::spec [file join $scratch none.toml]
} -returnCodes error -match glob -result {*limits file missing*}

# --------------------------------------------------------------------------
# Offset budget
# --------------------------------------------------------------------------

test target-1 {40 samples and two standard errors: 5 mV over 1 + 2/sqrt(78)} -body {
    format %.4f [::riel::size::offset_target 5 40 2]
} -result 4.0768

test target-2 {more samples give a target nearer the row} -body {
    expr {[::riel::size::offset_target 5 100 2] > [::riel::size::offset_target 5 40 2]}
} -result 1

test avt-1 {A_VT at a characterised area is that area's figure} -body {
    ::riel::size::avt $characterisation pfet_01v8_lvt 4.0
} -result 15.0272

test avt-2 {A_VT is held at the end areas} -body {
    list [::riel::size::avt $characterisation pfet_01v8_lvt 100] [::riel::size::avt $characterisation pfet_01v8_lvt 0.1]
} -result {13.1339 14.903}

test avt-3 {A_VT between two areas lies between their figures, in log area} -body {
    set low [::riel::size::avt $characterisation pfet_01v8_lvt 12.0]
    set high [::riel::size::avt $characterisation pfet_01v8_lvt 24.0]
    set middle [::riel::size::avt $characterisation pfet_01v8_lvt [expr {sqrt(12.0 * 24.0)}]]
    format %.4f [expr {$middle - ($low + $high) / 2.0}]
} -result 0.0000

test avt-4 {a device that is not characterised fails} -body {
    ::riel::size::avt $characterisation nokit_device 1
} -returnCodes error -match glob -result {*no mismatch of nokit_device*}

test factor-1 {equal gm at the centre: the four devices give twice one device} -body {
    ::riel::size::tap_factor {XMP1 1e-3 XMP2 1e-3 XMP3 1e-3 XMP4 1e-3}
} -result 2.0

test factor-2 {at an outer tap, by hand, in both orders of weak and strong} -body {
    set weak 1e-4
    set strong 9e-4
    set hand [expr {sqrt(2 * $weak ** 2 + 2 * $strong ** 2) / (($weak + $strong) / 2.0)}]
    set a [::riel::size::tap_factor [dict create XMP1 $weak XMP2 $strong XMP3 $strong XMP4 $weak]]
    set b [::riel::size::tap_factor [dict create XMP1 $strong XMP2 $weak XMP3 $weak XMP4 $strong]]
    list [expr {abs($a - $hand) < 1e-12}] [expr {abs($b - $hand) < 1e-12}]
} -result {1 1}

test factor-3 {a device with no gm fails} -body {
    ::riel::size::tap_factor {XMP1 1e-3 XMP2 0 XMP3 1e-3 XMP4 1e-3}
} -returnCodes error -match glob -result {*gm of XMP2 is not positive*}

test offset-1 {the prediction by hand: each stage-two pair through its own gain} -body {
    set sigmas {input 2.0 loop 8.0 hold 3.0 loop_tail 4.0}
    set result [::riel::size::offset $sigmas 2.0 {loop 16.0 hold 6.0 loop_tail 2.0}]
    set hand [expr {sqrt(2.0) * sqrt((8.0 / 16.0) ** 2 + (3.0 / 6.0) ** 2 + (4.0 / 2.0) ** 2)}]
    list [dict get $result input] [format %.6f [expr {[dict get $result loop] - $hand}]] \
            [format %.6f [expr {[dict get $result total] - hypot(4.0, $hand)}]]
} -result {4.0 0.000000 0.000000}

test offset-2 {a larger gain to the loop lowers the loop's share, and so does one to the tails} -body {
    set sigmas {input 2.0 loop 8.0 hold 3.0 loop_tail 4.0}
    list [expr {[dict get [::riel::size::offset $sigmas 2.0 {loop 20.0 hold 6.0 loop_tail 2.0}] loop]
            < [dict get [::riel::size::offset $sigmas 2.0 {loop 10.0 hold 6.0 loop_tail 2.0}] loop]}] \
            [expr {[dict get [::riel::size::offset $sigmas 2.0 {loop 10.0 hold 6.0 loop_tail 4.0}] loop]
            < [dict get [::riel::size::offset $sigmas 2.0 {loop 10.0 hold 6.0 loop_tail 2.0}] loop]}]
} -result {1 1}

test offset-3 {a gain of zero or below fails, and so does a missing one} -body {
    list [catch {::riel::size::offset {input 2.0 loop 8.0 hold 3.0 loop_tail 4.0} 2.0 {loop -3.0 hold 6.0 loop_tail 2.0}} a] \
            [string match {*gain to the loop devices must be positive*} $a] \
            [catch {::riel::size::offset {input 2.0 loop 8.0 hold 3.0 loop_tail 4.0} 2.0 {loop 3.0 hold 6.0}} b] \
            [string match {*gain to the loop_tail devices*} $b]
} -result {1 1 1 1}

test corners-1 {each tap keeps its worst corner, whichever order the corners come in} -body {
    set forward {tt {centre {total 3.0} top {total 4.6}} ff_hot {centre {total 3.2} top {total 4.1}}}
    set backward {ff_hot {centre {total 3.2} top {total 4.1}} tt {centre {total 3.0} top {total 4.6}}}
    lmap predictions [list $forward $backward] {
        set worst [::riel::size::worst_corners $predictions]
        list [dict get $worst centre corner] [dict get $worst top corner]
    }
} -result {{ff_hot tt} {ff_hot tt}}

test corners-2 {a corner just above another binds} -body {
    dict get [::riel::size::worst_corners {tt {top {total 4.50}} ss_cold {top {total 4.51}}}] top corner
} -result ss_cold

test corners-3 {a corner without a tap, a garbled total and no corner at all fail} -body {
    list [catch {::riel::size::worst_corners {tt {centre {total 3.0} top {total 4.0}} ss_cold {centre {total 3.1}}}} a] \
            [string match {*no offset prediction at ss_cold, tap top*} $a] \
            [catch {::riel::size::worst_corners {tt {top {total lots}}}} b] [string match {*not a finite number*} $b] \
            [catch {::riel::size::worst_corners {}} c] [string match {*at any corner*} $c]
} -result {1 1 1 1 1 1}

test width-1 {the input width meets its share and one step less does not} -body {
    set width [::riel::size::input_width $characterisation $settings 2.25 3.6]
    set per_device [expr {[::riel::size::avt $characterisation pfet_01v8_lvt $width] / sqrt(2.0)}]
    set below [expr {$width - 1.0}]
    set per_below [expr {[::riel::size::avt $characterisation pfet_01v8_lvt $below] / sqrt(2.0)}]
    list [expr {2.25 * $per_device / sqrt($width) <= 3.6}] [expr {2.25 * $per_below / sqrt($below) <= 3.6}]
} -result {1 0}

test width-2 {a tighter share needs a wider device} -body {
    expr {[::riel::size::input_width $characterisation $settings 2.25 3.0]
            > [::riel::size::input_width $characterisation $settings 2.25 3.6]}
} -result 1

test resize-1 {a loop that fills the whole budget is no feasible size} -body {
    set budget {offset_corners {tt {centre {factor 2.0 input 3.0 loop 4.2 total 5.2 target 4.0 limit 5 corner tt}}}}
    ::riel::size::resize $settings [dict get $settings devices] $characterisation $budget
} -returnCodes error -match glob -result {*no feasible size*fills the whole budget*}

test resize-2 {input wider than the largest allowed is no feasible size} -body {
    set capped $settings
    dict set capped input_w_max 30
    set budget {offset_corners {tt {centre {factor 2.0 input 3.0 loop 0.5 total 3.1 target 2.0 limit 5 corner tt}}}}
    ::riel::size::resize $capped [dict get $settings devices] $characterisation $budget
} -returnCodes error -match glob -result {*no feasible size*input devices need*}

test resize-3 {the neutralisation devices follow the input at the set ratio} -body {
    set budget {offset_corners {tt {centre {factor 2.0 input 3.0 loop 0.5 total 3.1 target 4.0 limit 5 corner tt}}}}
    set sizes [::riel::size::resize $settings [dict get $settings devices] $characterisation $budget]
    expr {abs([dict get $sizes neutral w] - 0.088 * [dict get $sizes input w]) <= 0.01}
} -result 1

test resize-4 {the width is sized at tt, whatever another corner predicts} -body {
    set tt {centre {factor 2.0 input 3.0 loop 0.5 total 3.1 target 4.0 limit 5}}
    set hot {centre {factor 2.3 input 3.5 loop 2.0 total 4.0 target 4.0 limit 5}}
    set alone [::riel::size::resize $settings [dict get $settings devices] $characterisation [dict create offset_corners [dict create tt $tt]]]
    set both [::riel::size::resize $settings [dict get $settings devices] $characterisation [dict create offset_corners [dict create ff_hot $hot tt $tt]]]
    expr {[dict get $alone input w] == [dict get $both input w]}
} -result 1

test resize-5 {a budget without its tt prediction fails} -body {
    ::riel::size::resize $settings [dict get $settings devices] $characterisation {offset_corners {ff_hot {centre {}}}}
} -returnCodes error -result {riel: the budget has no offset prediction at tt}

# --------------------------------------------------------------------------
# Metastability
# --------------------------------------------------------------------------

test meta-1 {tau 40 ps needs the 1 mV decision by 1.18 ns: just inside and just past} -body {
    set inside [::riel::size::metastability 1.17e-9 40e-12 1e-10]
    set past [::riel::size::metastability 1.19e-9 40e-12 1e-10]
    list [expr {[dict get $inside error_rate] <= 1e-10}] [expr {[dict get $past error_rate] <= 1e-10}] \
            [format %.2f [dict get $inside needed]]
} -result {1 0 20.47}

test meta-2 {Eq 4.7: at the rate found, the regeneration phase meets the error rate exactly} -body {
    set result [::riel::size::metastability 1.0e-9 40e-12 1e-10]
    set half [expr {1.0 / (2.0 * [dict get $result rate_msps] * 1e6)}]
    set errors [expr {2.0 * 31 * 1e-3 * exp(-($half - 1.0e-9) / 40e-12) / 0.8}]
    format %.3f [expr {$errors / 1e-10}]
} -result 1.000

test meta-3 {a tau of zero fails} -body {
    ::riel::size::metastability 1e-9 0 1e-10
} -returnCodes error -match glob -result {*tau must be positive*}

# --------------------------------------------------------------------------
# Energy
# --------------------------------------------------------------------------

test energy-1 {each branch by hand} -body {
    set nodes {tail 100.0 da 50.0 latch_r 20.0 clock_n1 10.0 out 30.0 shift_low 4.0 shift_high 10.0}
    set energy [::riel::size::energy $nodes 1.2 1.8 0.5 100e-6 0.3e-9 0.5e-9 2.0e-9]
    lmap branch {tail pullups clock hold shifter} { format %.2f [dict get $energy $branch] }
} -result [list [format %.2f [expr {(100 * 0.5 + 100 * 1.2) * 1.2}]] \
        [format %.2f [expr {100e-6 * (2 * 0.2e-9 + 1.5e-9) * 1.2 * 1e15 + 30 * 1.44 / 2}]] \
        [format %.2f [expr {30 * 1.44}]] [format %.2f [expr {30 * 1.44}]] [format %.2f [expr {4 * 1.44 + 10 * 3.24}]]]

test energy-2 {a loop that starts after the end of regeneration draws no static charge} -body {
    set nodes {tail 100.0 da 50.0 latch_r 20.0 clock_n1 10.0 out 30.0 shift_low 4.0 shift_high 10.0}
    format %.3f [dict get [::riel::size::energy $nodes 1.2 1.8 0.5 100e-6 2.2e-9 2.5e-9 2.0e-9] pullups]
} -result [format %.3f [expr {30 * 1.44 / 2}]]

test energy-3 {a negative tail swing fails, and so does a split before the loop start} -body {
    set nodes {tail 1 da 1 latch_r 1 clock_n1 1 out 1 shift_low 1 shift_high 1}
    list [catch {::riel::size::energy $nodes 1.2 1.8 -0.1 0 0 0 2e-9} a] [string match {*tail swing is negative*} $a] \
            [catch {::riel::size::energy $nodes 1.2 1.8 0.1 0 1e-9 0.5e-9 2e-9} b] [string match {*split before the loop*} $b]
} -result {1 1 1 1}

test nodes-1 {the DA capacitance grows with the input width and with the wiring table} -body {
    set wiring [::riel::wiring::load sky130]
    set base [dict get [::riel::size::node_caps $characterisation $settings $wiring] da]
    set wider $settings
    dict set wider devices input w 36
    set more $wiring
    dict set more nets DA [expr {[dict get $wiring nets DA] + 10.0}]
    list [expr {[dict get [::riel::size::node_caps $characterisation $wider $wiring] da] > $base}] \
            [format %.3f [expr {[dict get [::riel::size::node_caps $characterisation $settings $more] da] - $base}]]
} -result {1 10.000}

test nodes-2 {a wiring table without DA fails} -body {
    ::riel::size::node_caps $characterisation $settings {nets {DB 1 TAIL 1 LATCH_R 1 OUTP 1}}
} -returnCodes error -match glob -result {*wiring table has no DA*}

# --------------------------------------------------------------------------
# Views
# --------------------------------------------------------------------------

test views-1 {the committed sky130 schematic and parameters are those of the settings} -body {
    set kit [::riel::kit::get sky130]
    set sizes [dict get $settings devices]
    list [expr {[::riel::size::schematic $kit $settings $sizes "bin/riel size sky130"]
            eq [read_file [file join $root cells sky130 lg_comparator.spice]]}] \
            [expr {[::riel::size::params $kit $sizes [::riel::size::placement sky130] "bin/riel size sky130"]
            eq [read_file [file join $root layout sky130 params.tcl]]}]
} -result {1 1}

test views-2 {an input finger outside the drawn range stops the parameters} -body {
    set kit [::riel::kit::get sky130]
    set sizes [dict get $settings devices]
    dict set sizes input w 40
    ::riel::size::params $kit $sizes [::riel::size::placement sky130] "bin/riel size sky130"
} -returnCodes error -match glob -result {*drawn for input fingers of 6.25 to 9.5 um, the sizes need 10 um*}

test views-3 {reset devices other than the drawn ones stop the parameters, whatever the loop} -body {
    set kit [::riel::kit::get sky130]
    set sizes [dict get $settings devices]
    dict set sizes reset w 4
    ::riel::size::params $kit $sizes [::riel::size::placement sky130] "bin/riel size sky130"
} -returnCodes error -match glob -result {*drawn for reset fingers of 3 um, the sizes need 4 um*}

test views-4 {two devices drawn with one length variable must share it} -body {
    set kit [::riel::kit::get sky130]
    set sizes [dict get $settings devices]
    dict set sizes clock_p2 l 0.5
    ::riel::size::params $kit $sizes [::riel::size::placement sky130] "bin/riel size sky130"
} -returnCodes error -match glob -result {*clock_p1, clock_p2 with one length*}

test views-5 {a kit with no placement gets the sizes only} -body {
    set kit [::riel::kit::get sg13g2]
    set text [::riel::size::params $kit {input {type plvt w 6 l 0.5}} {} "bin/riel size sg13g2"]
    list [string match {*No placement is drawn for sg13g2*} $text] [string match "*set size(input)*{6 0.5}*" $text]
} -result {1 1}

test views-6 {the sg13g2 schematic writes its widths with the kit's unit} -body {
    set kit [::riel::kit::get sg13g2]
    set mapped $settings
    dict set mapped types {plvt lv_pmos p lv_pmos n lv_nmos}
    set text [::riel::size::schematic $kit $mapped [dict get $settings devices] "bin/riel size sg13g2"]
    regexp -line {^XMP1 .*$} $text line
    regsub -all {\s+} $line " "
} -result {XMP1 da inp tail vddl sg13_lv_pmos W=30u L=1u}

test views-7 {a 30 um input inside the drawn range fills the template, its neutralisation following} -body {
    set kit [::riel::kit::get sky130]
    set sizes [dict get $settings devices]
    dict set sizes input w 30
    dict set sizes neutral w 2.64
    set text [::riel::size::params $kit $sizes [::riel::size::placement sky130] "bin/riel size sky130"]
    list [regexp -line {^set input_w +7.5$} $text] [regexp -line {^set neutral_w +1.32$} $text] \
            [regexp -line {^set input_growth +\[expr \{7.5 - 6.25\}\]$} $text]
} -result {1 1 1}

test views-8 {a role without a range still stops on a finger other than the drawn one} -body {
    set kit [::riel::kit::get sky130]
    set sizes [dict get $settings devices]
    dict set sizes tail w 40
    ::riel::size::params $kit $sizes [::riel::size::placement sky130] "bin/riel size sky130"
} -returnCodes error -match glob -result {*drawn for tail fingers of 4 um, the sizes need 5 um*}

test junction-1 {four fingers of a 25 um device, by hand: two drain and three source strips} -body {
    lmap {key value} [::riel::size::junction 25 4 0.29] { list $key [format %.4g $value] }
} -result {{AD 3.625} {AS 5.438} {PD 26.16} {PS 39.24}}

test junction-2 {one finger has one strip each side, and no finger fails} -body {
    list [lmap {key value} [::riel::size::junction 3 1 0.29] { list $key [format %.4g $value] }] [catch {::riel::size::junction 3 0 0.29}]
} -result {{{AD 0.87} {AS 0.87} {PD 6.58} {PS 6.58}} 1}

test junction-3 {the budget's netlist carries junctions, and the committed views never do} -body {
    set kit [::riel::kit::get sky130]
    set sizes [dict get $settings devices]
    set budget [::riel::size::budget_schematic $kit $settings $sizes "bin/riel size sky130"]
    set views [::riel::size::schematic $kit $settings $sizes "bin/riel size sky130"]
    list [regexp -line {^XMP1 .* AD=4.35 AS=6.525 PD=31.16 PS=46.74$} $budget] [string match *AD=* $views]
} -result {1 0}

# --------------------------------------------------------------------------
# Settings and placement files
# --------------------------------------------------------------------------

test settings-1 {a settings file that does not read fails} -body {
    set fake [fake_root garbled_settings]
    write_file [file join $fake kits sky130 sizing.tcl] "set sizing \{\n"
    with_root $fake { ::riel::size::settings sky130 }
} -returnCodes error -match glob -result {*sizing.tcl does not read*}

test settings-2 {a loop share of one fails} -body {
    set fake [fake_root share_settings]
    set path [file join $fake kits sky130 sizing.tcl]
    write_file $path [string map {{loop_share   0.2} {loop_share   1}} [read_file $path]]
    with_root $fake { ::riel::size::settings sky130 }
} -returnCodes error -match glob -result {*loop_share must lie between 0 and 1*}

test settings-3 {a device of a type the kit does not map fails} -body {
    set fake [fake_root type_settings]
    set path [file join $fake kits sky130 sizing.tcl]
    set text [read_file $path]
    set text [string map [list "pullup      \{type plvt" "pullup      \{type hv"] $text]
    write_file $path $text
    with_root $fake { ::riel::size::settings sky130 }
} -returnCodes error -match glob -result {*device pullup has type hv*}

test settings-4 {a missing settings file fails} -body {
    set fake [fake_root missing_settings]
    file delete [file join $fake kits sky130 sizing.tcl]
    with_root $fake { ::riel::size::settings sky130 }
} -returnCodes error -match glob -result {*generated file missing*sizing.tcl*}

test placement-1 {a placement that does not read fails} -body {
    set fake [fake_root garbled_placement]
    write_file [file join $fake kits sky130 placement.tcl] "set fingers \{\n"
    with_root $fake { ::riel::size::placement sky130 }
} -returnCodes error -match glob -result {*placement.tcl does not read*}

# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

test command-1 {bin/riel size with the made-up kit nokit exits nonzero and names it} -body {
    set status [catch {exec tclsh [file join $root bin riel] size nokit} message]
    list $status [string match {*unknown kit 'nokit'*} $message]
} -result {1 1}

test command-2 {a missing characterisation stops the sizing and writes nothing} -body {
    set fake [fake_root missing_characterisation]
    file delete [file join $fake kits sky130 characterisation.tcl]
    set out [file join $scratch out_missing]
    set status [catch {with_root $fake { ::riel::size::run sky130 [dict create out $out folder [file join $out run]] }} message]
    list $status [string match {*generated file missing*characterisation.tcl*} $message] \
            [file exists [file join $out cells]] [file exists [file join $out layout]]
} -result {1 1 0 0}

test command-3 {a garbled wiring table stops the sizing and writes nothing} -body {
    set fake [fake_root garbled_wiring]
    write_file [file join $fake kits sky130 wiring.tcl] "set wiring \{ nets \{ DA \n"
    set out [file join $scratch out_wiring]
    set status [catch {with_root $fake { ::riel::size::run sky130 [dict create out $out folder [file join $out run]] }} message]
    list $status [string match {*wiring.tcl*} $message] [file exists [file join $out cells]] [file exists [file join $out layout]]
} -result {1 1 0 0}

test command-4 {an unreadable spec row stops the sizing and writes nothing} -body {
    set fake [fake_root garbled_spec]
    set path [file join $fake signoff comparator_sky130.limits.toml]
    write_file $path [string map {{max       = 150} {max       = lots}} [read_file $path]]
    set out [file join $scratch out_spec]
    set status [catch {with_root $fake { ::riel::size::run sky130 [dict create out $out folder [file join $out run]] }} message]
    list $status [string match {*max of spec row energy*} $message] [file exists [file join $out cells]]
} -result {1 1 0}

test command-5 {a budget with no feasible size stops with its cause and writes nothing} -constraints ngspice -body {
    set fake [fake_root infeasible]
    set path [file join $fake kits sky130 sizing.tcl]
    write_file $path [string map {{input_w_max  100} {input_w_max  20}} [read_file $path]]
    set out [file join $scratch out_infeasible]
    set status [catch {with_root $fake { ::riel::size::run sky130 [dict create out $out folder [file join $out run] \
            corners tt report 0] }} message]
    list $status [string match {*no feasible size: the input devices need W = * um, above the largest of 20 um*} $message] \
            [file exists [file join $out cells]] [file exists [file join $out layout]]
} -result {1 1 0 0}

# The drawn input devices no longer carry the offset row once the kit's
# mismatch reads 15 % higher, and the views must not be rebuilt from them.
test command-6 {written sizes whose prediction leaves the offset row stop the sizing} -constraints ngspice -body {
    set fake [fake_root worse_mismatch]
    set path [file join $fake kits sky130 characterisation.tcl]
    set text {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\s+avt_mv_um\s+)(\S+)$} $line -> head value]} {
            set line "$head[format %.4f [expr {1.15 * $value}]]"
        }
        lappend text $line
    }
    write_file $path [join $text \n]
    set out [file join $scratch out_worse]
    set status [catch {with_root $fake { ::riel::size::run sky130 [dict create out $out corners tt report 0 fixed 1] }} message]
    list $status [string match {*no feasible size*mV*} $message] [file exists [file join $out cells]] \
            [file isdirectory [file join $out build riel sky130 start]]
} -result {1 1 0 1}

# The kit's mismatch scaled by a factor: the written sizes predict 4.24 mV
# at the top tap at tt, so 1.19 times the mismatch leaves the 5 mV row and
# 1.17 times stays inside it.
proc scaled_mismatch {name factor} {
    set fake [fake_root $name]
    set path [file join $fake kits sky130 characterisation.tcl]
    set text {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\s+avt_mv_um\s+)(\S+)$} $line -> head value]} {
            set line "$head[format %.4f [expr {$factor * $value}]]"
        }
        lappend text $line
    }
    write_file $path [join $text \n]
    set out [file join $::scratch out_$name]
    set status [catch {with_root $fake { ::riel::size::run sky130 [dict create out $out corners tt report 0 fixed 1] }} message]
    return [list $status [string match {*no feasible size*top tap at tt*mV row*} $message] [file exists [file join $out cells]]]
}

test command-7 {written sizes just past the offset row stop the sizing} -constraints ngspice -body {
    scaled_mismatch mismatch_past 1.19
} -result {1 1 0}

test command-8 {written sizes just inside the offset row are written} -constraints ngspice -body {
    scaled_mismatch mismatch_inside 1.17
} -result {0 0 1}

file delete -force $scratch
cleanupTests
