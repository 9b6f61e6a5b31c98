# ==========================================================================
# budget.tcl  time budget of one decision, per corner and tap
# ==========================================================================

source [file join $::riel::root benches lib measure.tcl]

namespace eval ::riel::budget {
    # Timed runs: a decision 20 mV to the other side at the operating
    # period, then the timed cycle. Its regeneration phase is long enough
    # for 10 uV to resolve at the slow corners.
    variable period       4.0e-9
    variable reset        2.0e-9
    variable regeneration 8.0e-9
    variable input_change 0.5e-9
    variable pre_step     0.02
    variable magnitudes   {1e-3 1e-4 1e-5}
    variable max_step     50p
    variable tolerances   "reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear"
    variable load         5f

    # Gain pairs: +-1 mV at the input or in series with a device's gate.
    # The ratio falls as the outputs split, because the input acts before
    # the loop starts and the gate step keeps acting as the loop grows. At
    # a 200 mV split it meets the gain bench's threshold shift (6.5 against
    # 6.50 at the top tap at tt), while at 50 mV it read a quarter higher.
    variable probe        1e-3
    variable out_level    0.1
    variable read_level   0.2

    # Switching point: OUTP and OUTN must agree within this, in V
    variable symmetry     1e-3

    variable taps         {centre 0.0 top 0.375}

    # Wiring table nets and their names inside lg_core
    variable wiring_nets  {DA da DB db OUTP outp OUTN outn TAIL tail LATCH_R latch_r}

    # Operating-point names by model. BSIM4 (sky130) gives the intrinsic
    # capacitances as signed derivatives dQx/dVy, PSP (sg13g2) as
    # capacitances, with the off-diagonal terms negated. Both give the
    # overlaps and the junctions apart.
    variable models {
        sky130 {
            sense     derivative
            gmb       gmbs
            overlap   {g d cgdo g s cgso g b cgbo}
            junction  {d b capbd s b capbs}
        }
        sg13g2 {
            sense     capacitance
            gmb       gmb
            overlap   {g d cgdol g s cgsol}
            junction  {d b cjd s b cjs}
        }
    }
    variable terminals {d g s b}
}

# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

# Subcircuits of a netlist: name to ports and device lines, each line a
# list of lower-case fields with continuations joined
proc ::riel::budget::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[string match {+*} $trimmed]} {
            if {[llength $lines] == 0} { error "riel: the netlist starts with a continuation line" }
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $trimmed
        }
    }
    set cells {}
    set current ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0 || [string match {\**} [lindex $fields 0]]} continue
        switch -- [lindex $fields 0] {
            .subckt {
                if {$current ne ""} { error "riel: subcircuit [lindex $fields 1] opens inside $current" }
                set current [lindex $fields 1]
                if {[dict exists $cells $current]} { error "riel: subcircuit $current is defined twice" }
                set ports [lsearch -all -inline -not [lrange $fields 2 end] *=*]
                dict set cells $current [dict create ports $ports lines {}]
            }
            .ends {
                if {$current eq ""} { error "riel: .ends without a subcircuit" }
                set current ""
            }
            default {
                if {$current ne ""} { dict with cells $current { lappend lines $fields } }
            }
        }
    }
    if {$current ne ""} { error "riel: subcircuit $current has no .ends" }
    foreach name {lg_comparator lg_core} {
        if {![dict exists $cells $name]} { error "riel: the netlist has no subcircuit $name" }
    }
    return $cells
}

# Kit device of a model name, or ""
proc ::riel::budget::device_of {kit model} {
    dict for {device facts} [dict get $kit devices] {
        if {[string tolower [dict get $facts model]] eq $model} { return $device }
    }
    return ""
}

# Every transistor under lg_comparator: path (as xcore.xmn1) to its kit
# device and its drain, gate, source and bulk nets, named at the level of
# lg_comparator (outp, xcore.da). Any other element fails, because its
# capacitance or conductance would be left out of the switching point.
proc ::riel::budget::devices {kit cells} {
    set found {}
    set map {}
    foreach port [dict get $cells lg_comparator ports] { dict set map $port $port }
    flatten $kit $cells lg_comparator "" $map found
    if {[dict size $found] == 0} { error "riel: lg_comparator holds no device of kit [dict get $kit name]" }
    return $found
}

proc ::riel::budget::flatten {kit cells cell prefix map found_name} {
    upvar $found_name found
    foreach fields [dict get $cells $cell lines] {
        set name [lindex $fields 0]
        if {[string match .* $name]} continue
        if {![string match x* $name]} {
            error "riel: $prefix$name in $cell is no subcircuit instance, and the budget reads transistors only"
        }
        set positional [lsearch -all -inline -not $fields *=*]
        set target [lindex $positional end]
        set nets {}
        foreach net [lrange $positional 1 end-1] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        if {[dict exists $cells $target]} {
            set ports [dict get $cells $target ports]
            if {[llength $ports] != [llength $nets]} {
                error "riel: $prefix$name connects [llength $nets] nets to $target, which has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets { dict set inner $port $net }
            flatten $kit $cells $target "$prefix$name." $inner found
            continue
        }
        set device [device_of $kit $target]
        if {$device eq ""} {
            error "riel: $prefix$name is a $target, neither a subcircuit of the netlist nor a device of kit [dict get $kit name]"
        }
        if {[llength $nets] != 4} { error "riel: device $prefix$name has [llength $nets] terminals, not 4" }
        dict set found $prefix$name [dict create device $device nets [dict create \
                d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3]]]
    }
}

