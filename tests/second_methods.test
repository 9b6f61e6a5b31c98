# ==========================================================================
# second_methods.test  bench figures against plain ngspice decks
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]

set schematic [file join $root cells sky130 lg_comparator.spice]
set work      [file join $root build tests second_methods]
set plain     [file join $work plain]
lassign [dict get [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]] tt] \
        process temperature vdd vddh
file delete -force $work
file mkdir $plain

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Starts a bench at tt as signoff would. The run is read by finish_bench.
proc start_bench {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [::riel::bench::header $folder $::process $::temperature $::vdd $::vddh] \
            SIGNOFF_NETLIST $::schematic SIGNOFF_DIR $folder SIGNOFF_VDD $::vdd \
            SIGNOFF_VDDH $::vddh SIGNOFF_CORNER tt]
    set channel [open |[list tclsh [file join $::root benches $name.tcl] 2>@1] r]
    foreach variable [array names ::env SIGNOFF_*] { unset ::env($variable) }
    array set ::env $saved
    return $channel
}

# Exit status, output and printed figures of a bench
proc finish_bench {channel} {
    set output [read $channel]
    set status [catch {close $channel}]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return [list $status $output $figures]
}

proc figure {run name} {
    set figures [lindex $run 2]
    if {![dict exists $figures $name]} { error "the bench printed no $name" }
    return [dict get $figures $name]
}

# A plain deck from a template in tests/cases
proc deck {template name substitutions} {
    set channel [open [file join $::root tests cases $template]]
    set text [string map $substitutions [read $channel]]
    close $channel
    if {[regexp {@[A-Z_]+@} $text placeholder]} { error "$template: $placeholder left in $name" }
    set path [file join $::plain $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc substitutions {} {
    return [list @HEADER@ [::riel::bench::header $::plain $::process $::temperature $::vdd $::vddh] @NETLIST@ $::schematic \
            @VDD@ $::vdd @VDDH@ $::vddh @VDD_HALF@ [expr {$::vdd / 2.0}] @VDDH_HALF@ [expr {$::vddh / 2.0}]]
}

# Input pwl with one level per 4 ns cycle, stepped 0.5 ns into the reset
# phase. sign is 1 for inp and -1 for inn.
proc pwl {sign offset levels} {
    set points {}
    set cycle 0
    foreach level $levels {
        set value [format %.9g [expr {0.2 + $sign * ($offset + $level) / 2.0}]]
        if {$cycle == 0} {
            lappend points 0 $value
        } else {
            lappend points [format %gn [expr {4.0 * $cycle + 0.5}]] $previous \
                    [format %gn [expr {4.0 * $cycle + 0.6}]] $value
        }
        set previous $value
        incr cycle
    }
    return [join $points " "]
}

# Runs at most two decks at once, each with one thread, and returns the
# .meas results of each by deck name. A failed measure fails the run. The
# target time of a trig-targ measure is kept as NAME_at.
proc simulate {decks names} {
    set channel [open [file join $::plain .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $::plain
    set channels {}
    foreach deck $decks {
        lappend channels [open |[list ngspice -b [file tail $deck] 2>@1] r]
    }
    cd $here

    set results {}
    foreach deck $decks channel $channels {
        set output [read $channel]
        set status [catch {close $channel} message]
        set name [file rootname [file tail $deck]]
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*(error|fatal)|failed|timestep too small|singular matrix} $line]} {
                error "$name: ngspice: [string trim $line]"
            }
        }
        if {$status != 0} { error "$name: ngspice exited with an error: $message" }
        set measures {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value]} { dict set measures $key $value }
            if {[regexp {^(\w+)\s+=.*\starg=\s*(\S+)} $line -> key value]} {
                dict set measures ${key}_at $value
            }
        }
        foreach key $names {
            if {![dict exists $measures $key]} { error "$name: no measure $key" }
        }
        dict set results $name $measures
    }
    return $results
}

# The energy bench runs beside the decision bench to save time. Each runs
# one ngspice deck at a time, so no more than two run at once.
set energy_channel [start_bench energy]

# --------------------------------------------------------------------------
# Benches at tt
# --------------------------------------------------------------------------

