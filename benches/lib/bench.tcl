# ==========================================================================
# bench.tcl  deck writing and ngspice runs for command benches
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval ::riel::bench {
    variable period        4.0e-9
    variable reset         2.0e-9
    variable pre_step      0.02

    # The probe of the threshold search regenerates for 8 ns, so that an
    # input a few microvolts from the threshold still resolves at the slow
    # corners after extraction. The cycles before it (power-up and the
    # held decision) keep the operating period, because the memory of the
    # earlier decision depends on how long it regenerated.
    variable search_period 10.0e-9
    variable search_held   2

    # A step limit keeps ngspice from landing on a clock edge after a long
    # quiet phase with a step it cannot shrink from (timestep too small).
    variable max_step      50p

    # timed benches, tight enough for a 10 uV step
    variable tolerances    "reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear"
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

# Corners of a limits file, for runs outside signoff
proc ::riel::bench::corners {limits} {
    set channel [open $limits r]
    set text [read $channel]
    close $channel
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq "\[\[corner\]\]"}]
            if {$inside} { lappend found {} }
            continue
        }
        if {!$inside} continue
        if {[regexp {^(name|process|vdd|temp)\s*=\s*"?([^"\s]+)"?$} $line -> key value]} {
            lset found end [dict replace [lindex $found end] $key $value]
        } elseif {[regexp {^params\s*=\s*\{\s*vddh\s*=\s*([0-9.]+)\s*\}$} $line -> value]} {
            lset found end [dict replace [lindex $found end] vddh $value]
        }
    }
    set corners {}
    foreach corner $found {
        foreach key {name process temp vdd vddh} {
            if {![dict exists $corner $key]} { error "riel: a corner in $limits has no $key" }
        }
        dict set corners [dict get $corner name] [list [dict get $corner process] [dict get $corner temp] \
                [dict get $corner vdd] [dict get $corner vddh]]
    }
    if {[dict size $corners] == 0} { error "riel: no corners in $limits" }
    return $corners
}

# Corner header as signoff writes it, with the mismatch library under a seed
proc ::riel::bench::header {folder process temp vdd vddh {seed ""}} {
    if {$seed ne "" && ![string is integer -strict $seed]} {
        error "riel: the seed must be an integer, not '$seed'"
    }
    set library [expr {$seed eq "" ? $process : "${process}_mm"}]
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $library"
    puts $channel ".temp $temp\n.param vdd=$vdd\n.param vddh=$vddh"
    if {$seed ne ""} { puts $channel ".option seed=$seed" }
    close $channel
    return $path
}

# --------------------------------------------------------------------------
# Common stimulus
# --------------------------------------------------------------------------

# The tap (vref), the threshold (vthr) and the step stay separate terms,
# because ngspice prints six digits and would round a microvolt step at
# the 375 mV tap.
proc ::riel::bench::input_pwl {polarity cycles {held 2}} {
    variable period
    set points [list 0 [cycle_value $polarity 0 $held]]
    for {set cycle 1} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period + 0.5e-9}]
        lappend points [format %.4gn [expr {$start * 1e9}]] [cycle_value $polarity [expr {$cycle - 1}] $held]
        lappend points [format %.4gn [expr {($start + 0.1e-9) * 1e9}]] [cycle_value $polarity $cycle $held]
    }
    return "pwl([join $points " "])"
}

proc ::riel::bench::cycle_value {polarity cycle {held 2}} {
    set search [expr {$cycle < $held ? "vpre" : "vstep"}]
    set alternate [expr {$cycle % 2 == 0 ? "vstep" : "(-vstep)"}]
    return "{0.2${polarity}(vref+vthr+(1-alternating)*${search}+alternating*${alternate})/2}"
}

# Inputs that follow the parameters
proc ::riel::bench::stimulus {settings cycles {held 2} {clock ""}} {
    set inputs [string map [list @INP@ [input_pwl + $cycles $held] @INN@ [input_pwl - $cycles $held]] {
* inputs
.param vref=0 vthr=0 vpre=-0.02 vstep=0 alternating=0
Vinp inp  0 @INP@
Vinn inn  0 @INN@
Vrfp refp 0 {0.2+vref/2}
Vrfn refn 0 {0.2-vref/2}
}]
    return [fixture $settings $inputs "" $clock]
}

