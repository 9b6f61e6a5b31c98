# ==========================================================================
# decision.tcl  decision time, tau, error rate and output swing
# ==========================================================================

source [file join [file dirname [info script]] lib bench.tcl]

namespace eval ::riel::decision {
    variable basis      ""
    variable taps       {centre 0.0 top 0.375}
    variable magnitudes {1e-3 1e-4 1e-5}
    variable bracket    0.002
    variable steps      11
}

# --------------------------------------------------------------------------
# Control script
# --------------------------------------------------------------------------

proc ::riel::decision::control {thresholds} {
    variable taps
    variable magnitudes
    set text ".control\nsave v(q) v(qb) v(qcap) v(qbcap) v(clk)\n"
    foreach {tap reference} $taps {
        append text [timed_points $tap $reference [dict get $thresholds $tap] $magnitudes point]
    }
    append text "echo \"@done\"\n.endc\n.end\n"
    return $text
}

# Timed points at one tap, each after a decision of the opposite sign.
# The previous decision moves the threshold at the slow corners, so a
# positive point is placed about the threshold after a low decision
# (rising) and a negative one about the threshold after a high decision
# (falling).
proc ::riel::decision::timed_points {tap reference history magnitudes prefix} {
    set step $::riel::bench::pre_step
    set text ""
    foreach magnitude $magnitudes {
        foreach sign {1 -1} {
            set threshold [dict get $history [expr {$sign > 0 ? "rising" : "falling"}]]
            ::riel::measure::number $threshold "threshold of tap $tap"
            set name [format "%s_%s_%s_%s.txt" $prefix $tap [expr {$sign > 0 ? "p" : "n"}] $magnitude]
            append text [string map [list @TAP@ $tap @REF@ $reference @THR@ $threshold \
                    @STEP@ [expr {$sign * $magnitude}] @PRE@ [expr {-$sign * $step}] @FILE@ $name @SIGN@ $sign \
                    @MAG@ $magnitude @RUN@ [::riel::bench::transient]] {
setplot const
alterparam vref = @REF@
alterparam vthr = @THR@
alterparam vstep = @STEP@
alterparam vpre = @PRE@@RUN@
wrdata @FILE@ v(q) v(qb) v(qcap) v(qbcap) v(clk)
echo "@point tap=@TAP@ sign=@SIGN@ magnitude=@MAG@ file=@FILE@ pre_q=$&pre_q pre_qb=$&pre_qb"
destroy $curplot
}]
        }
    }
    return $text
}