# The instance of lg_core in lg_comparator and the names at the level of
# lg_comparator of the core nets that the budget reads
proc ::riel::budget::core_nets {cells} {
    set instances {}
    foreach fields [dict get $cells lg_comparator lines] {
        set positional [lsearch -all -inline -not $fields *=*]
        if {[lindex $positional end] eq "lg_core"} { lappend instances $positional }
    }
    if {[llength $instances] != 1} {
        error "riel: lg_comparator holds [llength $instances] instances of lg_core, not one"
    }
    set positional [lindex $instances 0]
    set name [lindex $positional 0]
    set ports [dict get $cells lg_core ports]
    set map {}
    foreach port $ports net [lrange $positional 1 end-1] { dict set map $port $net }
    set used {}
    foreach fields [dict get $cells lg_core lines] {
        foreach net [lrange [lsearch -all -inline -not $fields *=*] 1 end-1] { dict set used $net 1 }
    }
    set nets {}
    foreach net {da db outp outn tail latch_r vss vddl} {
        if {![dict exists $used $net] && ![dict exists $map $net]} { error "riel: lg_core has no net $net" }
        dict set nets $net [expr {[dict exists $map $net] ? [dict get $map $net] : "$name.$net"}]
    }
    dict set nets instance $name
    return $nets
}

# lg_core with the wiring capacitors to its ground, and extra lines:
# sources from the gate of XMN1 (gate) or sources holding DA and DB
# (hold). Returns the whole netlist text.
proc ::riel::budget::core_text {text wiring mode} {
    variable wiring_nets
    set lines [split $text \n]
    set start -1
    set end -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set fields [regexp -all -inline {\S+} [string tolower [lindex $lines $index]]]
        if {[lrange $fields 0 1] eq {.subckt lg_core}} { set start $index }
        if {$start >= 0 && $end < 0 && [lindex $fields 0] eq ".ends"} { set end $index }
    }
    if {$start < 0 || $end < 0} { error "riel: the netlist has no subcircuit lg_core" }
    set ground [lindex [lsearch -all -inline -not [regexp -all -inline {\S+} [string tolower [lindex $lines $start]]] *=*] end]
    if {$ground ne "vss"} { error "riel: the last port of lg_core is $ground, not vss" }

    # The runs place their inputs about zero on a symmetric schematic, so
    # each mirror pair of the table takes its mean. The layout's mirror
    # difference of a few attofarads moves the threshold by about 10 uV,
    # the smallest timed input, and the capacitance match check holds it.
    foreach pair {{DA DB} {OUTP OUTN}} {
        lassign $pair left right
        if {![dict exists $wiring $left] || ![dict exists $wiring $right]} continue
        set mean [expr {([::riel::number [dict get $wiring $left] "wiring of $left"]
                + [::riel::number [dict get $wiring $right] "wiring of $right"]) / 2.0}]
        dict set wiring $left $mean
        dict set wiring $right $mean
    }

    set added {}
    dict for {net value} $wiring {
        if {![dict exists $wiring_nets $net]} {
            error "riel: the wiring table names $net, which is none of [join [dict keys $wiring_nets] {, }]"
        }
        set value [::riel::number $value "wiring of $net"]
        if {$value < 0} { error "riel: the wiring of $net is negative ($value fF)" }
        set local [dict get $wiring_nets $net]
        lappend added "Cwire_$local $local vss [format %.6g $value]f"
    }

    set core [lrange $lines $start $end]
    switch -- $mode {
        gate {
            # a source in series with the gate of each device whose gain
            # the runs measure
            foreach {device parameter} {xmn1 vgate xmp7 vgate_hold xmn3 vgate_tail} {
                set found {}
                for {set index 0} {$index < [llength $core]} {incr index} {
                    set fields [regexp -all -inline {\S+} [lindex $core $index]]
                    if {[string tolower [lindex $fields 0]] ne $device} continue
                    if {[string match {+*} [string trim [lindex $core [expr {$index + 1}]]]]} {
                        error "riel: [string toupper $device] continues on the next line"
                    }
                    lappend found $index
                }
                if {[llength $found] != 1} {
                    error "riel: lg_core holds [llength $found] devices named [string toupper $device], not one"
                }
                set index [lindex $found 0]
                set fields [regexp -all -inline {\S+} [lindex $core $index]]
                set gate [lindex $fields 2]
                lset core $index [join [lreplace $fields 2 2 loop_$device] " "]
                lappend added "Vloop_$device loop_$device $gate dc {$parameter}"
            }
        }
        hold {
            lappend added "Vhold_da da vss dc {hold}" "Vhold_db db vss dc {hold}"
        }
        default { error "riel: unknown netlist mode '$mode'" }
    }
    set core [linsert $core end-1 {*}$added]
    return [join [concat [lrange $lines 0 [expr {$start - 1}]] $core [lrange $lines [expr {$end + 1}] end]] \n]
}

# --------------------------------------------------------------------------
# Timed runs
# --------------------------------------------------------------------------