# Models, supplies, clock, capture flops, load and the block. The clock is
# high for the reset time at the start of every period, so a longer period
# lengthens only the regeneration phase.
proc ::riel::bench::fixture {settings inputs {options ""} {clock ""}} {
    variable tolerances
    if {$options eq ""} { set options $tolerances }
    if {$clock eq ""} { set clock [oscillator] }
    set header  [dict get $settings SIGNOFF_HEADER]
    set netlist [dict get $settings SIGNOFF_NETLIST]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CLOCK@ $clock \
            @INPUTS@ $inputs @OPTIONS@ $options] {
.include @HEADER@
.include @NETLIST@
@INPUTS@
* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* clock phases
@CLOCK@

* capture
* The flops are clocked by the analog clk at VDDL/2, not by the digital
* oscillator, whose edge comes half a clock edge before the end of the
* regeneration phase and would miss a decision in its last 25 ps.
Aout   [q qb] [dq dqb] out_adc
.model out_adc adc_bridge(in_low={vddh/2} in_high={vddh/2} rise_delay=1e-12 fall_delay=1e-12)
Aedge  [clk] [cclk] edge_adc
.model edge_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Atie   zero tie_low
.model tie_low d_pulldown
Acapq  dq  cclk zero zero dqcap  dqcap_n  capture
Acapqb dqb cclk zero zero dqbcap dqbcap_n capture
.model capture d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-11
+ fall_delay=1e-11 ic=0)
Aread  [dqcap dqbcap] [qcap qbcap] read_dac
.model read_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-11 t_fall=1e-11)

* load and device
Cq  q  0 5f
Cqb qb 0 5f
Xdut inp inn refp refn clk q qb vddl vddh 0 lg_comparator

.options @OPTIONS@
}]
}

# Clock of a fixed period through a dac_bridge with 50 ps edges
proc ::riel::bench::oscillator {} {
    variable period
    variable reset
    set frequency [format %.6g [expr {1.0 / $period}]]
    set duty [format %.6g [expr {$reset / $period}]]
    set phase [format %.6g [expr {360.0 * (1.0 - $reset / $period)}]]
    return [string map [list @FREQUENCY@ $frequency @DUTY@ $duty @PHASE@ $phase] {Vcntl cntl 0 0
Aosc  cntl dclk clock_osc
.model clock_osc d_osc(cntl_array=[-1 1] freq_array=[@FREQUENCY@ @FREQUENCY@] duty_cycle=@DUTY@
+ init_phase=@PHASE@ rise_delay=1e-12 fall_delay=1e-12)
Aclk  [dclk] [clk] clock_dac
.model clock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)}]
}

# Clock of a search probe: the held cycles at the operating period, then
# one cycle whose regeneration phase is stretched to the search period.
# Its edges start 1 ps after each event and ramp for 50 ps, as the
# oscillator's do.
proc ::riel::bench::search_clock {held} {
    variable period
    variable reset
    variable search_period
    set edges {}
    for {set cycle 0} {$cycle < $held} {incr cycle} {
        lappend edges [expr {$cycle * $period + $reset}] [expr {($cycle + 1) * $period}]
    }
    lappend edges [expr {$held * $period + $reset}] [expr {$held * $period + $search_period}]
    set points [list 0 {{vdd}}]
    set level {vdd}
    foreach edge $edges {
        set next [expr {$level eq "vdd" ? 0 : "vdd"}]
        lappend points [format %.6gn [expr {($edge + 1e-12) * 1e9}]] [expr {$level eq "vdd" ? "{vdd}" : 0}]
        lappend points [format %.6gn [expr {($edge + 51e-12) * 1e9}]] [expr {$next eq "vdd" ? "{vdd}" : 0}]
        set level $next
    }
    return "Vclk clk 0 pwl([join $points " "])"
}

# --------------------------------------------------------------------------
# Balanced point
# --------------------------------------------------------------------------

# With clk held low and equal inputs, DA and DB sit at VDDL, MP7 and MP8
# are off, and a symmetric nodeset puts the loop on its balanced point,
# where only the pull-ups feed it.
proc ::riel::bench::held_in_regeneration {settings title} {
    return [string map [list @TITLE@ $title @HEADER@ [dict get $settings SIGNOFF_HEADER] \
            @NETLIST@ [dict get $settings SIGNOFF_NETLIST]] {* @TITLE@
.include @HEADER@
.include @NETLIST@
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}
Vclk clk  0 0
Vin  in   0 0.2
Xdut in in in in clk q qb vddl vddh 0 lg_comparator
.nodeset v(xdut.outp)=0.85 v(xdut.outn)=0.85
}]
}

# --------------------------------------------------------------------------
# Threshold search
# --------------------------------------------------------------------------

