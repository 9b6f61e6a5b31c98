# ==========================================================================
# measure.tcl  extracted comparator figures for the sizer calibration
# ==========================================================================

# Runs outside CI: tclsh study/calibration/measure.tcl NETLIST CORNER ...

# split_branches and its table of branches come from the decision path
# study, which also sets root and here, so root is set again below.
set study [file dirname [file dirname [file normalize [info script]]]]
source [file join $study decision_path energy_branches.tcl]
source [file join [file dirname $study] benches gain.tcl]
set root [file dirname $study]
namespace eval ::riel { variable root $::root }
source [file join $root riel store.tcl]

if {[llength $::argv] < 2} {
    puts stderr "usage: tclsh study/calibration/measure.tcl NETLIST CORNER ..."
    exit 2
}
set netlist [file normalize [lindex $::argv 0]]
set command "tclsh study/calibration/measure.tcl $::argv"
set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
set characterisation [::riel::store::load [file join $root kits sky130 characterisation.tcl] \
        characterisation {{thresholds nfet_01v8 0.25}}]

# search and timed inputs as the decision bench
set bracket    0.002
set steps      11
set magnitudes {1e-3 1e-4 1e-5}
set ::riel::measure::window [expr {$::riel::bench::search_period - $::riel::bench::reset}]

# Supply branches of the flat netlist. Each PMOS is given by its gate and
# by the channel net that is not VDDL.
set flat_branches {
    tail    {{latch_r xcore_tail}}
    pullups {{vss outp} {vss outn}}
    clock   {{clk xclk_n1} {xclk_n1 latch_r}}
    hold    {{xcore_da outn} {xcore_db outp}}
    shifter {{outp xls_opb} {outn xls_onb}}
}

# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Magic renumbers the devices and splits them into fingers, so a device
# that is not found by name is found by its gate and channel nets.
proc devices {text name gate channel} {
    set named {}
    set matched {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]} continue
        lassign $fields device drain gate_net source
        if {[string equal -nocase $device $name]} { lappend named $device }
        if {$gate_net eq $gate && [lsort [list $drain $source]] eq [lsort $channel]} {
            lappend matched $device
        }
    }
    if {[llength $named]} { return $named }
    if {![llength $matched]} { error "no device $name with gate $gate and channel $channel" }
    return $matched
}

# Probed nets under Xdut, flat after extraction
proc nets {text} {
    if {[string match *xcore_da* $text]} {
        return {latch latch_r da xcore_da db xcore_db outp outp outn outn}
    }
    return {latch latch_r da xcore.da db xcore.db outp outp outn outn}
}

# Each branch device's VDDL terminal moves to the branch net, fed from
# VDDL through a 0 V source at the end of the block.
proc split_flat {text branches} {
    set owner {}
    dict for {branch pairs} $branches {
        foreach pair $pairs {
            lassign $pair gate other
            foreach device [devices $text "" $gate [list $other vddl]] { dict set owner $device $branch }
        }
    }
    set result {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {[dict exists $owner $name]} {
            set index [expr {[lindex $fields 1] eq "vddl" ? 1 : 3}]
            set line [join [lreplace $fields $index $index vddl_[dict get $owner $name]] " "]
        }
        if {[string match -nocase .ends* $name]} {
            foreach branch [dict keys $branches] { lappend result "Vbranch_$branch vddl vddl_$branch dc 0" }
        }
        lappend result $line
    }
    set vectors {}
    foreach branch [dict keys $branches] { dict set vectors $branch "v.xdut.vbranch_$branch#branch" }
    return [list [join $result \n] $vectors]
}