# Runs at one tap: name, input, earlier input and loop gate step. The
# schematic is symmetric, so every input is placed about zero. The timed
# runs follow a decision of the opposite sign. The gain pairs (the +1 mV
# timed run and a -1 mV run, and the two loop gate steps) follow the same
# earlier decision, so the memory of that decision cancels with any other
# imbalance.
proc ::riel::budget::runs {tap} {
    variable magnitudes
    variable pre_step
    variable probe
    set runs {}
    foreach magnitude $magnitudes {
        foreach sign {1 -1} {
            set name [format "%s_%s%g" $tap [expr {$sign > 0 ? "p" : "n"}] $magnitude]
            lappend runs [list $name [expr {$sign * $magnitude}] [expr {-$sign * $pre_step}] 0]
        }
    }
    lappend runs [list ${tap}_pair [expr {-$probe}] [expr {-$pre_step}] 0]
    lappend runs [list ${tap}_gate_p 0 [expr {-$pre_step}] $probe]
    lappend runs [list ${tap}_gate_n 0 [expr {-$pre_step}] [expr {-$probe}]]
    lappend runs [list ${tap}_hold_p 0 [expr {-$pre_step}] 0 $probe]
    lappend runs [list ${tap}_hold_n 0 [expr {-$pre_step}] 0 [expr {-$probe}]]
    lappend runs [list ${tap}_tail_p 0 [expr {-$pre_step}] 0 0 $probe]
    lappend runs [list ${tap}_tail_n 0 [expr {-$pre_step}] 0 0 [expr {-$probe}]]
    return $runs
}

# Waveforms written by every run, in this order
proc ::riel::budget::probes {nodes} {
    return [list clk v(clk) latch_r v(xdut.[dict get $nodes latch_r]) \
            da v(xdut.[dict get $nodes da]) db v(xdut.[dict get $nodes db]) \
            outp v(xdut.[dict get $nodes outp]) outn v(xdut.[dict get $nodes outn]) q v(q) qb v(qb)]
}

# Clock through VDDL: reset, regeneration, reset, then the timed
# regeneration phase to the end of the run. Edges ramp for 50 ps from
# 1 ps after each event, as the oscillator's do.
proc ::riel::budget::clock_wave {} {
    variable period
    variable reset
    set points [list 0 {{vdd}}]
    set level vdd
    foreach event [list $reset $period [expr {$period + $reset}]] {
        set next [expr {$level eq "vdd" ? 0 : "vdd"}]
        lappend points [format %.6gn [expr {($event + 1e-12) * 1e9}]] [expr {$level eq "vdd" ? "{vdd}" : 0}]
        lappend points [format %.6gn [expr {($event + 51e-12) * 1e9}]] [expr {$next eq "vdd" ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points " "])"
}

# Stimulus, supplies, load and the block, with the inputs set by the
# parameters. The tap (vref) and the input stay separate terms so that a
# microvolt input is not rounded against the 375 mV tap.
proc ::riel::budget::fixture {kit corner netlist inputs nodeset} {
    variable tolerances
    variable load
    lassign $corner process temp vdd vddh
    set text [::riel::kit::header $kit $process $temp]
    append text ".param vdd=$vdd vddh=$vddh\n"
    append text ".include $netlist\n"
    append text $inputs
    append text [string map [list @LOAD@ $load @OPTIONS@ $tolerances] {
* supplies and load
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}
Cq   q    0 @LOAD@
Cqb  qb   0 @LOAD@
Xdut inp inn refp refn clk q qb vddl vddh 0 lg_comparator
.options @OPTIONS@
}]
    append text $nodeset
    return $text
}

proc ::riel::budget::transient_deck {kit corner_name corner netlist nodes taps common_mode} {
    variable period
    variable reset
    variable regeneration
    variable input_change
    variable max_step
    set change [format %.6gn [expr {($period + $input_change) * 1e9}]]
    set ramp [format %.6gn [expr {($period + $input_change + 0.1e-9) * 1e9}]]
    set inputs [string map [list @CM@ $common_mode @CHANGE@ $change @RAMP@ $ramp @CLOCK@ [clock_wave]] {
* inputs and clock
.param vref=0 vpre=0 vstep=0 vgate=0 vgate_hold=0 vgate_tail=0
Vinp inp  0 pwl(0 {@CM@+(vref+vpre)/2} @CHANGE@ {@CM@+(vref+vpre)/2} @RAMP@ {@CM@+(vref+vstep)/2})
Vinn inn  0 pwl(0 {@CM@-(vref+vpre)/2} @CHANGE@ {@CM@-(vref+vpre)/2} @RAMP@ {@CM@-(vref+vstep)/2})
Vrfp refp 0 {@CM@+vref/2}
Vrfn refn 0 {@CM@-vref/2}
Vclk clk  0 @CLOCK@
}]
    set text "* riel budget transients [dict get $kit name] $corner_name\n"
    append text [fixture $kit $corner $netlist $inputs ""]
    set vectors [join [dict values [probes $nodes]]]
    set stop [format %.6gn [expr {($period + $reset + $regeneration) * 1e9}]]
    append text ".control\nsave $vectors\n"
    foreach {tap reference} $taps {
        foreach run [runs $tap] {
            lassign [concat $run 0 0] name step pre gate hold tail
            append text [string map [list @REF@ $reference @STEP@ $step @PRE@ $pre @GATE@ $gate \
                    @HOLD@ $hold @TAIL@ $tail \
                    @STOP@ $stop @MAXSTEP@ $max_step @FILE@ $name.txt @VECTORS@ $vectors] {
alterparam vref = @REF@
alterparam vstep = @STEP@
alterparam vpre = @PRE@
alterparam vgate = @GATE@
alterparam vgate_hold = @HOLD@
alterparam vgate_tail = @TAIL@
reset
tran 2p @STOP@ 0 @MAXSTEP@
wrdata @FILE@ @VECTORS@
destroy $curplot
}]
        }
    }
    append text "echo @done\n.endc\n.end\n"
    return $text
}