# Power-up, held decision, decision under test
proc ::riel::bench::transient {{cycles 3}} {
    variable period
    set nanoseconds [expr {$period * 1e9}]
    return [measured_run [expr {$cycles * $nanoseconds}] [expr {($cycles - 1) * $nanoseconds + 1.0}]]
}

# Transient of a search probe after the held cycles
proc ::riel::bench::search_transient {held} {
    variable period
    variable search_period
    return [measured_run [expr {($held * $period + $search_period) * 1e9}] [expr {$held * $period * 1e9 + 1.0}]]
}

# One transient to the capture at end ns, with the held decision read at
# before ns
proc ::riel::bench::measured_run {end before} {
    variable max_step
    set stop    [format %.4gn [expr {$end + 0.3}]]
    set capture [format %.4gn [expr {$end + 0.15}]]
    set held    [format %.4gn $before]
    return [string map [list @STOP@ $stop @CAPTURE@ $capture @HELD@ $held @MAXSTEP@ $max_step] {
  reset
  tran 2p @STOP@ 0 @MAXSTEP@
  meas tran cap_q   find v(qcap)  at=@CAPTURE@
  meas tran cap_qb  find v(qbcap) at=@CAPTURE@
  meas tran pre_q   find v(qcap)  at=@HELD@
  meas tran pre_qb  find v(qbcap) at=@HELD@}]
}

# Script run with a longer regeneration phase and window
proc ::riel::bench::with_period {length script} {
    variable period
    variable reset
    set saved [list $period $::riel::measure::window]
    set period $length
    set ::riel::measure::window [expr {$length - $reset}]
    set code [catch {uplevel 1 $script} result options]
    lassign $saved period ::riel::measure::window
    return -options $options $result
}

# Threshold search at every tap in one ngspice run. Returns the mean
# thresholds, the output, and per tap the thresholds after a low (rising)
# and a high (falling) decision with the band and the final interval.
proc ::riel::bench::search {settings taps bracket steps band_limit interval_limit {deck_name search.sp}} {
    variable search_held
    ::riel::measure::number $band_limit "search band limit"
    ::riel::measure::number $interval_limit "search interval limit"
    set control ".control\nsave v(qcap) v(qbcap)\nsetplot const\nlet failed = 0\n"
    foreach {tap reference} $taps {
        append control [bisection $tap $reference $bracket $steps $band_limit]
    }
    append control "echo \"@done\"\n.endc\n.end\n"
    set deck [stimulus $settings [expr {$search_held + 1}] $search_held [search_clock $search_held]]
    set output [run $settings $deck_name "* threshold search\n$deck\n$control"]
    set found {}
    set spans {}
    dict for {tap result} [thresholds $output [dict keys $taps] $bracket $steps $band_limit $interval_limit] {
        dict set found $tap [dict get $result threshold]
        dict set spans $tap $result
    }
    return [list $found $output $spans]
}

# Band and interval against their limits
proc ::riel::bench::narrow {tap band width band_limit interval_limit} {
    if {$width >= $interval_limit} {
        error [format "riel: the search interval at tap %s is %.3f uV, not below the %.3f uV\
                that the timed inputs rely on" $tap [expr {$width * 1e6}] [expr {$interval_limit * 1e6}]]
    }
    if {abs($band) + $width >= $band_limit} {
        error [format "riel: the search band at tap %s is %.3f uV with a %.3f uV interval,\
                not below the %.3f uV that the figures rely on" $tap [expr {$band * 1e6}] \
                [expr {$width * 1e6}] [expr {$band_limit * 1e6}]]
    }
}

