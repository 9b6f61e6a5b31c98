# ==========================================================================
# bench.tcl  deck writing and ngspice runs for command benches
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval ::riel::bench {
    variable period   4.0e-9
    variable reset    2.0e-9
    variable pre_step 0.02
}

# --------------------------------------------------------------------------
# Environment from signoff
# --------------------------------------------------------------------------

proc ::riel::bench::environment {} {
    set settings {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDH SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "riel: $name is not set (the bench runs under signoff)"
        }
        dict set settings $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [dict get $settings $name]]} {
            error "riel: $name names a missing file: [dict get $settings $name]"
        }
    }
    ::riel::measure::number [dict get $settings SIGNOFF_VDD] SIGNOFF_VDD
    ::riel::measure::number [dict get $settings SIGNOFF_VDDH] SIGNOFF_VDDH
    return $settings
}

# A corner header in the form signoff writes, for runs outside it
proc ::riel::bench::header {folder process temp vdd vddh} {
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".temp $temp\n.param vdd=$vdd\n.param vddh=$vddh"
    close $channel
    return $path
}

# --------------------------------------------------------------------------
# Common stimulus
# --------------------------------------------------------------------------

# The input is the tap (vref) plus the threshold offset (vthr) plus a step.
# Keeping the small terms apart stops ngspice's six-digit printing from
# rounding a microvolt step at the 375 mV tap. With sel = 0 the inputs
# give two cycles at vpre and then vstep (a search or a timed point),
# with sel = 1 they alternate between +vstep and -vstep every cycle.
proc ::riel::bench::input_pwl {polarity cycles} {
    variable period
    set points [list 0 [cycle_value $polarity 0]]
    for {set cycle 1} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period + 0.5e-9}]
        lappend points [format %.4gn [expr {$start * 1e9}]] [cycle_value $polarity [expr {$cycle - 1}]]
        lappend points [format %.4gn [expr {($start + 0.1e-9) * 1e9}]] [cycle_value $polarity $cycle]
    }
    return "pwl([join $points " "])"
}

proc ::riel::bench::cycle_value {polarity cycle} {
    set search [expr {$cycle < 2 ? "vpre" : "vstep"}]
    set alternate [expr {$cycle % 2 == 0 ? "vstep" : "(-vstep)"}]
    return "{0.2${polarity}(vref+vthr+(1-sel)*${search}+sel*${alternate})/2}"
}

# The clock is high for the reset time at the start of every period, so a
# longer period lengthens only the regeneration phase.
proc ::riel::bench::stimulus {settings cycles} {
    variable period
    variable reset
    set header  [dict get $settings SIGNOFF_HEADER]
    set netlist [dict get $settings SIGNOFF_NETLIST]
    set frequency [format %.6g [expr {1.0 / $period}]]
    set duty [format %.6g [expr {$reset / $period}]]
    set phase [format %.6g [expr {360.0 * (1.0 - $reset / $period)}]]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @FREQUENCY@ $frequency \
            @DUTY@ $duty @PHASE@ $phase @INP@ [input_pwl + $cycles] @INN@ [input_pwl - $cycles]] {
.include @HEADER@
.include @NETLIST@

* inputs
.param vref=0 vthr=0 vpre=-0.02 vstep=0 sel=0
Vinp inp  0 @INP@
Vinn inn  0 @INN@
Vrfp refp 0 {0.2+vref/2}
Vrfn refn 0 {0.2-vref/2}

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* clock phases
Vcntl cntl 0 0
Aosc  cntl dclk clock_osc
.model clock_osc d_osc(cntl_array=[-1 1] freq_array=[@FREQUENCY@ @FREQUENCY@] duty_cycle=@DUTY@
+ init_phase=@PHASE@ rise_delay=1e-12 fall_delay=1e-12)
Aclk  [dclk] [clk] clock_dac
.model clock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* capture
Aout   [q qb] [dq dqb] out_adc
.model out_adc adc_bridge(in_low={vddh/2} in_high={vddh/2} rise_delay=1e-12 fall_delay=1e-12)
Atie   zero tie_low
.model tie_low d_pulldown
Acapq  dq  dclk zero zero dqcap  dqcap_n  capture
Acapqb dqb dclk zero zero dqbcap dqbcap_n capture
.model capture d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-11
+ fall_delay=1e-11 ic=0)
Aread  [dqcap dqbcap] [qcap qbcap] read_dac
.model read_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-11 t_fall=1e-11)