# A 1 mV decision that misses the window is timed again with the
# regeneration phase lengthened to 4.0 ns and the reset phase unchanged,
# so that its row fails with a figure. Returns the control script.
proc ::riel::decision::late_control {thresholds unresolved} {
    variable taps
    set text ".control\nsave v(q) v(qb) v(qcap) v(qbcap) v(clk)\n"
    foreach {tap reference} $taps {
        if {$tap ni $unresolved} continue
        append text [timed_points $tap $reference [dict get $thresholds $tap] {1e-3} late]
    }
    append text "echo \"@done\"\n.endc\n.end\n"
    return $text
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc ::riel::decision::figures {text folder vdd vddh {balanced_tau ""}} {
    variable taps
    variable magnitudes
    # two signs per tap and input
    set count [expr {[dict size $taps] * [llength $magnitudes] * 2}]
    lassign [points $text $folder $vdd $vddh $count] times swings
    return [list [combine $times $swings $balanced_tau] $times]
}

# Decision times per tap, input and sign, and the output levels, from the
# timed points of one run.
proc ::riel::decision::points {text folder vdd vddh expected} {
    variable magnitudes
    set times {}
    set swings {}
    set points [::riel::measure::records $text point]
    if {[llength $points] != $expected} {
        error "riel: expected $expected timed points, got [llength $points]"
    }
    foreach record $points {
        set tap [dict get $record tap]
        set sign [dict get $record sign]
        set magnitude [dict get $record magnitude]
        set want [expr {$sign < 0}]
        if {round([dict get $record pre_q]) != $want || round([dict get $record pre_qb]) == $want} {
            error "riel: the opposite-sign decision before $tap [expr {$sign > 0 ? "+" : "-"}]$magnitude V did not resolve"
        }
        set wave [::riel::measure::read_wrdata [file join $folder [dict get $record file]] {q qb qcap qbcap clk}]
        set nominal [expr {2 * $::riel::bench::period + $::riel::bench::reset}]
        set edge [::riel::measure::first_crossing [dict get $wave time] [dict get $wave clk] \
                [expr {$vdd / 2.0}] [expr {$nominal - 0.5e-9}] [expr {$nominal + 0.5e-9}]]
        if {$edge eq ""} { error "riel: no Latch edge in [dict get $record file]" }
        set result [::riel::measure::decision $wave $vddh $sign $edge]
        dict set times $tap $magnitude $sign [dict get $result time]

        # levels held from the opposite-sign decision
        set at [expr {$edge - $::riel::bench::reset - 0.05e-9}]
        set q_level  [::riel::measure::value_at [dict get $wave time] [dict get $wave q] $at]
        set qb_level [::riel::measure::value_at [dict get $wave time] [dict get $wave qb] $at]
        lappend swings [expr {100.0 * max($q_level, $qb_level) / $vddh}]
        lappend swings [expr {100.0 * (1.0 - min($q_level, $qb_level) / $vddh)}]
        if {$magnitude == [lindex $magnitudes 0] && [dict get $result resolved]} {
            lappend swings [expr {100.0 * [dict get $result high] / $vddh}]
            lappend swings [expr {100.0 * (1.0 - [dict get $result low] / $vddh)}]
        }
    }
    return [list $times $swings]
}

# The slower of the late 1 mV decisions, or "" when one still misses the
# longer window.
proc ::riel::decision::late {text folder vdd vddh unresolved} {
    lassign [points $text $folder $vdd $vddh [expr {2 * [llength $unresolved]}]] times
    set slowest {}
    dict for {tap by_magnitude} $times {
        foreach time [dict values [dict get $by_magnitude 1e-3]] {
            if {$time eq ""} { return "" }
            lappend slowest $time
        }
    }
    return [::riel::measure::worst $slowest max]
}

# A point that missed the capture in the window must also be timed past
# it, or capture and timing disagree and the figure cannot stand.
proc ::riel::decision::outside_window {times} {
    foreach time $times {
        if {$time <= $::riel::measure::window} {
            error [format "riel: a 1 mV decision was not captured but timed at %.3f ns, inside the window" \
                    [expr {$time * 1e9}]]
        }
    }
}

# Taps whose 1 mV input does not resolve in either sign
proc ::riel::decision::unresolved {times} {
    set taps {}
    dict for {tap by_magnitude} $times {
        if {"" in [dict values [dict get $by_magnitude 1e-3]]} { lappend taps $tap }
    }
    return $taps
}

# The decision time when some taps miss the window: their late decisions
# against the slower sign of the taps that resolved. The longer period
# and window hold only for the late run.
proc ::riel::decision::late_decision {settings thresholds times} {
    set missed [unresolved $times]
    set slowest [::riel::bench::with_period 6.0e-9 {
        set deck "* decision bench, late points\n[::riel::bench::stimulus $settings 3]\n[late_control \
                $thresholds $missed]"
        set late_text [::riel::bench::run $settings late.sp $deck]
        late $late_text [dict get $settings SIGNOFF_DIR] [dict get $settings SIGNOFF_VDD] \
                [dict get $settings SIGNOFF_VDDH] $missed
    }]
    if {$slowest eq ""} { return "" }
    outside_window [list $slowest]
    set candidates [list $slowest]
    dict for {tap by_magnitude} $times {
        if {$tap ni $missed} { lappend candidates {*}[dict values [dict get $by_magnitude 1e-3]] }
    }
    return [::riel::measure::worst $candidates max]
}

# The figures with decision_ns taken from the late run when some taps
# miss the window
proc ::riel::decision::late_figures {settings thresholds times figures} {
    set missed [unresolved $times]
    if {[llength $missed] > 0} {
        set slowest [late_decision $settings $thresholds $times]
        if {$slowest ne ""} {
            dict set figures decision_ns [expr {1e9 * $slowest}]
            puts stderr "note: decision_ns is timed in a 4.0 ns regeneration phase at tap $missed"
        } else {
            puts stderr "note: the 1 mV input does not resolve in 4.0 ns either"
        }
    }
    return $figures
}

# The slower sign at each input, then the worse tap. Inputs below the
# smallest resolved one regenerate from the loop's balanced point, so the
# error rate extrapolates with the larger of the fitted tau and the tau
# at that point, when it is given. The basis of the worst error rate is
# kept for the bench's note.
proc ::riel::decision::combine {times swings {balanced_tau ""}} {
    variable magnitudes
    variable basis
    set basis ""
    set decision {}
    set unresolved {}
    set taus {}
    set rates {}
    set bases {}
    dict for {tap by_magnitude} $times {
        set resolved {}
        foreach magnitude $magnitudes {
            set both [dict values [dict get $by_magnitude $magnitude]]
            if {"" in $both} break
            lappend resolved [list $magnitude [::riel::measure::worst $both max]]
        }
        # With no resolved 1 mV decision, decision_ns is left unprinted so
        # that its row fails, and the error rate falls back to the bound
        # of the 20 mV decisions, which must have resolved.
        if {[llength $resolved] == 0} {
            puts stderr "note: the 1 mV input does not resolve at tap $tap"
            lappend unresolved $tap
            lappend rates [::riel::measure::error_bound $::riel::bench::pre_step]
            lappend bases "tap=$tap bound_input_v=$::riel::bench::pre_step"
            continue
        }
        lappend decision [lindex $resolved 0 1]
        # A fit that is not linear is not used for extrapolation, and the
        # bound from the smallest resolved input stands instead.
        set tau ""
        if {[llength $resolved] == [llength $magnitudes]
                && [catch {::riel::measure::tau $resolved} tau] == 0} {
            lappend taus $tau
            set used $tau
            if {$balanced_tau ne ""} { set used [::riel::measure::worst [list $tau $balanced_tau] max] }
            lassign [lindex $resolved end] smallest time
            lappend rates [::riel::measure::error_rate $used $smallest $time]
            lappend bases [format "tap=%s tau_ps=%.4g input_v=%g time_ns=%.6g" $tap \
                    [expr {$used * 1e12}] $smallest [expr {$time * 1e9}]]
        } else {
            if {$tau ne ""} { puts stderr "note: tap $tap, $tau" }
            lappend rates [::riel::measure::error_bound [lindex $resolved end 0]]
            lappend bases "tap=$tap bound_input_v=[lindex $resolved end 0]"
        }
    }
    set figures {}
    if {[llength $unresolved] == 0} {
        dict set figures decision_ns [expr {1e9 * [::riel::measure::worst $decision max]}]
    }
    if {[llength $taus] == [dict size $times]} {
        dict set figures tau_ps [expr {1e12 * [::riel::measure::worst $taus max]}]
    }
    set worst_rate [::riel::measure::worst $rates max]
    dict set figures error_rate $worst_rate
    set basis [lindex $bases [lsearch -exact -real $rates $worst_rate]]
    if {[llength $swings] == 0} { error "riel: no output levels were read" }
    dict set figures swing_pct [::riel::measure::worst $swings min]
    return $figures
}

# --------------------------------------------------------------------------
# Balanced point
# --------------------------------------------------------------------------

# The transient starts 1 uV either side of the loop's balanced point, and
# the growth of outp - outn from 10 uV to 10 mV gives tau there.
proc ::riel::decision::balanced_deck {settings} {
    return "[::riel::bench::held_in_regeneration $settings {decision bench, balanced point}][string map \
            [list @MAXSTEP@ 10p] {.param balanced=0.85 kick=1u
.ic v(xdut.outp)={balanced+kick} v(xdut.outn)={balanced-kick}
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear
.control
op
let middle = (v(xdut.outp) + v(xdut.outn)) / 2
alterparam balanced = $&middle
reset
tran 1p 3n 0 @MAXSTEP@
wrdata growth.txt v(xdut.outp) v(xdut.outn)
echo "@done"
.endc
.end
}]"
}