# Two bisections side by side, after low and after high decisions.
# ngspice stops probing at the first undecided capture or wrong held
# decision, and once the bisections lie too far apart for the band limit,
# so a level shifter that cannot flip fails after two probes. A held
# decision is judged only half the 20 mV step or more outside the interval,
# because in a wide bracket it can fall on the probe's own side.
proc ::riel::bench::bisection {tap reference bracket steps limit} {
    variable pre_step
    variable search_held
    set apart [expr {$limit - 2.0 * $bracket / (1 << $steps)}]
    set probe {
  setplot const
  if failed < 0.5
    let @KIND@ = (@KIND@_low + @KIND@_high) / 2
    alterparam vstep = $&@KIND@
    let pre = @KIND@ @SIDE@ @PRE@
    alterparam vpre = $&pre@RUN@
    let const.q = cap_q
    let const.qb = cap_qb
    let const.pre_q = pre_q
    let const.pre_qb = pre_qb
    destroy $curplot
    setplot const
    echo "@probe tap=@TAP@ kind=@KIND@ probe=$&@KIND@ pre=$&pre pre_q=$&pre_q pre_qb=$&pre_qb q=$&q qb=$&qb"
    if abs(q - qb) < 0.9
      let failed = 1
    end
    if pre @BEYOND@
      if abs(pre_q - @PRE_Q@) > 0.1
        let failed = 1
      end
      if abs(pre_qb - @PRE_QB@) > 0.1
        let failed = 1
      end
    end
    if q > 0.5
      let @KIND@_high = @KIND@
    else
      let @KIND@_low = @KIND@
    end
  end}
    set half [expr {$pre_step / 2.0}]
    set rising [string map [list @KIND@ rising @SIDE@ - @PRE_Q@ 0 @PRE_QB@ 1 \
            @BEYOND@ "<= rising_low - $half"] $probe]
    set falling [string map [list @KIND@ falling @SIDE@ + @PRE_Q@ 1 @PRE_QB@ 0 \
            @BEYOND@ ">= falling_high + $half"] $probe]
    return [string map [list @TAP@ $tap @REF@ $reference @LOW@ -$bracket @HIGH@ $bracket \
            @STEPS@ $steps @PRE@ $pre_step @APART@ $apart @RUN@ [search_transient $search_held]] [string map [list @RISING@ $rising \
            @FALLING@ $falling] {
setplot const
let rising_low = @LOW@
let rising_high = @HIGH@
let falling_low = @LOW@
let falling_high = @HIGH@
let q = 0
let qb = 0
let pre_q = 0
let pre_qb = 0
alterparam alternating = 0
alterparam vref = @REF@
alterparam vthr = 0
repeat @STEPS@@RISING@@FALLING@
  if rising_low - falling_high >= @APART@
    let failed = 1
  end
  if falling_low - rising_high >= @APART@
    let failed = 1
  end
end
}]]
}

# Captured level: 1, 0, or "" when undecided
proc ::riel::bench::level {value what} {
    set value [::riel::measure::number $value $what]
    if {abs($value - 1.0) <= 0.1} { return 1 }
    if {abs($value) <= 0.1} { return 0 }
    return ""
}

# Held decision before a probe
proc ::riel::bench::held {record kind count tap low high} {
    variable pre_step
    set pre [dict get $record pre]
    set half [expr {$pre_step / 2.0}]
    if {$kind eq "rising" ? $pre > $low - $half : $pre < $high + $half} return
    set want [expr {$kind eq "rising" ? 0 : 1}]
    if {[level [dict get $record pre_q] pre_q] ne $want || [level [dict get $record pre_qb] pre_qb] ne 1 - $want} {
        error [format "riel: the held decision before %s probe %d at tap %s (%.3f uV) did not go to q=%d\
                (q=%s qb=%s)" $kind $count $tap [expr {[dict get $record probe] * 1e6}] $want \
                [dict get $record pre_q] [dict get $record pre_qb]]
    }
}