test bench-1 {the decision bench prints every compared figure} -body {
    set decision [finish_bench [start_bench decision]]
    lassign $decision status output
    puts $output
    set missing {}
    foreach name {decision_ns swing_pct error_rate tau_balanced_ps threshold_centre_uv threshold_top_uv} {
        if {[catch {figure $decision $name}]} { lappend missing $name }
    }
    list $status $missing [regexp -line {^note: error_rate from } $output]
} -result {0 {} 1}

test bench-2 {the energy bench prints energy_fj} -body {
    set energy [finish_bench $energy_channel]
    lassign $energy status output
    puts $output
    list $status [string is double -strict [figure $energy energy_fj]]
} -result {0 1}

# --------------------------------------------------------------------------
# Decision time and output swing
# --------------------------------------------------------------------------

set point_measures {q_rise qb_fall q_fall qb_rise q_next qb_next q_last qb_last
    q_1 qb_1 q_2 qb_2 q_3 qb_3 q_4 qb_4}

test decision-1 {plain decks at the centre and top taps} -body {
    set decks {}
    foreach {tap reference} {centre 0.0 top 0.375} {
        set offset [expr {$reference + 1e-6 * [figure $decision threshold_${tap}_uv]}]
        set levels {-0.02 -0.02 1e-3 0.02 -1e-3}
        lappend decks [deck plain_decision.sp $tap.sp [list {*}[substitutions] \
                @INP@ [pwl 1 $offset $levels] @INN@ [pwl -1 $offset $levels] \
                @REFP@ [expr {0.2 + $reference / 2.0}] @REFN@ [expr {0.2 - $reference / 2.0}]]]
    }
    set points [simulate $decks $point_measures]
    lsort [dict keys $points]
} -result {centre top}

# q is high after a positive input and low after a negative one, in the
# 20 mV decisions of cycles 1 and 3 and the 1 mV ones of cycles 2 and 4.
test decision-2 {every plain decision follows the sign of its input} -body {
    set wrong {}
    dict for {tap measures} $points {
        foreach cycle {1 2 3 4} want {0 1 1 0} {
            set q  [expr {[dict get $measures q_$cycle]  > $vddh / 2.0}]
            set qb [expr {[dict get $measures qb_$cycle] > $vddh / 2.0}]
            if {$q != $want || $qb == $want} { lappend wrong "$tap cycle $cycle" }
        }
    }
    set wrong
} -result {}

# The timed crossings must be the last ones of their regeneration phase,
# because the bench times the later of the last q and qb crossings.
test decision-3 {q and qb cross once in each timed regeneration phase} -body {
    set early {}
    dict for {tap measures} $points {
        foreach key {q_next qb_next} {
            if {[dict get $measures $key] < 12e-9} { lappend early "$tap $key" }
        }
        foreach key {q_last qb_last} timed {q_fall qb_rise} {
            if {abs([dict get $measures $key] - [dict get $measures ${timed}_at]) > 1e-12} {
                lappend early "$tap $key"
            }
        }
    }
    set early
} -result {}

# The deck has its own clock source and measure routine and agrees with
# the bench within a few ps. The bench's XSPICE capture flops alone make
# its decisions about 3 ps (0.3 %) slower through the time steps they
# force. The first of the two output crossings is about 8 % earlier than
# the later one, and a wrong clock edge or a factor of 2 lies far outside
# 5 %.
test decision-4 {decision_ns against the plain decks within 5 %} -body {
    set slowest {}
    dict for {tap measures} $points {
        set positive [expr {max([dict get $measures q_rise], [dict get $measures qb_fall])}]
        set negative [expr {max([dict get $measures q_fall], [dict get $measures qb_rise])}]
        puts [format "plain decision time at %-6s +1 mV %.4f ns, -1 mV %.4f ns" \
                $tap [expr {1e9 * $positive}] [expr {1e9 * $negative}]]
        lappend slowest $positive $negative
    }
    set plain_ns [expr {1e9 * [tcl::mathfunc::max {*}$slowest]}]
    set bench_ns [figure $decision decision_ns]
    puts [format "decision_ns bench %.4f, plain %.4f, ratio %.4f" $bench_ns $plain_ns \
            [expr {$plain_ns / $bench_ns}]]
    expr {abs($plain_ns / $bench_ns - 1.0) < 0.05}
} -result 1

