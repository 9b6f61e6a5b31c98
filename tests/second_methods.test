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

cleanupTests