# Replay of the probe records. A search cut short stands only where its
# band must already fail, and a threshold at the edge of the bracket may
# lie outside it.
proc ::riel::bench::thresholds {text taps bracket steps band_limit interval_limit} {
    set records [::riel::measure::records $text probe]

    # captures, in the order of the run
    set counts {}
    foreach record $records {
        foreach key {tap kind probe pre pre_q pre_qb q qb} {
            if {![dict exists $record $key]} { error "riel: probe record has no $key" }
        }
        set tap [dict get $record tap]
        set kind [dict get $record kind]
        if {$tap ni $taps} { error "riel: probe record of unknown tap $tap" }
        if {$kind ni {rising falling}} { error "riel: probe record of unknown kind $kind" }
        dict incr counts "$tap $kind"
        set probe [::riel::measure::number [dict get $record probe] "probe at $tap"]
        set where [format "%s probe %d at tap %s (%.3f uV)" $kind [dict get $counts "$tap $kind"] $tap \
                [expr {$probe * 1e6}]]
        set q [level [dict get $record q] "q of $where"]
        set qb [level [dict get $record qb] "qb of $where"]
        if {$q eq "" || $qb eq "" || $q == $qb} {
            error "riel: undecided capture at $where (q=[dict get $record q] qb=[dict get $record qb])"
        }
        ::riel::measure::number [dict get $record pre] "held input of $where"
        level [dict get $record pre_q] "pre_q of $where"
        level [dict get $record pre_qb] "pre_qb of $where"
    }

    # bisections replayed
    set found {}
    set final [expr {2.0 * $bracket / (1 << $steps)}]
    foreach tap $taps {
        set ends {}
        set intervals {}
        foreach kind {rising falling} {
            set low [expr {-$bracket}]
            set high $bracket
            set count 0
            foreach record $records {
                if {[dict get $record tap] ne $tap || [dict get $record kind] ne $kind} continue
                set probe [dict get $record probe]
                set middle [expr {($low + $high) / 2.0}]
                # ngspice prints six digits
                if {abs($probe - $middle) > max(0.1 * ($high - $low), 1e-5 * abs($middle))} {
                    error [format "riel: %s probe %d at tap %s lies at %.4f uV, off the bisection's %.4f uV" \
                            $kind [expr {$count + 1}] $tap [expr {$probe * 1e6}] [expr {$middle * 1e6}]]
                }
                held $record $kind [expr {$count + 1}] $tap $low $high
                if {[level [dict get $record q] q]} { set high $middle } else { set low $middle }
                incr count
            }
            dict set intervals $kind [list $low $high $count]
        }

        # a search stopped once its bisections lay too far apart
        lassign [dict get $intervals rising] rising_low rising_high rising_count
        lassign [dict get $intervals falling] falling_low falling_high falling_count
        set apart [expr {max($rising_low - $falling_high, $falling_low - $rising_high)}]
        if {$apart + $final >= $band_limit} {
            error [format "riel: the search band at tap %s is at least %.3f uV after %d probes,\
                    not below the %.3f uV that the figures rely on" $tap [expr {($apart + $final) * 1e6}] \
                    $rising_count [expr {$band_limit * 1e6}]]
        }
        foreach kind {rising falling} {
            lassign [dict get $intervals $kind] low high count
            if {$count != $steps} {
                error "riel: the $kind search at tap $tap has $count probes, not $steps"
            }
            set width [expr {$high - $low}]
            if {$low < -$bracket + $width || $high > $bracket - $width} {
                error [format "riel: the threshold at tap %s lies at the edge of the search (%.1f uV)" \
                        $tap [expr {($low + $high) / 2e-6}]]
            }
            dict set ends $kind [expr {($low + $high) / 2.0}]
        }
        set rising [dict get $ends rising]
        set falling [dict get $ends falling]
        narrow $tap [expr {$rising - $falling}] $width $band_limit $interval_limit
        dict set found $tap [dict create threshold [expr {($rising + $falling) / 2.0}] rising $rising \
                falling $falling band [expr {$rising - $falling}] width $width]
    }
    return $found
}

# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

# One deck in the run folder
proc ::riel::bench::run {settings deck_name deck_text {pauses 0}} {
    set folder [dict get $settings SIGNOFF_DIR]
    set deck [file join $folder $deck_name]
    set channel [open $deck w]
    puts $channel $deck_text
    close $channel
    set log [file join $folder [file rootname $deck_name].out]
    set errors [file join $folder [file rootname $deck_name].err]

    # one thread per run, read by ngspice from its working folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    # wrdata files land in the run folder
    set here [pwd]
    cd $folder
    # The standard output, which holds the records, is buffered and the
    # error output is not, so in one file a message could land inside a
    # record. Each goes to its own file.
    set status [catch {exec ngspice -b $deck_name > $log 2> $errors} message]
    cd $here
    return [check_log $log $status $message $pauses $errors]
}

# Log check. A deck that stops its transient at set times must show one
# interruption per stop.
proc ::riel::bench::check_log {log status message {pauses 0} {errors ""}} {
    if {![file readable $log]} {
        error "riel: ngspice wrote no output ($message)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set judged $text
    if {$errors ne ""} {
        if {![file readable $errors]} {
            error "riel: ngspice wrote no error output file ($message)"
        }
        set channel [open $errors r]
        append judged \n [string map {\r \n} [read $channel]]
        close $channel
    }
    set interrupted 0
    foreach line [split $judged \n] {
        if {[regexp -nocase {^\s*(tran )?simulation interrupted\s*$} $line]} {
            incr interrupted
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|aborted|timestep too small|singular matrix} $line]} {
            error "riel: ngspice failed: $line"
        }
    }
    if {$interrupted != $pauses} {
        error "riel: ngspice stopped the transient $interrupted times where $pauses stops were set"
    }
    if {$status != 0} {
        error "riel: ngspice exited with an error: $message"
    }
    if {[llength [::riel::measure::records $text done]] != 1} {
        error "riel: ngspice output has no end marker"
    }
    return $text
}