# The held levels sit within microvolts of the rails, so 0.5 points
# leaves room only for a level read before the output settled.
test decision-5 {swing_pct against the plain levels within 0.5 points} -body {
    set swings {}
    dict for {tap measures} $points {
        foreach cycle {1 2 3 4} {
            set q  [dict get $measures q_$cycle]
            set qb [dict get $measures qb_$cycle]
            lappend swings [expr {100.0 * max($q, $qb) / $vddh}] \
                    [expr {100.0 * (1.0 - min($q, $qb) / $vddh)}]
        }
    }
    set plain_pct [tcl::mathfunc::min {*}$swings]
    set bench_pct [figure $decision swing_pct]
    puts [format "swing_pct bench %.4f, plain %.4f" $bench_pct $plain_pct]
    expr {abs($plain_pct - $bench_pct) < 0.5}
} -result 1

# --------------------------------------------------------------------------
# Energy per decision
# --------------------------------------------------------------------------

# The plain deck steps about the decision bench's centre threshold. The
# energy bench searches its own with fewer steps, which moves the 1 mV
# input by microvolts and the energy by far less than the tolerance.
test energy-1 {energy_fj against the plain deck within 5 %} -body {
    set offset [expr {1e-6 * [figure $decision threshold_centre_uv]}]
    set levels {}
    for {set cycle 0} {$cycle < 12} {incr cycle} {
        lappend levels [expr {$cycle % 2 == 0 ? 1e-3 : -1e-3}]
    }
    set path [deck plain_energy.sp energy.sp [list {*}[substitutions] \
            @INP@ [pwl 1 $offset $levels] @INN@ [pwl -1 $offset $levels]]]
    set keys {charge_low charge_high}
    for {set cycle 2} {$cycle < 12} {incr cycle} { lappend keys q_$cycle }
    set supply [dict get [simulate [list $path] $keys] energy]

    # q must toggle, or the energy is that of a comparator that never flips
    for {set cycle 2} {$cycle < 12} {incr cycle} {
        if {([dict get $supply q_$cycle] > $vddh / 2.0) != ($cycle % 2 == 0)} {
            error "q did not toggle in cycle $cycle of the plain deck"
        }
    }

    # sources deliver charge as a negative current
    set plain_fj [expr {-1e15 * ([dict get $supply charge_low] * $vdd \
            + [dict get $supply charge_high] * $vddh) / 10.0}]
    set bench_fj [figure $energy energy_fj]
    puts [format "energy_fj bench %.4g, plain %.4g, ratio %.4f" $bench_fj $plain_fj \
            [expr {$plain_fj / $bench_fj}]]
    expr {abs($plain_fj / $bench_fj - 1.0) < 0.05}
} -result 1

# --------------------------------------------------------------------------
# Error rate
# --------------------------------------------------------------------------

# Eq 4.6 with 31 comparators over 0.8 V and a 2.0 ns window, from the
# basis in the bench's note. tau is printed to four digits, which moves
# the result by 0.5 % at most with the exponent of about 28 seen at tt.
test error-1 {error_rate against Eq 4.6 worked out from the note within 1 %} -body {
    set output [lindex $decision 1]
    if {[regexp -line {^note: error_rate from tap=(\S+) tau_ps=(\S+) input_v=(\S+) time_ns=(\S+)$} \
            $output -> tap tau_ps input_v time_ns]} {
        set hand [expr {2.0 * 31 * $input_v * exp(-(2.0 - $time_ns) * 1e3 / $tau_ps) / 0.8}]
    } elseif {[regexp -line {^note: error_rate from tap=(\S+) bound_input_v=(\S+)$} $output -> tap input_v]} {
        set hand [expr {2.0 * 31 * $input_v / 0.8}]
    } else {
        error "no basis for error_rate in the bench output"
    }
    set printed [figure $decision error_rate]
    puts [format "error_rate bench %.5g, from Eq 4.6 %.5g (tap %s), ratio %.5f" $printed $hand $tap \
            [expr {$hand / $printed}]]
    expr {abs($hand / $printed - 1.0) < 0.01}
} -result 1

