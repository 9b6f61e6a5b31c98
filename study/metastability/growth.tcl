# ==========================================================================
# growth.tcl  decision time down to picovolt inputs
# ==========================================================================

# Runs outside CI: tclsh study/metastability/growth.tcl WINDOW_NS CORNER ...

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib bench.tcl]

if {[llength $::argv] < 2} {
    puts stderr "usage: tclsh growth.tcl WINDOW_NS CORNER ..."
    exit 1
}

set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
set inputs {1e-3 1e-6 1e-9 1e-12}
if {[info exists ::env(GROWTH_INPUTS)]} { set inputs $::env(GROWTH_INPUTS) }

# The window sets the regeneration phase, and the reset phase keeps its
# length.
set bracket 1e-6
set steps   24

set window_ns [lindex $::argv 0]
set ::riel::measure::window [expr {$window_ns * 1e-9}]
set ::riel::bench::period [expr {$::riel::measure::window + $::riel::bench::reset}]

# The bench's 50 ps step limit is cut to the 2 ps print step, which is the
# limit ngspice takes when none is given. With 50 ps the threshold moved
# between the search and the timed run by about 10 pV at tt and 0.4 nV at
# ff_hot. With 2 ps it holds to better than 1 pV at tt and ss_cold, but
# not at ss_hot and ff_hot, where a 1 pV input can still land on the wrong
# side and print as unresolved.
set ::riel::bench::max_step 2p

# --------------------------------------------------------------------------
# Threshold after a decision of either sign
# --------------------------------------------------------------------------

# The schematic is symmetric, but a decision moves the next threshold
# towards itself by about 29 nV at tt, so inputs of 1 nV and 1 pV about
# zero lay on the wrong side of it and never resolved. Each input follows
# a decision of the opposite sign, so it is applied about the threshold
# that the bisection after that decision found.
#
# The search runs in the bench's 10 ns period, which is the period of an
# 8 ns window. With a 2 ns window the threshold at tt differs by more
# than 1 pV, so there the 1 pV inputs are not placed about it. The band
# and interval may span the whole bracket, because every input is placed
# about its own bisection.
proc thresholds {settings bracket steps} {
    lassign [::riel::bench::search $settings {centre 0.0} $bracket $steps $bracket $bracket threshold.sp] \
            - - spans
    set after_low  [dict get $spans centre rising]
    set after_high [dict get $spans centre falling]

    # last step of the search and the sixth digit of its probes
    set largest [expr {max(abs($after_low), abs($after_high), 1e-15)}]
    set resolution [expr {2.0 * $bracket / 2 ** $steps + 10 ** (floor(log10($largest)) - 5)}]
    return [dict create after_low $after_low after_high $after_high resolution $resolution]
}

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

foreach corner [lrange $::argv 1 end] {
    lassign [dict get $corners $corner] process temp vdd vddh
    set folder [file join $root build study growth ${window_ns}_$corner]
    file mkdir $folder

    set header [::riel::bench::header $folder $process $temp $vdd $vddh]
    set settings [dict create SIGNOFF_HEADER $header \
            SIGNOFF_NETLIST [file join $root cells sky130 lg_comparator.spice] \
            SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]

    set thresholds [thresholds $settings $bracket $steps]
    puts [format "%-4s %-8s threshold %+.4f nV after a low decision, %+.4f nV after a high one, resolution %.2f pV" \
            $window_ns $corner [expr {1e9 * [dict get $thresholds after_low]}] \
            [expr {1e9 * [dict get $thresholds after_high]}] [expr {1e12 * [dict get $thresholds resolution]}]]

    # one timed point per input and sign, after the opposite decision
    set control ".control\nsave v(q) v(qb) v(qcap) v(qbcap) v(clk)\n"
    foreach input $inputs {
        foreach sign {1 -1} {
            set previous [expr {$sign > 0 ? "after_low" : "after_high"}]
            set file [format "growth_%s_%s.txt" [expr {$sign > 0 ? "p" : "n"}] $input]
            append control "alterparam vthr = [format %.12e [dict get $thresholds $previous]]\n"
            append control "alterparam vstep = [expr {$sign * $input}]\n"
            append control "alterparam vpre = [expr {-$sign * $::riel::bench::pre_step}]"
            append control "[::riel::bench::transient]\n"
            append control "wrdata $file v(q) v(qb) v(qcap) v(qbcap) v(clk)\n"
            append control "echo \"@point sign=$sign magnitude=$input file=$file\"\n"
        }
    }
    append control "echo \"@done\"\n.endc\n.end\n"
    set text [::riel::bench::run $settings growth.sp "* growth\n[::riel::bench::stimulus $settings 3]\n$control"]

    # later of q and qb per input and sign
    set edge [expr {2 * $::riel::bench::period + $::riel::bench::reset}]
    foreach record [::riel::measure::records $text point] {
        set wave [::riel::measure::read_wrdata [file join $folder [dict get $record file]] {q qb qcap qbcap clk}]
        set latch [::riel::measure::first_crossing [dict get $wave time] [dict get $wave clk] \
                [expr {$vdd / 2}] [expr {$edge - 0.5e-9}] [expr {$edge + 0.5e-9}]]
        set result [::riel::measure::decision $wave $vddh [dict get $record sign] $latch]
        set time [dict get $result time]
        puts [format "%-4s %-8s %-6s %+d  %s" $window_ns $corner [dict get $record magnitude] [dict get $record sign] \
                [expr {$time eq "" ? "unresolved" : [format "%.3f ns" [expr {$time * 1e9}]]}]]
    }
}
