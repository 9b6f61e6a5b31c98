# ==========================================================================
# offset.tcl  input-referred offset at the centre, top and bottom taps
# ==========================================================================

source [file join [file dirname [info script]] lib bench.tcl]

namespace eval ::riel::offset {
    # Tap voltages (refp - refn), in the order the run visits them.
    variable taps             {centre 0.0 top 0.375 bottom -0.375}

    # Figure of each tap
    variable names            {centre offset_mv top offset_top_mv bottom offset_bottom_mv}

    # The bracket holds a threshold 6.4 times the 5 mV of the offset rows
    # from zero, and 10 halvings leave it 62.5 uV wide. A threshold outside
    # it fails the bench.
    variable bracket          0.032
    variable steps            10

    # After the bisection, inputs this far outside the threshold must
    # decide against a held decision of the other sign: one final interval
    # plus 3 % of the threshold, the largest shift with the run's history
    # seen at reltol 1e-3 (below 0.4 % at the bench's 1e-4).
    variable confirm_relative 0.03

    # Every probe follows a decision 20 mV to the other side of it.
    variable pre              0.02

    # Period and regeneration phase as the decision bench's timed points:
    # 2 ns of reset and 4 ns of regeneration.
    variable period           6.0e-9

    # At reltol 1e-3 a threshold moved with the decisions before it, by up
    # to 3 % of its value on the schematic and by 0.1 mV at 1.4 mV on the
    # quartered layout, enough to fail a confirmation. At 1e-4 with the
    # trapezoidal rule the thresholds seen lie within 0.4 % of 1e-5.
    variable options          "reltol=1e-4 vntol=1e-9 abstol=1e-14 method=trap"
}

# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

# Each input is its tap part in series with a small part, so that the
# six digits that ngspice prints for $& values never round a step.
proc ::riel::offset::inputs {} {
    return {
* inputs: tap part and search part in series
Vinpt inpt 0 dc 0.2
Vinps inp  inpt dc 0
Vinnt innt 0 dc 0.2
Vinns inn  innt dc 0
Vrfp  refp 0 dc 0.2
Vrfn  refn 0 dc 0.2
}
}

# One decision: the search part goes to the named vector's value during
# the reset phase of a cycle, the transient runs to the reset phase of the
# next one, and the flops' captured levels are read there.
# A stop on time = t can be passed over when no step lands exactly on t,
# and the rest of the transient then runs without a stop. The bench stops
# on time > t instead, which holds at every later step, so each stop is
# deleted before the next is set, and a stop that lands outside the first
# nanosecond of the reset phase is counted.
proc ::riel::offset::decide {vector} {
    return [string map [list @V@ $vector] {
  let half = @V@ / 2
  let minus = -half
  alter vinps dc = $&half
  alter vinns dc = $&minus
  let cycle = cycle + 1
  let stop_at = cycle * period + 0.5e-9
  delete all
  stop when time > $&stop_at
  resume
  let last = length(v(qcap)) - 1
  let got_q = v(qcap)[last]
  let got_qb = v(qbcap)[last]
  let now = time[last]
  if now < stop_at
    let misplaced = misplaced + 1
  end
  if now > stop_at + 1e-9
    let misplaced = misplaced + 1
  end}]
}

# A bisection at one tap. Probes alternate between following a decision
# below them and one above them. ngspice steers the search on q alone, and
# the records let the figures be checked and replayed afterwards.
proc ::riel::offset::bisection {tap reference} {
    variable bracket
    variable steps
    variable pre
    set p [format %.10g [expr {0.2 + $reference / 2.0}]]
    set n [format %.10g [expr {0.2 - $reference / 2.0}]]
    variable confirm_relative
    return [string map [list @TAP@ $tap @P@ $p @N@ $n @LOW@ -$bracket @HIGH@ $bracket \
            @STEPS@ $steps @PRE@ $pre @PRE_DECIDE@ [decide pre_input] \
            @PROBE_DECIDE@ [decide probe] @CONFIRM_DECIDE@ [decide confirm_input] \
            @RELATIVE@ $confirm_relative] {
alter vinpt dc = @P@
alter vinnt dc = @N@
alter vrfp dc = @P@
alter vrfn dc = @N@
let low = @LOW@
let high = @HIGH@
let side = -1
let misplaced = 0
repeat @STEPS@
  let probe = (low + high) / 2
  let pre_input = probe + side * @PRE@@PRE_DECIDE@
  let pre_q = got_q
  let pre_qb = got_qb@PROBE_DECIDE@
  echo "@bisect tap=@TAP@ probe=$&probe pre=$&pre_input pre_q=$&pre_q pre_qb=$&pre_qb q=$&got_q qb=$&got_qb"
  if got_q > 0.5
    let high = probe
  else
    let low = probe
  end
  let side = -side
end
let width = high - low
let middle = (low + high) / 2
let margin = width + @RELATIVE@ * abs(middle)
let confirm_input = middle + margin
let pre_input = middle - margin - @PRE@@PRE_DECIDE@
let pre_q = got_q
let pre_qb = got_qb@CONFIRM_DECIDE@
echo "@confirm tap=@TAP@ side=high input=$&confirm_input pre=$&pre_input pre_q=$&pre_q pre_qb=$&pre_qb q=$&got_q qb=$&got_qb"
let confirm_input = middle - margin
let pre_input = middle + margin + @PRE@@PRE_DECIDE@
let pre_q = got_q
let pre_qb = got_qb@CONFIRM_DECIDE@
echo "@confirm tap=@TAP@ side=low input=$&confirm_input pre=$&pre_input pre_q=$&pre_q pre_qb=$&pre_qb q=$&got_q qb=$&got_qb"
echo "@threshold tap=@TAP@ low=$&low high=$&high misplaced=$&misplaced"
}]
}