# The note's tau is the larger of the fitted tau at its tap and the tau
# at the balanced point, so it lies between tau_balanced_ps and the
# larger of both printed figures.
test error-2 {the tau in the note lies within the printed tau figures} -body {
    set output [lindex $decision 1]
    if {![regexp -line {^note: error_rate from tap=\S+ tau_ps=(\S+) } $output -> tau_ps]} {
        puts "error_rate is a bound, with no tau to check"
        return 1
    }
    set balanced [figure $decision tau_balanced_ps]
    set highest [expr {max($balanced, [figure $decision tau_ps])}]
    puts [format "tau in the note %.4g ps, balanced %.4g ps, fitted %.4g ps" $tau_ps $balanced \
            [figure $decision tau_ps]]
    expr {$tau_ps >= $balanced * 0.9995 && $tau_ps <= $highest * 1.0005}
} -result 1

# --------------------------------------------------------------------------
# Balanced point
# --------------------------------------------------------------------------

# The balance bench solves the whole block with a symmetric nodeset. The
# plain deck crosses the loop's two half curves instead, and sweeps each
# VDDL inverter on its own input. Both run at ff_hot, where the inverters
# sit nearest their trip point, in a folder of their own.
set work [file join $root build tests second_methods balance]
source [file join $root tests lib simulation.tcl]

# Starts the half-curve deck on a netlist. The curves are read by
# finish_curves.
proc start_curves {netlist tag} {
    set folder [file join $::work $tag plain]
    file mkdir $folder
    lassign [lrange [dict get $::corners ff_hot] 2 3] vdd vddh
    set channel [open [file join $::root tests cases balance_curves.sp]]
    set text [string map [list @HEADER@ [header $folder ff_hot] @NETLIST@ $netlist \
            @VDD@ $vdd @VDDH@ $vddh @CURVES@ curves.txt] [read $channel]]
    close $channel
    if {[regexp {@[A-Z_]+@} $text placeholder]} { error "balance_curves.sp: $placeholder left" }
    set channel [open [file join $folder balance_curves.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b balance_curves.sp 2>@1] r]
    cd $here
    return [list $channel [file join $folder curves.txt]]
}

proc finish_curves {started} {
    lassign $started channel path
    set output [read $channel]
    set status [catch {close $channel} message]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)|failed|timestep too small|singular matrix} $line]} {
            error "balance curves: ngspice: [string trim $line]"
        }
    }
    if {$status != 0} { error "balance curves: ngspice exited with an error: $message" }
    return [curves $path]
}

# The held level is the time column of the wrdata table
proc curves {path} {
    return [::riel::measure::read_wrdata $path {outp outn opb onb}]
}

# Cubic interpolation through the four samples around x, in a table of
# rising xs. Linear interpolation on the 0.5 mV sweep leaves errors of up
# to 10 uV at the inverter outputs, where the curves bend most.
proc interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} { error "$x lies outside the sweep" }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} { set low $middle } else { set high $middle }
    }
    set first [expr {max(0, min($low - 1, $last - 3))}]
    set points [lrange $xs $first [expr {$first + 3}]]
    set value 0.0
    foreach xi $points yi [lrange $ys $first [expr {$first + 3}]] {
        set weight 1.0
        foreach xj $points {
            if {$xj != $xi} { set weight [expr {$weight * ($x - $xj) / ($xi - $xj)}] }
        }
        set value [expr {$value + $weight * $yi}]
    }
    return $value
}

# outn(outp(v)) - v, or "" where outp(v) lies outside the sweep
proc loop_gap {curves level} {
    set held [dict get $curves time]
    set output [interpolate $held [dict get $curves outp] $level]
    if {$output < [lindex $held 0] || $output > [lindex $held end]} { return "" }
    return [expr {[interpolate $held [dict get $curves outn] $output] - $level}]
}

# The loop closes where outn(outp(v)) = v. Its gain exceeds 1 only at the
# balanced point, so that is the one crossing where the gap rises, while
# the latched states are crossings where it falls. Outputs above the top
# of the sweep belong to the latched states and are skipped.
proc balanced_point {curves} {
    set held [dict get $curves time]
    set crossings {}
    set previous {}
    foreach level $held {
        set gap [loop_gap $curves $level]
        if {$gap ne "" && [llength $previous] == 2 && [lindex $previous 1] < 0 && $gap >= 0} {
            lappend crossings [list [lindex $previous 0] $level]
        }
        set previous [expr {$gap eq "" ? {} : [list $level $gap]}]
    }
    if {[llength $crossings] != 1} {
        error "balance curves: [llength $crossings] rising crossings of the half curves, not one"
    }

    # bisection inside the sweep step
    lassign [lindex $crossings 0] low high
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set gap [loop_gap $curves $middle]
        if {$gap eq ""} { error "balance curves: the crossing left the sweep" }
        if {$gap < 0} { set low $middle } else { set high $middle }
    }
    set negative [expr {($low + $high) / 2.0}]
    set positive [interpolate $held [dict get $curves outp] $negative]
    return [dict create outp $positive outn $negative \
            opb [interpolate $held [dict get $curves opb] $positive] \
            onb [interpolate $held [dict get $curves onb] $negative]]
}