proc ::riel::decision::balanced_tau {settings} {
    ::riel::bench::run $settings balanced.sp [balanced_deck $settings]
    set wave [::riel::measure::read_wrdata [file join [dict get $settings SIGNOFF_DIR] growth.txt] {outp outn}]
    return [::riel::measure::growth_tau [dict get $wave time] [dict get $wave outp] [dict get $wave outn] 1e-5 1e-2 0]
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "decision.tcl"} {
    if {[catch {
        set settings [::riel::bench::environment]
        # Every timed input must decide against either history, and the
        # final interval must stay within a fifth of the smallest input,
        # which keeps the tau fit within about 15 %.
        set magnitudes $::riel::decision::magnitudes
        lassign [::riel::bench::search $settings $::riel::decision::taps $::riel::decision::bracket \
                $::riel::decision::steps [expr {2.0 * [::riel::measure::worst $magnitudes max]}] \
                [expr {0.2 * [::riel::measure::worst $magnitudes min]}]] means output thresholds
        set deck "* decision bench\n[::riel::bench::stimulus $settings 3]\n[::riel::decision::control $thresholds]"
        set text [::riel::bench::run $settings decision.sp $deck]
        set balanced_tau [::riel::decision::balanced_tau $settings]
        lassign [::riel::decision::figures $text [dict get $settings SIGNOFF_DIR] \
                [dict get $settings SIGNOFF_VDD] [dict get $settings SIGNOFF_VDDH] $balanced_tau] figures times
        dict set figures tau_balanced_ps [expr {1e12 * $balanced_tau}]
        puts stderr "note: error_rate from $::riel::decision::basis"

        # late 1 mV decisions, timed in a longer regeneration phase
        set figures [::riel::decision::late_figures $settings $thresholds $times $figures]
        dict for {tap history} $thresholds {
            puts [format "threshold_%s_uv = %.3f" $tap [expr {1e6 * [dict get $history threshold]}]]
            puts [format "band_%s_uv = %.3f" $tap [expr {1e6 * [dict get $history band]}]]
        }
        dict for {name value} $figures {
            puts [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr "decision bench failed: $message"
        exit 1
    }
}