# The transient stops once after the power-up cycle and once after every
# decision: a decision of the other side and a probe for each step and for
# each of the two confirmations.
proc ::riel::offset::stops {} {
    variable taps
    variable steps
    return [expr {1 + 2 * ($steps + 2) * [llength $taps] / 2}]
}

proc ::riel::offset::deck {settings} {
    variable taps
    variable period
    variable options
    set cycles [expr {[stops] + 1}]
    set stop [format %.6gn [expr {$cycles * $period * 1e9}]]
    set control [string map [list @PERIOD@ $period @STOP@ $stop @MAXSTEP@ $::riel::bench::max_step] {
.control
save v(qcap) v(qbcap)
let period = @PERIOD@
let cycle = 1
let stop_at = period + 0.5e-9
stop when time > $&stop_at
tran 2p @STOP@ 0 @MAXSTEP@
}]
    foreach {tap reference} $taps {
        append control [bisection $tap $reference]
    }
    append control "echo \"@done\"\n.endc\n.end\n"
    set fixture [::riel::bench::with_period $period {
        ::riel::bench::fixture $settings [inputs] $options
    }]
    return "* offset bench\n$fixture\n$control"
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

# The captured sign of one decision: 1 high, 0 low. Levels that are not
# complementary mean the decision was not captured, which fails.
proc ::riel::offset::sign {q qb what} {
    set q  [::riel::measure::number $q "q of $what"]
    set qb [::riel::measure::number $qb "qb of $what"]
    if {$q > 0.5 && $qb < 0.5} { return 1 }
    if {$q < 0.5 && $qb > 0.5} { return 0 }
    error "riel: $what captured no decision (q=$q qb=$qb)"
}

# The threshold at one tap, in volts, from its bisection records, which
# are replayed from the bracket. A record out of step with the replay, a
# threshold at either end of the bracket, or an earlier decision at least
# half the 20 mV step from the threshold that went the wrong way fails.
# Closer ones are let pass, because the decision before them shifts a
# large threshold by a fraction of a millivolt (0.34 mV at -255 mV seen).
proc ::riel::offset::threshold {tap probes confirms result} {
    variable bracket
    variable steps
    variable pre
    variable confirm_relative
    if {[llength $probes] != $steps} {
        error "riel: tap $tap has [llength $probes] probes where $steps were run"
    }
    set low [expr {-$bracket}]
    set high $bracket
    set decided {}
    foreach record $probes {
        foreach key {probe pre pre_q pre_qb q qb} {
            if {![dict exists $record $key]} { error "riel: a probe record at tap $tap has no $key" }
        }
        set probe [::riel::measure::number [dict get $record probe] "probe at $tap"]
        set middle [expr {($low + $high) / 2.0}]
        if {abs($probe - $middle) > 1e-5 * $bracket} {
            error "riel: probe $probe at tap $tap is not the middle of its interval ($middle)"
        }
        set sign [sign [dict get $record q] [dict get $record qb] "the probe at $probe V, tap $tap"]
        if {$sign} { set high $middle } else { set low $middle }
        lappend decided [list [::riel::measure::number [dict get $record pre] "earlier input at $tap"] \
                [sign [dict get $record pre_q] [dict get $record pre_qb] "the decision before $probe V, tap $tap"]]
    }

    if {![dict exists $result misplaced]} { error "riel: the threshold record at tap $tap has no misplaced count" }
    set misplaced [::riel::measure::number [dict get $result misplaced] "misplaced count at $tap"]
    if {$misplaced != 0} {
        error "riel: [expr {int($misplaced)}] stops at tap $tap fell outside the reset phase"
    }
    foreach key {low high} {
        if {![dict exists $result $key]} { error "riel: the threshold record at tap $tap has no $key" }
        set printed [::riel::measure::number [dict get $result $key] "$key at $tap"]
        if {abs($printed - [set $key]) > 1e-5 * $bracket} {
            error "riel: the threshold record at tap $tap gives $key = $printed where the probes give [set $key]"
        }
    }

    set width [expr {$high - $low}]
    if {$low < -$bracket + $width / 2.0 || $high > $bracket - $width / 2.0} {
        error [format "riel: the threshold at tap %s lies at the end of the bracket (%.1f mV)" \
                $tap [expr {1e3 * ($low + $high) / 2.0}]]
    }
    set found [expr {($low + $high) / 2.0}]
    set margin [expr {$pre / 2.0}]
    foreach pair $decided {
        lassign $pair input sign
        if {($input < $found - $margin && $sign) || ($input > $found + $margin && !$sign)} {
            error [format "riel: the decision at %.3f mV, tap %s, went the wrong way (threshold %.3f mV)" \
                    [expr {1e3 * $input}] $tap [expr {1e3 * $found}]]
        }
    }
    confirmations $tap $confirms $found [expr {$width + $confirm_relative * abs($found)}]
    return $found
}

# Inputs just outside the threshold on each side, each after a decision
# 20 mV beyond the other side, must leave the held state. One that keeps it means the
# block did not resolve there, and the bisection may have read held
# decisions as real ones.
proc ::riel::offset::confirmations {tap confirms found margin} {
    variable bracket
    variable pre
    if {[llength $confirms] != 2} {
        error "riel: tap $tap has [llength $confirms] confirmations where 2 were run"
    }
    set seen {}
    foreach record $confirms {
        foreach key {side input pre pre_q pre_qb q qb} {
            if {![dict exists $record $key]} { error "riel: a confirmation at tap $tap has no $key" }
        }
        set side [dict get $record side]
        switch -- $side {
            high    { set want 1; set sense 1.0 }
            low     { set want 0; set sense -1.0 }
            default { error "riel: a confirmation at tap $tap has side '$side'" }
        }
        if {$side in $seen} { error "riel: two $side confirmations at tap $tap" }
        lappend seen $side

        set input [::riel::measure::number [dict get $record input] "confirmation input at $tap"]
        set earlier [::riel::measure::number [dict get $record pre] "confirmation's earlier input at $tap"]
        set expected [expr {$found + $sense * $margin}]
        if {abs($input - $expected) > 1e-5 * $bracket + 1e-6 * abs($expected)
                || abs($earlier - ($found - $sense * ($margin + $pre))) > 1e-5 * $bracket + 1e-6 * abs($expected)} {
            error "riel: the $side confirmation at tap $tap ran at $input V after $earlier V, not at $expected V"
        }
        set held [sign [dict get $record pre_q] [dict get $record pre_qb] "the decision before the $side confirmation, tap $tap"]
        if {$held == $want} {
            error "riel: the decision before the $side confirmation at tap $tap went the wrong way"
        }
        if {[sign [dict get $record q] [dict get $record qb] "the $side confirmation, tap $tap"] != $want} {
            error [format "riel: at tap %s, %.3f mV %s the threshold held the earlier decision (threshold %.3f mV)" \
                    $tap [expr {1e3 * $margin}] [expr {$want ? "above" : "below"}] [expr {1e3 * $found}]]
        }
    }
}

# Figures in millivolts from the run's output
proc ::riel::offset::figures {text} {
    variable taps
    variable names
    set probes {}
    foreach record [::riel::measure::records $text bisect] {
        if {![dict exists $record tap]} { error "riel: a probe record has no tap" }
        dict lappend probes [dict get $record tap] $record
    }
    set confirms {}
    foreach record [::riel::measure::records $text confirm] {
        if {![dict exists $record tap]} { error "riel: a confirmation record has no tap" }
        dict lappend confirms [dict get $record tap] $record
    }
    set results {}
    foreach record [::riel::measure::records $text threshold] {
        if {![dict exists $record tap]} { error "riel: a threshold record has no tap" }
        set tap [dict get $record tap]
        if {[dict exists $results $tap]} { error "riel: two threshold records for tap $tap" }
        dict set results $tap $record
    }
    set figures {}
    foreach {tap reference} $taps {
        if {![dict exists $names $tap]} { error "riel: tap $tap has no figure name" }
        if {![dict exists $results $tap] || ![dict exists $probes $tap]} {
            error "riel: no threshold for tap $tap"
        }
        set tap_confirms [expr {[dict exists $confirms $tap] ? [dict get $confirms $tap] : {}}]
        set found [threshold $tap [dict get $probes $tap] $tap_confirms [dict get $results $tap]]
        dict set figures [dict get $names $tap] [expr {1e3 * $found}]
    }
    foreach table [list $results $probes $confirms] {
        if {[dict size $table] != [llength $taps] / 2} {
            error "riel: records for a tap that was not searched"
        }
    }
    return $figures
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "offset.tcl"} {
    if {[catch {
        set settings [::riel::bench::environment]
        set text [::riel::bench::run $settings offset.sp [::riel::offset::deck $settings] \
                [::riel::offset::stops]]
        dict for {name value} [::riel::offset::figures $text] {
            puts [format "%s = %.5g" $name $value]
        }
    } message]} {
        puts stderr "offset bench failed: $message"
        exit 1
    }
}