# Each side of the bench's record must lie within 20 uV of the curves. The
# two agree to a few uV, while the patched loop's sides lie 0.6 mV apart
# at OUTP and OUTN and 1.1 mV at the inverters. The printed figures carry
# four digits and are held to 0.1 mV. Returns the names that miss.
proc balance_misses {run tag point} {
    lassign $run status output
    if {$status != 0} { error "the balance bench failed: $output" }
    set channel [open [file join $::work $tag balance.out]]
    set records [::riel::measure::records [read $channel] balance]
    close $channel
    if {[llength $records] != 1} { error "the balance bench wrote [llength $records] records" }
    set record [lindex $records 0]

    set plain_balance [expr {([dict get $point outp] + [dict get $point outn]) / 2.0}]
    set plain_idle [expr {max([dict get $point opb], [dict get $point onb])}]
    set rows {}
    foreach name {outp outn opb onb} {
        lappend rows $name [::riel::measure::number [dict get $record $name] $name] [dict get $point $name] 20e-6
    }
    lappend rows balance_v [figure $run balance_v] $plain_balance 1e-4 \
            shifter_idle_v [figure $run shifter_idle_v] $plain_idle 1e-4

    set misses {}
    puts [format "balanced point at ff_hot, %s" $tag]
    puts [format "%-16s %12s %12s %10s" Figure "Bench (V)" "Curves (V)" "Diff (uV)"]
    foreach {name bench plain tolerance} $rows {
        set difference [expr {$bench - $plain}]
        puts [format "%-16s %12.6f %12.6f %10.1f" $name $bench $plain [expr {$difference * 1e6}]]
        if {abs($difference) > $tolerance} { lappend misses $name }
    }
    return [list $record $misses]
}

proc higher {values first second} {
    return [expr {[dict get $values $first] > [dict get $values $second] ? $first : $second}]
}

test balance-1 {balance_v and shifter_idle_v against the half curves at ff_hot} -body {
    set started [start_curves $schematic schematic]
    set run [bench balance $schematic schematic ff_hot]
    lassign [balance_misses $run schematic [balanced_point [finish_curves $started]]] record misses
    set misses
} -result {}

# The wider pull-up leaves OUTP the lower side and its inverter output the
# higher, in both methods.
test balance-2 {the comparison names the right side of an asymmetric loop} -body {
    set netlist [patched asymmetric balance_asymmetric_pullup.patch]
    set started [start_curves $netlist asymmetric]
    set run [bench balance $netlist asymmetric ff_hot]
    set point [balanced_point [finish_curves $started]]
    lassign [balance_misses $run asymmetric $point] record misses
    list [higher $record outp outn] [higher $point outp outn] \
            [higher $record opb onb] [higher $point opb onb] $misses
} -result {outn outn opb opb {}}

test balance-3 {half curves whose loop gain stays below 1 have no balanced point} -body {
    set curves [dict create time {} outp {} outn {} opb {} onb {}]
    for {set step 0} {$step <= 120} {incr step} {
        set level [expr {$step * 0.01}]
        dict lappend curves time $level
        foreach name {outp outn} { dict lappend curves $name [expr {0.9 - 0.5 * $level}] }
        foreach name {opb onb} { dict lappend curves $name [expr {1.2 - $level}] }
    }
    balanced_point $curves
} -returnCodes error -result {balance curves: 0 rising crossings of the half curves, not one}

test balance-4 {a missing curves file fails} -body {
    curves [file join $work none.txt]
} -returnCodes error -match glob -result {*waveform file missing*}

test balance-5 {a garbled curves file fails} -body {
    set path [file join $work garbled.txt]
    set channel [open $path w]
    puts $channel "0 1.2 0 1.2 0 1.2\n0.001 1.2 0.001 1.2 0.001 1.2"
    close $channel
    curves $path
} -returnCodes error -match glob -result {*garbled line*}

cleanupTests