# --------------------------------------------------------------------------
# Figures of the timed runs
# --------------------------------------------------------------------------

proc ::riel::budget::wave {folder name nodes} {
    return [::riel::measure::read_wrdata [file join $folder $name.txt] [dict keys [probes $nodes]]]
}

# Clock edge of the timed cycle: clk falling through VDDL/2
proc ::riel::budget::edge {wave vdd} {
    variable period
    variable reset
    set nominal [expr {$period + $reset}]
    set found [::riel::measure::first_crossing [dict get $wave time] [dict get $wave clk] \
            [expr {$vdd / 2.0}] [expr {$nominal - 0.5e-9}] [expr {$nominal + 0.5e-9}]]
    if {$found eq ""} { error "riel: clk does not fall through VDDL/2 at the timed cycle" }
    return $found
}

# The earlier decision, read 100 ps before the timed edge, where the
# level shifter still holds it
proc ::riel::budget::held {wave vddh high edge} {
    set at [expr {$edge - 0.1e-9}]
    set q [::riel::measure::value_at [dict get $wave time] [dict get $wave q] $at]
    set qb [::riel::measure::value_at [dict get $wave time] [dict get $wave qb] $at]
    if {[level $q $vddh] ne $high || [level $qb $vddh] ne !$high} {
        error [format "riel: the earlier decision did not go to q=%d (q=%.3f V, qb=%.3f V)" $high $q $qb]
    }
}

# 1 above 90 % of the supply, 0 below 10 %, else ""
proc ::riel::budget::level {value supply} {
    if {$value > 0.9 * $supply} { return 1 }
    if {$value < 0.1 * $supply} { return 0 }
    return ""
}

# Instants after the edge: latch_r through VDDL/2, the mean of DA and DB
# through the loop tails' threshold, |outp - outn| through 100 mV, and the
# mean of DA and DB at that last instant
proc ::riel::budget::events {wave vdd loop_start edge} {
    variable out_level
    set times [dict get $wave time]
    set end [lindex $times end]
    set latch [::riel::measure::first_crossing $times [dict get $wave latch_r] [expr {$vdd / 2.0}] $edge $end]
    if {$latch eq ""} { error "riel: latch_r does not cross VDDL/2 after the clock edge" }
    set mean [lmap a [dict get $wave da] b [dict get $wave db] { expr {($a + $b) / 2.0} }]
    set loop [::riel::measure::first_crossing $times $mean $loop_start $edge $end]
    if {$loop eq ""} {
        error [format "riel: the mean of DA and DB does not reach the loop start (%.4g V)" $loop_start]
    }
    set split [lmap p [dict get $wave outp] n [dict get $wave outn] { expr {abs($p - $n)} }]
    set out [::riel::measure::first_crossing $times $split $out_level $edge $end]
    if {$out eq ""} { error [format "riel: |outp - outn| does not reach %g mV" [expr {$out_level * 1e3}]] }
    return [dict create latch [expr {$latch - $edge}] loop_start [expr {$loop - $edge}] \
            out [expr {$out - $edge}] regen_level [::riel::measure::value_at $times $mean $out]]
}

# Decision time: the later of the last q and qb crossings of VDDH/2,
# once both end on the side of the input's sign
proc ::riel::budget::decision {wave vddh sign edge} {
    set times [dict get $wave time]
    set end [lindex $times end]
    set q [level [lindex [dict get $wave q] end] $vddh]
    set qb [level [lindex [dict get $wave qb] end] $vddh]
    set want [expr {$sign > 0 ? 1 : 0}]
    if {$q eq "" || $qb eq "" || $q == $qb} { error "riel: q and qb are undecided at the end of the run" }
    if {$q != $want} { error "riel: the input decided the wrong way" }
    set half [expr {$vddh / 2.0}]
    set q_cross [::riel::measure::last_crossing $times [dict get $wave q] $half $edge $end]
    set qb_cross [::riel::measure::last_crossing $times [dict get $wave qb] $half $edge $end]
    if {$q_cross eq "" || $qb_cross eq ""} {
        error "riel: q and qb did not both change after a decision of the opposite sign"
    }
    return [expr {max($q_cross, $qb_cross) - $edge}]
}

