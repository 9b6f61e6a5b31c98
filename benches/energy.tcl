# ==========================================================================
# energy.tcl  energy per decision from both supplies
# ==========================================================================

source [file join [file dirname [info script]] lib bench.tcl]

namespace eval ::riel::energy {
    variable cycles   12
    variable warm_up  2
    variable step     1e-3
    variable bracket  0.004
    variable steps    6
}

# --------------------------------------------------------------------------
# Control script
# --------------------------------------------------------------------------

# The cycles alternate about the threshold and write their waveform to
# the file named.
proc ::riel::energy::control {step file threshold} {
    variable cycles
    set stop [format %.4gn [expr {($cycles * $::riel::bench::period + 0.3e-9) * 1e9}]]
    set text ".control\nsave v(q) v(qb) v(qcap) v(qbcap) i(vddl) i(vddh)\n"
    append text [string map [list @STEP@ $step @STOP@ $stop @THR@ $threshold @FILE@ $file \
            @MAXSTEP@ $::riel::bench::max_step] {
setplot const
alterparam alternating = 1
alterparam vref = 0
alterparam vthr = @THR@
alterparam vstep = @STEP@
reset
tran 2p @STOP@ 0 @MAXSTEP@
wrdata @FILE@ v(q) v(qb) v(qcap) v(qbcap) i(vddl) i(vddh)
echo "@done"
.endc
.end
}]
    return $text
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

# Cycle k applies +step when k is even and -step when it is odd, so every
# measured cycle follows one of the opposite sign. q must toggle each time.
proc ::riel::energy::toggles {wave} {
    variable cycles
    variable warm_up
    set period $::riel::bench::period
    set times [dict get $wave time]
    for {set cycle $warm_up} {$cycle < $cycles} {incr cycle} {
        set read [expr {($cycle + 1) * $period + 0.15e-9}]
        set q  [expr {[::riel::measure::value_at $times [dict get $wave qcap]  $read] > 0.5}]
        set qb [expr {[::riel::measure::value_at $times [dict get $wave qbcap] $read] > 0.5}]
        set want [expr {$cycle % 2 == 0}]
        if {$q != $want || $qb == $want} {
            error "riel: q did not toggle in cycle $cycle (captured q=$q qb=$qb)"
        }
    }
}

# Trapezoid integral of the power drawn from both supplies over the
# measured cycles, per decision. Source currents are negative when the
# source delivers charge.
proc ::riel::energy::per_decision {wave vdd vddh} {
    variable cycles
    variable warm_up
    set period $::riel::bench::period
    set from [expr {$warm_up * $period}]
    set to [expr {$cycles * $period}]
    set times [dict get $wave time]
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "riel: the waveform does not cover the measured cycles"
    }
    set energy 0.0
    set previous ""
    foreach time $times low [dict get $wave ivddl] high [dict get $wave ivddh] {
        set power [expr {-($low * $vdd + $high * $vddh)}]
        if {$previous ne ""} {
            lassign $previous last_time last_power
            set start [expr {max($last_time, $from)}]
            set end [expr {min($time, $to)}]
            if {$end > $start} {
                # linear power between samples, clipped to the window
                set slope [expr {($power - $last_power) / ($time - $last_time)}]
                set p0 [expr {$last_power + $slope * ($start - $last_time)}]
                set p1 [expr {$last_power + $slope * ($end - $last_time)}]
                set energy [expr {$energy + 0.5 * ($p0 + $p1) * ($end - $start)}]
            }
        }
        set previous [list $time $power]
    }
    return [expr {$energy / ($cycles - $warm_up)}]
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "energy.tcl"} {
    if {[catch {
        set settings [::riel::bench::environment]
        set folder [dict get $settings SIGNOFF_DIR]
        # Both steps alternate about the mean threshold, so each must lie
        # outside the band.
        set limit [expr {2.0 * $::riel::energy::step}]
        lassign [::riel::bench::search $settings {centre 0} $::riel::energy::bracket \
                $::riel::energy::steps $limit $limit] thresholds
        set threshold [dict get $thresholds centre]
        set deck "* energy bench\n[::riel::bench::stimulus $settings $::riel::energy::cycles]\n[::riel::energy::control \
                $::riel::energy::step energy.txt $threshold]"
        ::riel::bench::run $settings energy.sp $deck
        set wave [::riel::measure::read_wrdata [file join $folder energy.txt] {q qb qcap qbcap ivddl ivddh}]
        set vdd [dict get $settings SIGNOFF_VDD]
        set vddh [dict get $settings SIGNOFF_VDDH]

        # When q misses a toggle, the same cycles with 20 mV steps about the
        # same threshold give the pending record a figure, and the bench
        # still fails.
        if {[catch {::riel::energy::toggles $wave} missed]} {
            set deck "* energy bench, 20 mV steps\n[::riel::bench::stimulus $settings $::riel::energy::cycles]\n[::riel::energy::control \
                    $::riel::bench::pre_step energy_large.txt $threshold]"
            ::riel::bench::run $settings energy_large.sp $deck
            set large [::riel::measure::read_wrdata [file join $folder energy_large.txt] {q qb qcap qbcap ivddl ivddh}]
            if {[catch {::riel::energy::toggles $large}] == 0} {
                puts stderr [format "note: with 20 mV steps q toggles and the energy is %.4g fJ per decision" \
                        [expr {1e15 * [::riel::energy::per_decision $large $vdd $vddh]}]]
            }
            error $missed
        }
        set energy [::riel::energy::per_decision $wave $vdd $vddh]
        puts [format "energy_fj = %.4g" [expr {$energy * 1e15}]]
    } message]} {
        puts stderr "energy bench failed: $message"
        exit 1
    }
}
