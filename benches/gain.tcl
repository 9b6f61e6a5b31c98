# ==========================================================================
# gain.tcl  gain from the input to the regenerative loop
# ==========================================================================

source [file join [file dirname [info script]] offset.tcl]

namespace eval ::riel::gain {
    # Taps where the gain is judged
    variable taps        {centre 0.0 top 0.375}

    # Gate step on the loop device, and the same step shared by the two
    # input devices with opposite signs, which is a differential input of
    # that size whatever the tap.
    variable step        0.01
    variable loop        {XMN1 1.0}
    variable input       {XMP1 0.5 XMP3 -0.5}

    # The input step must move the threshold by the step within this
    # fraction, or the threshold search did not follow the input.
    variable input_slack 0.25
}

# --------------------------------------------------------------------------
# Netlist with gate sources
# --------------------------------------------------------------------------

# Every named device gets a DC source in series with its gate, set to its
# share of the step. The source sits in the device's own subcircuit.
proc ::riel::gain::probed {text shares step} {
    set lines [split $text \n]
    set found {}
    set result {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        lappend result $line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set name [lindex $fields 0]
        if {![dict exists $shares $name]} continue
        if {[dict exists $found $name]} { error "riel: device $name appears twice in the netlist" }
        if {[string match {+*} [lindex $lines [expr {$index + 1}]]]} {
            error "riel: device $name continues on the next line"
        }
        if {[llength $fields] < 6} { error "riel: device $name has no gate on its line: $line" }
        dict set found $name 1
        set gate [lindex $fields 2]
        set net "gain_[string tolower $name]"
        set value [format %.10g [expr {[dict get $shares $name] * $step}]]
        lset result end [join [lreplace $fields 2 2 $net] " "]
        lappend result "Vgain_[string tolower $name] $net $gate dc $value"
    }
    foreach name [dict keys $shares] {
        if {![dict exists $found $name]} { error "riel: device $name is not in the netlist" }
    }
    return [join $result \n]
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

# Thresholds by tap (V) for the unchanged netlist, the loop step and the
# input step give the threshold shifts and their ratio. A loop step moves
# the threshold against the input step, so the gain is positive; any
# other sign, a zero loop shift or an input shift away from the step
# fails.
proc ::riel::gain::figures {base loop input} {
    variable taps
    variable step
    variable input_slack
    set figures {}
    foreach {tap reference} $taps {
        foreach table {base loop input} {
            if {![dict exists [set $table] $tap]} { error "riel: no $table threshold at tap $tap" }
            set $table.$tap [::riel::measure::number [dict get [set $table] $tap] "$table threshold at $tap"]
        }
        set loop_shift [expr {[set loop.$tap] - [set base.$tap]}]
        set input_shift [expr {[set input.$tap] - [set base.$tap]}]
        if {abs($input_shift + $step) > $input_slack * $step} {
            error [format "riel: the input step moved the threshold at tap %s by %.3f mV, not -%.3f mV" \
                    $tap [expr {1e3 * $input_shift}] [expr {1e3 * $step}]]
        }
        if {$loop_shift == 0.0} { error "riel: the loop step did not move the threshold at tap $tap" }
        set gain [expr {-$input_shift / $loop_shift}]
        if {$gain <= 0} {
            error [format "riel: the loop step moved the threshold at tap %s with the input step (%.3f mV)" \
                    $tap [expr {1e3 * $loop_shift}]]
        }
        dict set figures $tap [dict create gain $gain loop_shift_mv [expr {1e3 * $loop_shift}] \
                input_shift_mv [expr {1e3 * $input_shift}]]
    }
    return $figures
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

# Three offset searches at the gain taps on copies of the netlist: gate
# sources at zero, the loop step, and the input step.
proc ::riel::gain::measure {settings} {
    variable taps
    variable step
    variable loop
    variable input
    set channel [open [dict get $settings SIGNOFF_NETLIST] r]
    set text [read $channel]
    close $channel
    set folder [dict get $settings SIGNOFF_DIR]
    set shares [dict merge [dict map {name share} $loop {expr 0.0}] [dict map {name share} $input {expr 0.0}]]
    set cases [list base $shares \
            loop [dict merge $shares $loop] \
            input [dict merge $shares $input]]
    set thresholds {}
    set saved $::riel::offset::taps
    set ::riel::offset::taps $taps
    set code [catch {
        foreach {case case_shares} $cases {
            set netlist [file join $folder gain_$case.spice]
            set channel [open $netlist w]
            puts $channel [probed $text $case_shares $step]
            close $channel
            set case_settings [dict replace $settings SIGNOFF_NETLIST $netlist]
            set output [::riel::bench::run $case_settings gain_$case.sp \
                    [::riel::offset::deck $case_settings] [::riel::offset::stops]]
            set found {}
            dict for {name value} [::riel::offset::figures $output] {
                dict for {tap tap_name} $::riel::offset::names {
                    if {$tap_name eq $name} { dict set found $tap [expr {$value * 1e-3}] }
                }
            }
            dict set thresholds $case $found
        }
    } message options]
    set ::riel::offset::taps $saved
    if {$code} { return -options $options $message }
    return [figures [dict get $thresholds base] [dict get $thresholds loop] [dict get $thresholds input]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "gain.tcl"} {
    if {[catch {
        set settings [::riel::bench::environment]
        dict for {tap values} [::riel::gain::measure $settings] {
            set suffix [expr {$tap eq "centre" ? "" : "_$tap"}]
            puts [format "gain%s = %.4g" $suffix [dict get $values gain]]
            puts [format "loop_shift%s_mv = %.5g" $suffix [dict get $values loop_shift_mv]]
            puts [format "input_shift%s_mv = %.5g" $suffix [dict get $values input_shift_mv]]
        }
    } message]} {
        puts stderr "gain bench failed: $message"
        exit 1
    }
}