# Values of a waveform on the instants of another, linearly interpolated.
# Instants outside the waveform fail.
proc ::riel::budget::resample {times values grid} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach at $grid {
        if {$at < [lindex $times 0] || $at > [lindex $times end]} {
            error "riel: instant $at lies outside a waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $at} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# DB - DA per volt of input, from the gain pair read at one instant. A
# positive input slows DA, so a first stage that follows the input gives
# a positive gain.
proc ::riel::budget::first_gain {plus minus at} {
    variable probe
    set difference {}
    foreach wave [list $plus $minus] {
        set times [dict get $wave time]
        lappend difference [expr {[::riel::measure::value_at $times [dict get $wave da] $at]
                - [::riel::measure::value_at $times [dict get $wave db] $at]}]
    }
    set gain [expr {-([lindex $difference 0] - [lindex $difference 1]) / (2.0 * $probe)}]
    if {$gain <= 0} { error [format "riel: DA - DB does not follow the input (gain %.4g)" $gain] }
    return $gain
}

# Growth of outp - outn for the input pair over that for the loop gate
# pair, both read when the input pair has split the outputs by the read
# level. A positive gate step on XMN1 acts against a positive input, as
# in the gain bench.
proc ::riel::budget::loop_gain {plus minus gate_plus gate_minus edge {magnitude_only 0}} {
    variable read_level
    set times [dict get $plus time]
    set other [resample [dict get $minus time] [split_of $minus] $times]
    set half [lmap p [split_of $plus] n $other { expr {($p - $n) / 2.0} }]
    set magnitude [lmap value $half { expr {abs($value)} }]
    set at [::riel::measure::first_crossing $times $magnitude $read_level $edge [lindex $times end]]
    if {$at eq ""} {
        error [format "riel: the input pair does not split the outputs by %g mV" [expr {$read_level * 1e3}]]
    }
    set input [::riel::measure::value_at $times $half $at]
    set gate [expr {([::riel::measure::value_at [dict get $gate_plus time] [split_of $gate_plus] $at]
            - [::riel::measure::value_at [dict get $gate_minus time] [split_of $gate_minus] $at]) / 2.0}]
    if {$gate == 0.0} { error "riel: the loop gate pair does not move the outputs" }
    set gain [expr {-$input / $gate}]
    if {$magnitude_only} { return [expr {abs($gain)}] }
    if {$gain <= 0} {
        error [format "riel: the loop gate step moves the outputs with the input (gain %.4g)" $gain]
    }
    return $gain
}

proc ::riel::budget::split_of {wave} {
    return [lmap p [dict get $wave outp] n [dict get $wave outn] { expr {$p - $n} }]
}

# Figures of one tap from its runs in folder
proc ::riel::budget::tap_figures {folder tap nodes vdd vddh loop_start} {
    variable magnitudes
    variable probe
    set probe_name [format %g $probe]
    set times {}
    foreach magnitude $magnitudes {
        foreach sign {1 -1} {
            set name [format "%s_%s%g" $tap [expr {$sign > 0 ? "p" : "n"}] $magnitude]
            set what [format "%+g uV at tap %s" [expr {$sign * $magnitude * 1e6}] $tap]
            if {[catch {
                set wave [wave $folder $name $nodes]
                set edge [edge $wave $vdd]
                held $wave $vddh [expr {$sign < 0}] $edge
                set time [decision $wave $vddh $sign $edge]
                if {$magnitude == $probe} {
                    set found($sign) [events $wave $vdd $loop_start $edge]
                    set waves($sign) $wave
                    set edges($sign) $edge
                }
            } message]} {
                error "$message ($what)"
            }
            dict set times $magnitude $sign $time
        }
    }
    if {![info exists found(1)]} { error "riel: the timed inputs do not include the $probe_name V gain input" }

    # events of the slower sign, and the lower level, which is the slower
    # point of the trajectory
    set figures {}
    foreach key {latch loop_start out} name {latch_ns loop_start_ns out100_ns} {
        dict set figures $name [expr {1e9 * max([dict get $found(1) $key], [dict get $found(-1) $key])}]
    }
    dict set figures regen_level_v [expr {min([dict get $found(1) regen_level], [dict get $found(-1) regen_level])}]

    # decision to q, and the slope against ln(input)
    set rise [dict get $times $probe 1]
    set fall [dict get $times $probe -1]
    dict set figures tq_rise_ns [expr {1e9 * $rise}]
    dict set figures tq_fall_ns [expr {1e9 * $fall}]
    dict set figures tq_ns [expr {1e9 * max($rise, $fall)}]
    set points {}
    foreach magnitude $magnitudes {
        set slower [expr {max([dict get $times $magnitude 1], [dict get $times $magnitude -1])}]
        dict set figures tq_[format %g [expr {$magnitude * 1e6}]]uv_ns [expr {1e9 * $slower}]
        lappend points [list $magnitude $slower]
    }
    lassign [slope_tau $points] slope linear
    dict set figures tau_slope_ps [expr {1e12 * $slope}]
    dict set figures tau_linear $linear

    # gain pairs
    if {[catch {
        set pair [wave $folder ${tap}_pair $nodes]
        set pair_edge [edge $pair $vdd]
        held $pair $vddh 0 $pair_edge
        set pair_events [events $pair $vdd $loop_start $pair_edge]
        set at [expr {$edges(1) + max([dict get $found(1) loop_start], [dict get $pair_events loop_start])}]
        dict set figures first_gain [first_gain $waves(1) $pair $at]
        foreach name {gate_p gate_n} {
            set gate($name) [wave $folder ${tap}_$name $nodes]
            held $gate($name) $vddh 0 [edge $gate($name) $vdd]
        }
        dict set figures loop_gain [loop_gain $waves(1) $pair $gate(gate_p) $gate(gate_n) $edges(1)]

        # The hold devices and the loop tails sit on DA and DB, and their
        # sense against the input differs from MN1's, so only the size of
        # their gain is kept.
        foreach role {hold tail} {
            foreach sign {p n} {
                set gate(${role}_$sign) [wave $folder ${tap}_${role}_$sign $nodes]
                held $gate(${role}_$sign) $vddh 0 [edge $gate(${role}_$sign) $vdd]
            }
            dict set figures ${role}_gain [loop_gain $waves(1) $pair $gate(${role}_p) $gate(${role}_n) $edges(1) 1]
        }
    } message]} {
        error "$message (gain pair at tap $tap)"
    }
    return $figures
}

# Slope of decision time against ln(input). Where the two segments differ
# by more than the bench's tolerance the steeper one is kept, because a
# budget must not take the fast end of a curved growth; the flag says so.
proc ::riel::budget::slope_tau {points} {
    if {[llength $points] < 3} { error "riel: tau needs three inputs, got [llength $points]" }
    if {![catch {::riel::measure::tau $points} slope]} { return [list $slope 1] }
    if {![string match {*not linear*} $slope]} { error $slope }
    set sorted [lsort -real -decreasing -index 0 $points]
    set steepest 0.0
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        set segment [expr {([lindex $b 1] - [lindex $a 1]) / log([lindex $a 0] / [lindex $b 0])}]
        set steepest [expr {max($steepest, $segment)}]
    }
    return [list $steepest 0]
}

# --------------------------------------------------------------------------
# Switching point
# --------------------------------------------------------------------------

# Devices of the switching point, from the flattened netlist: the loop
# device XMN1 and its tail (the device whose drain is XMN1's source), the
# pull-ups between OUTP and VDDL, and every device with a terminal on
# OUTP.
proc ::riel::budget::roles {devices nodes} {
    set loop [dict get $nodes instance].xmn1
    if {![dict exists $devices $loop]} { error "riel: lg_core has no XMN1" }
    set outp [dict get $nodes outp]
    set vddl [dict get $nodes vddl]
    set source [dict get $devices $loop nets s]
    set tails {}
    set pullups {}
    set touching {}
    dict for {path facts} $devices {
        set nets [dict get $facts nets]
        if {$path ne $loop && [dict get $nets d] eq $source} { lappend tails $path }
        set channel [list [dict get $nets d] [dict get $nets s]]
        if {$channel eq [list $outp $vddl] || $channel eq [list $vddl $outp]} { lappend pullups $path }
        if {$outp in [dict values $nets]} { lappend touching $path }
    }
    if {$source ne [dict get $nodes vss] && [llength $tails] != 1} {
        error "riel: the source of XMN1 ($source) has [llength $tails] tail devices, not one"
    }
    if {[llength $pullups] == 0} { error "riel: no device lies between OUTP and VDDL" }
    return [dict create loop $loop tail [lindex $tails 0] pullups $pullups touching $touching \
            outp $outp outn [dict get $nodes outn]]
}

# Operating-point quantities to print: label to the device and the name
# of the quantity in the kit's model
proc ::riel::budget::quantities {kit devices roles} {
    variable models
    variable terminals
    set model [dict get $models [dict get $kit name]]
    set wanted {}
    foreach name {gm gds gmb} quantity [list gm gds [dict get $model gmb]] {
        dict set wanted [dict get $roles loop].$name [list [dict get $roles loop] $quantity]
    }
    foreach path [concat [list [dict get $roles tail]] [dict get $roles pullups]] {
        if {$path ne ""} { dict set wanted $path.gds [list $path gds] }
    }
    foreach path [dict get $roles touching] {
        foreach from $terminals {
            foreach to $terminals { dict set wanted $path.c$from$to [list $path c$from$to] }
        }
        foreach {from to quantity} [concat [dict get $model overlap] [dict get $model junction]] {
            dict set wanted $path.$quantity [list $path $quantity]
        }
    }
    return $wanted
}

# Capacitance on OUTP for a differential swing (OUTN moving the other
# way), from the terminal charges of every device on OUTP
proc ::riel::budget::node_capacitance {kit devices roles values} {
    variable models
    variable terminals
    set model [dict get $models [dict get $kit name]]
    set outp [dict get $roles outp]
    set outn [dict get $roles outn]
    set total 0.0
    foreach path [dict get $roles touching] {
        set nets [dict get $devices $path nets]
        foreach terminal $terminals {
            set net [dict get $nets $terminal]
            set move($terminal) [expr {$net eq $outp ? 1 : ($net eq $outn ? -1 : 0)}]
        }

        # dQx/dVy of the intrinsic device, then the overlaps and junctions
        # as two-terminal capacitors
        foreach from $terminals {
            set row 0.0
            set scale 0.0
            foreach to $terminals {
                set value [dict get $values $path.c$from$to]
                if {[dict get $model sense] eq "capacitance" && $from ne $to} { set value [expr {-$value}] }
                set derivative($from$to) $value
                set row [expr {$row + $value}]
                set scale [expr {max($scale, abs($value))}]
            }
            if {abs($row) > 0.02 * $scale + 1e-19} {
                error [format "riel: the charge of terminal %s of %s does not sum to zero (%.3g F), so the\
                        capacitances are not read as the model gives them" $from $path $row]
            }
        }
        foreach {from to quantity} [concat [dict get $model overlap] [dict get $model junction]] {
            set value [dict get $values $path.$quantity]
            set derivative($from$from) [expr {$derivative($from$from) + $value}]
            set derivative($to$to) [expr {$derivative($to$to) + $value}]
            set derivative($from$to) [expr {$derivative($from$to) - $value}]
            set derivative($to$from) [expr {$derivative($to$from) - $value}]
        }
        foreach from $terminals {
            if {$move($from) != 1} continue
            foreach to $terminals {
                set total [expr {$total + $derivative($from$to) * $move($to)}]
            }
        }
    }
    return $total
}

# tau = C / (gm - gds - g_pullup) at the switching point, from the values
# of one operating point (label to number) and the wiring of OUTP in fF.
# By symmetry XMN1 and its tail stand for XMN2 and the tail that drive
# OUTP.
proc ::riel::budget::point {kit devices roles values wiring} {
    variable symmetry
    foreach label {outp outn} {
        if {![dict exists $values $label]} { error "riel: the operating point gives no $label" }
    }
    set outp [dict get $values outp]
    set outn [dict get $values outn]
    if {abs($outp - $outn) > $symmetry} {
        error [format "riel: the switching point is not symmetric (OUTP %.4f V, OUTN %.4f V)" $outp $outn]
    }
    foreach label [dict keys [quantities $kit $devices $roles]] {
        if {![dict exists $values $label]} { error "riel: the operating point gives no $label" }
    }
    set loop [dict get $roles loop]
    set gm [dict get $values $loop.gm]
    set gds [dict get $values $loop.gds]
    set gmb [dict get $values $loop.gmb]

    # Each half has its own tail, in triode, which the other half does not
    # share, so its conductance degenerates the loop device for the
    # differential swing too. gm and gds are scaled by g_tail / (gm + gmb +
    # gds + g_tail). The capacitance of the tail node is left out, which
    # reads tau long rather than short.
    set scale 1.0
    set tail [dict get $roles tail]
    if {$tail ne ""} {
        set conductance [dict get $values $tail.gds]
        set scale [expr {$conductance / ($gm + $gmb + $gds + $conductance)}]
    }
    set pullup 0.0
    foreach path [dict get $roles pullups] { set pullup [expr {$pullup + [dict get $values $path.gds]}] }
    set capacitance [expr {[node_capacitance $kit $devices $roles $values] + 1e-15 * $wiring}]
    set net [expr {$scale * ($gm - $gds) - $pullup}]
    if {$net <= 0} {
        error [format "riel: the loop does not regenerate at the switching point (gm %.4g uS, gds %.4g uS,\
                degeneration %.3f, pull-ups %.4g uS)" [expr {1e6 * $gm}] [expr {1e6 * $gds}] $scale [expr {1e6 * $pullup}]]
    }
    return [dict create tau_point_ps [expr {1e12 * $capacitance / $net}] \
            point_c_ff [expr {1e15 * $capacitance}] point_gm_us [expr {1e6 * $gm}] \
            point_gds_us [expr {1e6 * $gds}] point_degeneration $scale \
            point_pullup_us [expr {1e6 * $pullup}] point_outp_v $outp]
}

# One operating point per tap: clk low, DA and DB held at the tap's
# regeneration level, OUTP and OUTN started equal
proc ::riel::budget::point_deck {kit corner_name corner netlist nodes devices levels taps common_mode wanted} {
    set vdd [lindex $corner 2]
    set inputs [string map [list @CM@ $common_mode] {
* inputs at the threshold, clock low
.param vref=0 hold=0
Vinp inp  0 {@CM@+vref/2}
Vinn inn  0 {@CM@-vref/2}
Vrfp refp 0 {@CM@+vref/2}
Vrfn refn 0 {@CM@-vref/2}
Vclk clk  0 0
}]
    set start [format %.4g [expr {0.7 * $vdd}]]
    set nodeset ".nodeset v(xdut.[dict get $nodes outp])=$start v(xdut.[dict get $nodes outn])=$start\n"
    set text "* riel budget switching point [dict get $kit name] $corner_name\n"
    append text [fixture $kit $corner $netlist $inputs $nodeset]
    append text ".control\n"
    foreach {tap reference} $taps {
        append text "alterparam vref = $reference\nalterparam hold = [format %.6f [dict get $levels $tap]]\nreset\nop\n"
        set index 0
        set prints [list outp v(xdut.[dict get $nodes outp]) outn v(xdut.[dict get $nodes outn])]
        dict for {label entry} $wanted {
            lassign $entry path quantity
            lappend prints $label [vector $kit $devices $path $quantity]
        }
        foreach {label vector} $prints {
            append text "let value$index = $vector\necho \"@value name=$tap.$label value=\$&value$index\"\n"
            incr index
        }
    }
    append text "echo @done\n.endc\n.end\n"
    return $text
}

# Operating-point vector of a device below the block instance xdut
proc ::riel::budget::vector {kit devices path quantity} {
    set pattern [dict get $kit devices [dict get $devices $path device] instance]
    return "@[string map [list @ xdut.$path] $pattern]\[$quantity\]"
}

# Values printed by the operating-point deck: tap to label to number
proc ::riel::budget::values {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match @value* $line]} continue
        if {![regexp {^@value name=([^.\s]+)\.(\S+) value=(\S+)$} $line -> tap label value]} {
            error "riel: garbled value line '$line'"
        }
        if {[dict exists $found $tap $label]} { error "riel: value $tap.$label printed twice" }
        dict set found $tap $label [::riel::number $value "$label at tap $tap"]
    }
    return $found
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