proc write_netlist {settings name text} {
    set path [file join [dict get $settings SIGNOFF_DIR] $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [dict replace $settings SIGNOFF_NETLIST $path]
}

# Run folder with the corner's header
proc prepare {corner part netlist} {
    lassign [dict get $::corners $corner] process temp vdd vddh
    set folder [file join $::root build study calibration $corner $part]
    file delete -force $folder
    file mkdir $folder
    set header [::riel::bench::header $folder $process $temp $vdd $vddh]
    return [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
            SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]
}

# --------------------------------------------------------------------------
# Gain to the loop
# --------------------------------------------------------------------------

# The offset search's 62.5 uV interval reads the 0.44 mV loop shift at
# ss_cold only to 15 %, so three more halvings cut it to 7.8 uV. At ff_hot
# the earlier decision moves the threshold by more than 7.8 uV, which
# fails the search's confirmations, and the loop shift of about 3 mV is
# read within 3 % by the bench's own 62.5 uV, so the halvings stay at 10.
proc gain {settings} {
    set ::riel::offset::steps [expr {[dict get $settings SIGNOFF_CORNER] eq "ff_hot" ? 10 : 13}]
    set text [read_text [dict get $settings SIGNOFF_NETLIST]]
    set ::riel::gain::loop {}
    foreach device [devices $text XMN1 outp {outn xcore_lt1}] { dict set ::riel::gain::loop $device 1.0 }
    set ::riel::gain::input {}
    foreach device [devices $text XMP1 inp {xcore_tail xcore_da}] { dict set ::riel::gain::input $device 0.5 }
    foreach device [devices $text XMP3 inn {xcore_tail xcore_db}] { dict set ::riel::gain::input $device -0.5 }
    set result [::riel::gain::measure $settings]
    return [dict create gain_centre [dict get $result centre gain] gain_top [dict get $result top gain]]
}

# --------------------------------------------------------------------------
# Timed decisions
# --------------------------------------------------------------------------

# Each input follows a 20 mV decision of the opposite sign about the
# threshold of that history. The held cycles keep the operating period
# and the timed one regenerates for 8 ns, exactly as the search probes.
proc timed_control {spans nets magnitudes} {
    set vectors "v(q) v(qb) v(qcap) v(qbcap) v(clk)"
    foreach net [dict values $nets] { append vectors " v(xdut.$net)" }
    set text ".control\nsave $vectors\n"
    foreach magnitude $magnitudes {
        foreach sign {1 -1} {
            set history [expr {$sign > 0 ? "rising" : "falling"}]
            set file [format "timed_%s_%s.txt" [expr {$sign > 0 ? "p" : "n"}] $magnitude]
            append text [string map [list @THR@ [dict get $spans centre $history] @STEP@ [expr {$sign * $magnitude}] \
                    @PRE@ [expr {-$sign * $::riel::bench::pre_step}] @FILE@ $file @SIGN@ $sign @MAG@ $magnitude \
                    @VECTORS@ $vectors @RUN@ [::riel::bench::search_transient $::riel::bench::search_held]] {
setplot const
alterparam vref = 0
alterparam vthr = @THR@
alterparam vstep = @STEP@
alterparam vpre = @PRE@@RUN@
wrdata @FILE@ @VECTORS@
echo "@point sign=@SIGN@ magnitude=@MAG@ file=@FILE@ pre_q=$&pre_q pre_qb=$&pre_qb"
destroy $curplot
}]
        }
    }
    append text "echo \"@done\"\n.endc\n.end\n"
    return $text
}

# Node times of one decision after the clk fall through VDDL/2
proc node_times {wave vdd vddh vtn sign} {
    set times [dict get $wave time]
    set nominal [expr {$::riel::bench::search_held * $::riel::bench::period + $::riel::bench::reset}]
    set edge [::riel::measure::first_crossing $times [dict get $wave clk] [expr {$vdd / 2.0}] \
            [expr {$nominal - 0.5e-9}] [expr {$nominal + 0.5e-9}]]
    if {$edge eq ""} { error "no clk edge" }
    set end [expr {$edge + $::riel::measure::window}]
    set middle [lmap a [dict get $wave da] b [dict get $wave db] {expr {($a + $b) / 2.0}}]
    set split [lmap a [dict get $wave outp] b [dict get $wave outn] {expr {abs($a - $b)}}]
    set rising  [expr {$sign > 0 ? "q" : "qb"}]
    set falling [expr {$sign > 0 ? "qb" : "q"}]
    set out100 [::riel::measure::first_crossing $times $split 0.1 $edge $end]
    set found [dict create \
            latch [::riel::measure::first_crossing $times [dict get $wave latch] [expr {$vdd / 2.0}] $edge $end] \
            loop_start [::riel::measure::first_crossing $times $middle $vtn $edge $end] \
            out100 $out100 \
            tq_rise [::riel::measure::last_crossing $times [dict get $wave $rising] [expr {$vddh / 2.0}] $edge $end] \
            tq_fall [::riel::measure::last_crossing $times [dict get $wave $falling] [expr {$vddh / 2.0}] $edge $end]]
    dict for {name time} $found {
        if {$time eq ""} { error "$name is not reached in the window" }
        dict set found $name [expr {$time - $edge}]
    }
    dict set found regen_level [::riel::measure::value_at $times $middle $out100]
    dict set found decision [dict get [::riel::measure::decision $wave $vddh $sign $edge] time]
    return $found
}

proc timed {settings vtn} {
    global bracket steps magnitudes
    set folder [dict get $settings SIGNOFF_DIR]
    set vdd [dict get $settings SIGNOFF_VDD]
    set vddh [dict get $settings SIGNOFF_VDDH]
    set nets [nets [read_text [dict get $settings SIGNOFF_NETLIST]]]
    lassign [::riel::bench::search $settings {centre 0.0} $bracket $steps \
            [expr {2.0 * [::riel::measure::worst $magnitudes max]}] \
            [expr {0.2 * [::riel::measure::worst $magnitudes min]}]] - - spans
    set held $::riel::bench::search_held
    set deck "* timed decisions\n[::riel::bench::stimulus $settings [expr {$held + 1}] $held \
            [::riel::bench::search_clock $held]]\n[timed_control $spans $nets $magnitudes]"
    set text [::riel::bench::run $settings timed.sp $deck]

    set points {}
    foreach record [::riel::measure::records $text point] {
        set sign [dict get $record sign]
        set want [expr {$sign < 0}]
        if {round([dict get $record pre_q]) != $want || round([dict get $record pre_qb]) == $want} {
            error "the decision before $sign x [dict get $record magnitude] V went the wrong way"
        }
        set wave [::riel::measure::read_wrdata [file join $folder [dict get $record file]] \
                [concat {q qb qcap qbcap clk} [dict keys $nets]]]
        dict set points [dict get $record magnitude] $sign [node_times $wave $vdd $vddh $vtn $sign]
    }

    # node times of the 1 mV decisions, both signs averaged
    set figures [dict create threshold_uv [expr {1e6 * [dict get $spans centre threshold]}] \
            band_uv [expr {1e6 * [dict get $spans centre band]}]]
    foreach {name key scale} {latch latch_ns 1e9 loop_start loop_start_ns 1e9 out100 out100_ns 1e9
            regen_level regen_level_v 1 tq_rise tq_rise_ns 1e9 tq_fall tq_fall_ns 1e9} {
        set both [lmap sign {1 -1} {dict get $points 1e-3 $sign $name}]
        dict set figures $key [expr {$scale * ([lindex $both 0] + [lindex $both 1]) / 2.0}]
        puts [format "  %-14s %+10.4g %+10.4g" $key {*}[lmap value $both {expr {$scale * $value}}]]
    }

    # slower sign at each input, then the slope
    set resolved {}
    foreach magnitude $magnitudes {
        set both [lmap sign {1 -1} {dict get $points $magnitude $sign decision}]
        if {"" in $both} { error "the $magnitude V input does not resolve in the window" }
        lappend resolved [list $magnitude [::riel::measure::worst $both max]]
        puts [format "  decision %-6s %.4f %.4f ns" $magnitude {*}[lmap value $both {expr {1e9 * $value}}]]
    }
    dict set figures decision_ns [expr {1e9 * [lindex $resolved 0 1]}]
    dict set figures tau_slope_ps [expr {1e12 * [::riel::measure::tau $resolved]}]
    return $figures
}

# --------------------------------------------------------------------------
# Energy by branch
# --------------------------------------------------------------------------

# As energy_branches.tcl: 12 cycles of +-1 mV about the threshold, each
# branch current counted as drawn from VDDL, VDDH whole, the rest of
# VDDL as the total less the branches.
proc energy {settings vectors} {
    set folder [dict get $settings SIGNOFF_DIR]
    set vdd [dict get $settings SIGNOFF_VDD]
    set vddh [dict get $settings SIGNOFF_VDDH]
    set limit [expr {2.0 * $::riel::energy::step}]
    lassign [::riel::bench::search $settings {centre 0} $::riel::energy::bracket $::riel::energy::steps \
            $limit $limit] thresholds
    set control [::riel::energy::control $::riel::energy::step energy.txt [dict get $thresholds centre]]
    set control [string map [list "i(vddl) i(vddh)" "i(vddl) i(vddh) [join [dict values $vectors]]"] $control]
    ::riel::bench::run $settings energy.sp \
            "* energy by branch\n[::riel::bench::stimulus $settings $::riel::energy::cycles]\n$control"
    set wave [::riel::measure::read_wrdata [file join $folder energy.txt] \
            [concat {q qb qcap qbcap ivddl ivddh} [dict keys $vectors]]]
    ::riel::energy::toggles $wave

    set total [::riel::energy::per_decision $wave $vdd $vddh]
    set zero [lrepeat [llength [dict get $wave time]] 0.0]
    set high [::riel::energy::per_decision [dict replace $wave ivddl $zero] $vdd $vddh]
    set figures {}
    set sum 0.0
    foreach branch [dict keys $vectors] {
        set drawn [lmap value [dict get $wave $branch] {expr {-$value}}]
        set part [::riel::energy::per_decision [dict replace $wave ivddl $drawn ivddh $zero] $vdd $vddh]
        set sum [expr {$sum + $part}]
        dict set figures $branch [expr {1e15 * $part}]
    }
    dict set figures vddh [expr {1e15 * $high}]
    dict set figures rest [expr {1e15 * ($total - $sum - $high)}]
    dict set figures total [expr {1e15 * $total}]
    return $figures
}

# The extracted devices lose their names, so the schematic is split by
# name too, as energy_branches.tcl does, beside the split by terminals.
proc energies {corner netlist} {
    set settings [prepare $corner energy $netlist]
    lassign [split_flat [read_text $netlist] $::flat_branches] text vectors
    set extracted [energy [write_netlist $settings split.spice $text] $vectors]

    set schematic [file join $::root cells sky130 lg_comparator.spice]
    set settings [prepare $corner energy_schematic $schematic]
    lassign [split_branches [read_text $schematic] $::branches] text probes
    set instances [lreverse $probes]
    set vectors {}
    foreach branch [dict keys $::branches] {
        dict set vectors $branch "v.xdut.[dict get $instances $branch].vbranch_$branch#branch"
    }
    return [dict create energy_fj $extracted \
            energy_schematic_fj [energy [write_netlist $settings split.spice $text] $vectors]]
}

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

set measured {}
set failures 0
foreach corner [lrange $::argv 1 end] {
    if {![dict exists $corners $corner]} { error "no corner $corner in the sky130 limits" }
    set vtn [lindex [dict get $characterisation thresholds nfet_01v8 0.25 $corner] 1]
    dict set measured $corner vtn_v $vtn
    set parts [list gain [list gain [prepare $corner gain $netlist]] \
            timed [list timed [prepare $corner timed $netlist] $vtn]]
    if {$corner eq "tt"} { lappend parts energy [list energies $corner $netlist] }
    foreach {part call} $parts {
        set start [clock milliseconds]
        puts "$corner $part"
        if {[catch {{*}$call} figures]} {
            puts stderr "$corner $part failed: $figures"
            dict set measured $corner failed $part $figures
            incr failures
            continue
        }
        dict for {name value} $figures {
            if {[llength $value] > 1} {
                dict set measured $corner $name [dict map {key item} $value {format %.4g $item}]
            } else {
                dict set measured $corner $name [format %.4g $value]
            }
        }
        puts [format "%s %s done in %.0f s" $corner $part [expr {([clock milliseconds] - $start) / 1e3}]]
    }
}

# --------------------------------------------------------------------------
# Generated file
# --------------------------------------------------------------------------

set text [::riel::store::banner measured_sky130.tcl "sky130 comparator figures after extraction" \
        $command study/calibration/measure.tcl]
append text "
# gain_centre and gain_top come from the gain bench with its steps on the
# extracted fingers of MN1, MP1 and MP3 and a 7.8 uV search interval.
# threshold_uv and band_uv are those of the centre-tap search.
# Node times run from the clk fall through VDDL/2 in a 1 mV decision that
# follows a 20 mV one of the opposite sign, averaged over both signs.
# loop_start_ns is the mean of DA and DB reaching the tails' VTn (vtn_v,
# saturated, L = 0.25 um), and regen_level_v is that mean when
# |outp - outn| reaches 100 mV. decision_ns and tau_slope_ps come from
# 1 mV, 100 uV and 10 uV inputs in an 8 ns regeneration phase, slower
# sign. energy_fj is split by terminals on the extracted netlist and
# energy_schematic_fj by name on the schematic.

set measured \{
"
append text [::riel::store::format_dict $measured {* {* energy_fj} {* energy_schematic_fj} {* failed}}]
append text "\}\n"
::riel::store::write [file join $root study calibration measured_sky130.tcl] $text
exit [expr {$failures > 0}]
