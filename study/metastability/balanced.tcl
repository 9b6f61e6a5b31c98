# ==========================================================================
# balanced.tcl  growth from the loop's balanced point
# ==========================================================================

# Runs outside CI: tclsh study/metastability/balanced.tcl ?CORNER ...?

package require Tcl 8.6

namespace eval ::riel::balanced {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Charge of each kick on OUTP, in coulombs, a factor of 1000 apart
    variable kicks {1e-19 1e-22 1e-25}

    # Net of each lg_core port. The inputs and taps share one net, and
    # latch_r is held low, so DA and DB settle at VDDL and the loop is
    # left on its pull-ups.
    variable connections {
        inp     in
        inn     in
        refp    in
        refn    in
        latch_r latch_r
        outp    outp
        outn    outn
        vddl    vddl
        vss     0
    }
}
source [file join $::riel::balanced::root benches lib bench.tcl]

# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

# Ports of lg_core in the schematic, in their order
proc ::riel::balanced::ports {schematic} {
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -nocase -line {^[ \t]*\.subckt[ \t]+lg_core[ \t]+([^\n]*)$} $text]
    if {[llength $found] != 2} {
        error "balanced: $schematic holds [expr {[llength $found] / 2}] lg_core subcircuits, not one"
    }
    set ports {}
    foreach word [regexp -all -inline {\S+} [lindex $found 1]] {
        if {[string first = $word] >= 0} break
        lappend ports [string tolower $word]
    }
    return $ports
}

# The core is instantiated by port name, so a port added to lg_core or one
# taken from it fails here rather than shifting every later net.
proc ::riel::balanced::deck {schematic process temp vdd kick} {
    variable connections
    set ports [ports $schematic]
    set nets {}
    foreach port $ports {
        if {![dict exists $connections $port]} { error "balanced: no net for lg_core port $port" }
        lappend nets [dict get $connections $port]
    }
    foreach port [dict keys $connections] {
        if {$port ni $ports} { error "balanced: $port is not a port of lg_core" }
    }
    set charge [expr {$kick / 1e-12}]
    return [string map [list @LIB@ $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
            @PROCESS@ $process @TEMP@ $temp @VDD@ $vdd @SCHEMATIC@ $schematic \
            @NETS@ [join $nets " "] @CHARGE@ $charge] {* balanced point growth
.lib @LIB@ @PROCESS@
.temp @TEMP@
.include @SCHEMATIC@
Vddl     vddl    0 @VDD@
Vin      in      0 0.2
Vlatch_r latch_r 0 0
Xcore @NETS@ lg_core
Ikick 0 outp pulse(0 @CHARGE@ 0.1n 1p 1p 1p 1)
.nodeset v(outp)=0.85 v(outn)=0.85
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear
.control
tran 1p 6n
let difference = abs(v(outp) - v(outn))
meas tran t_small  when difference=1e-6 cross=1
meas tran t_middle when difference=1e-3 cross=1
meas tran t_large  when difference=0.1  cross=1
echo "@done"
.endc
.end}]
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "balanced.tcl"} {
    namespace eval ::riel::balanced {
        set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
        set names [expr {[llength $::argv] > 0 ? $::argv : [dict keys $corners]}]
        set schematic [file join $root cells sky130 lg_comparator.spice]
        set folder [file join $root build study balanced]
        file mkdir $folder
        set settings [dict create SIGNOFF_DIR $folder]

        puts [format "%-8s %-7s %10s %10s %10s" Corner Kick "1 uV (ns)" "1 mV (ns)" "0.1 V (ns)"]
        if {[catch {
            foreach corner $names {
                if {![dict exists $corners $corner]} { error "no corner $corner" }
                lassign [dict get $corners $corner] process temp vdd
                set delays {}
                foreach kick $kicks {
                    set output [::riel::bench::run $settings ${corner}_$kick.sp \
                            [deck $schematic $process $temp $vdd $kick]]
                    set times {}
                    foreach name {t_small t_middle t_large} {
                        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]
                                || ![string is double -strict $value]} {
                            error "$name not measured at $corner, kick $kick"
                        }
                        lappend times $value
                    }
                    puts [format "%-8s %-7s %10.4f %10.4f %10.4f" $corner $kick \
                            {*}[lmap time $times {expr {$time * 1e9}}]]
                    lappend delays [lindex $times 2]
                }

                # tau per factor of 1000 in the kick
                set steps [lmap earlier [lrange $delays 0 end-1] later [lrange $delays 1 end] {
                    format %.1f [expr {($later - $earlier) / log(1000.0) * 1e12}]
                }]
                puts [format "%-8s tau per step %s ps" $corner [join $steps ", "]]
            }
        } message]} {
            puts stderr "balanced failed: $message"
            exit 1
        }
    }
}