# Options with their defaults, checked against the kit
proc ::riel::budget::settings {kit options} {
    variable taps
    if {[catch {dict size $options}]} { error "riel: the budget options are not a dictionary" }
    dict for {key value} $options {
        if {$key ni {corners folder jobs wiring loop_start taps}} { error "riel: unknown budget option '$key'" }
    }
    foreach key {corners folder loop_start} {
        if {![dict exists $options $key]} { error "riel: the budget needs the option $key" }
    }
    set options [dict merge [dict create jobs 2 wiring {} taps $taps] $options]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "riel: jobs must be a whole number of at least 1, not '$jobs'"
    }
    set corners [dict get $kit corners]
    set names [dict get $options corners]
    if {[llength $names] == 0} { error "riel: the budget names no corner" }
    if {[llength [lsort -unique $names]] != [llength $names]} { error "riel: a budget corner is named twice" }
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "riel: kit [dict get $kit name] has no corner '$name' (known: [join [dict keys $corners] {, }])"
        }
        lassign [dict get $corners $name] process temp vdd vddh
        if {$vddh eq ""} { error "riel: corner $name gives no VDDH" }
        if {![dict exists $options loop_start $name]} { error "riel: no loop start is given for corner $name" }
        set start [::riel::number [dict get $options loop_start $name] "loop start at $name"]
        if {$start <= 0 || $start >= $vdd} { error "riel: the loop start at $name ($start V) lies outside 0 to VDDL" }
    }
    set seen {}
    foreach {tap reference} [dict get $options taps] {
        if {![regexp {^[a-z0-9]+$} $tap]} { error "riel: tap name '$tap' must be lower-case letters and digits" }
        if {[dict exists $seen $tap]} { error "riel: tap $tap is named twice" }
        dict set seen $tap 1
        ::riel::number $reference "reference of tap $tap"
    }
    if {[dict size $seen] == 0} { error "riel: the budget names no tap" }
    return $options
}