* load and device
Cq  q  0 5f
Cqb qb 0 5f
Xdut inp inn refp refn clk q qb vddl vddh 0 lg_comparator

.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear
}]
}

# --------------------------------------------------------------------------
# Threshold search
# --------------------------------------------------------------------------

# One transient is three cycles: power-up (never measured), the decision
# of the opposite sign, and the decision under test.
proc ::riel::bench::transient {} {
    variable period
    set nanoseconds [expr {$period * 1e9}]
    set stop    [format %.4gn [expr {3 * $nanoseconds + 0.3}]]
    set capture [format %.4gn [expr {3 * $nanoseconds + 0.15}]]
    set held    [format %.4gn [expr {2 * $nanoseconds + 1.0}]]
    return [string map [list @STOP@ $stop @CAPTURE@ $capture @HELD@ $held] {
  reset
  tran 2p @STOP@
  meas tran cap_q   find v(qcap)  at=@CAPTURE@
  meas tran cap_qb  find v(qbcap) at=@CAPTURE@
  meas tran pre_q   find v(qcap)  at=@HELD@
  meas tran pre_qb  find v(qbcap) at=@HELD@}]
}

# Bisection of the threshold at one tap, each step after a decision of
# either sign. A step that ends where it started after both lies inside
# the band that does not resolve in the window, so the search stops
# there. A level shifter that cannot flip also stops it, and then fails
# at the timed points or the toggle check.
proc ::riel::bench::bisection {tap reference bracket steps} {
    variable pre_step
    return [string map [list @TAP@ $tap @REF@ $reference @LOW@ -$bracket @HIGH@ $bracket \
            @STEPS@ $steps @PRE@ $pre_step @RUN@ [transient]] {
setplot const
let lo = @LOW@
let hi = @HIGH@
let split = 0
let up = 0
let down = 0
alterparam sel = 0
alterparam vref = @REF@
alterparam vthr = 0
repeat @STEPS@
  setplot const
  let mid = (lo + hi) / 2
  alterparam vstep = $&mid
  let pre = mid - @PRE@
  alterparam vpre = $&pre@RUN@
  let const.up = cap_q * (1 - cap_qb)
  destroy $curplot
  setplot const
  let pre = mid + @PRE@
  alterparam vpre = $&pre@RUN@
  let const.down = cap_q * (1 - cap_qb)
  destroy $curplot
  setplot const
  let half = (hi - lo) / 2
  let differ = abs(up - down)
  echo "@bisect tap=@TAP@ mid=$&mid half=$&half after_low=$&up after_high=$&down"
  if differ > 0.5
    let split = 1
    break
  end
  if up > 0.5
    let hi = mid
  else
    let lo = mid
  end
end
setplot const
if split > 0.5
  let thr_@TAP@ = mid
else
  let thr_@TAP@ = (lo + hi) / 2
end
echo "@threshold tap=@TAP@ offset=$&thr_@TAP@ split=$&split"
}]
}

proc ::riel::bench::thresholds {text} {
    set found {}
    foreach record [::riel::measure::records $text threshold] {
        set tap [dict get $record tap]
        if {[dict exists $found $tap]} { error "riel: two thresholds for tap $tap" }
        dict set found $tap [::riel::measure::number [dict get $record offset] "threshold at $tap"]
    }
    return $found
}

# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

# Runs one deck in the run folder. Any error line, a non-zero exit or a
# missing end marker fails the bench.
proc ::riel::bench::run {settings deck_name deck_text} {
    set folder [dict get $settings SIGNOFF_DIR]
    set deck [file join $folder $deck_name]
    set channel [open $deck w]
    puts $channel $deck_text
    close $channel
    set log [file join $folder [file rootname $deck_name].out]

    # wrdata files land in the run folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck_name >& $log} message]
    cd $here
    return [check_log $log $status $message]
}

proc ::riel::bench::check_log {log status message} {
    if {![file readable $log]} {
        error "riel: ngspice wrote no output ($message)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|aborted|timestep too small|singular matrix} $line]} {
            error "riel: ngspice failed: $line"
        }
    }
    if {$status != 0} {
        error "riel: ngspice exited with an error: $message"
    }
    if {[llength [::riel::measure::records $text done]] != 1} {
        error "riel: ngspice output has no end marker"
    }
    return $text
}