# An error of one corner, named
proc ::riel::budget::failed {corner message} {
    regsub {^riel: } $message {} message
    return -code error "riel: budget at $corner: $message"
}

proc ::riel::budget::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Time-budget figures of a netlist: corner to tap to figures
proc ::riel::budget::run {kit netlist options} {
    set options [settings $kit $options]
    if {![file readable $netlist]} { error "riel: netlist missing: $netlist" }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set cells [subcircuits $text]
    set devices [devices $kit $cells]
    set nodes [core_nets $cells]
    set roles [roles $devices $nodes]
    set wiring [dict get $options wiring]
    set texts [dict create transient [core_text $text $wiring gate] point [core_text $text $wiring hold]]
    set wanted [quantities $kit $devices $roles]
    set common_mode [dict get $kit common_mode]
    set taps [dict get $options taps]
    set folder [file normalize [dict get $options folder]]
    set names [dict get $options corners]

    set saved $::riel::spice::jobs
    set ::riel::spice::jobs [dict get $options jobs]
    set code [catch {
        # timed runs, one ngspice per corner
        set jobs_list {}
        foreach name $names {
            set corner [dict get $kit corners $name]
            file delete -force [file join $folder $name]
            set run_folder [file join $folder $name transient]
            file mkdir $run_folder
            set path [write_text [file join $run_folder netlist.spice] [dict get $texts transient]]
            ::riel::spice::prepare $run_folder $kit \
                    [transient_deck $kit $name $corner $path $nodes $taps $common_mode]
            lappend jobs_list [list $name $run_folder "budget transients at $name"]
        }
        ::riel::spice::pool $jobs_list

        set result {}
        foreach name $names {
            lassign [dict get $kit corners $name] process temp vdd vddh
            set start [dict get $options loop_start $name]
            foreach {tap reference} $taps {
                if {[catch {
                    tap_figures [file join $folder $name transient] $tap $nodes $vdd $vddh $start
                } figures]} {
                    failed $name $figures
                }
                dict set result $name $tap $figures
            }
        }

        # switching point, one ngspice per corner
        set jobs_list {}
        foreach name $names {
            set corner [dict get $kit corners $name]
            set levels {}
            foreach {tap reference} $taps {
                dict set levels $tap [dict get $result $name $tap regen_level_v]
            }
            set run_folder [file join $folder $name point]
            file mkdir $run_folder
            set path [write_text [file join $run_folder netlist.spice] [dict get $texts point]]
            ::riel::spice::prepare $run_folder $kit \
                    [point_deck $kit $name $corner $path $nodes $devices $levels $taps $common_mode $wanted]
            lappend jobs_list [list $name $run_folder "budget switching point at $name"]
        }
        set outputs [::riel::spice::pool $jobs_list]

        set outp_wiring [expr {[dict exists $wiring OUTP] ? [dict get $wiring OUTP] : 0.0}]
        foreach name $names {
            if {[catch {
                set values [values [dict get $outputs $name]]
                foreach {tap reference} $taps {
                    if {![dict exists $values $tap]} { error "riel: the operating point gives nothing at tap $tap" }
                    if {[catch {point $kit $devices $roles [dict get $values $tap] $outp_wiring} found]} {
                        error "$found (tap $tap)"
                    }
                    set figures [dict merge [dict get $result $name $tap] $found]
                    dict set figures tau_ps [expr {max([dict get $figures tau_slope_ps], [dict get $figures tau_point_ps])}]
                    dict set result $name $tap $figures
                }
            } message]} {
                failed $name $message
            }
        }
        set result
    } result result_options]
    set ::riel::spice::jobs $saved
    return -options $result_options $result
}
