# ==========================================================================
# study.test  study scripts: decision path, capacitance, balanced point
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study decision_path]
source [file join $study energy_branches.tcl]
source [file join $study hand_gain.tcl]
source [file join $study table.tcl]
source [file join $root study offset capacitance_sensitivity.tcl]
source [file join $root study metastability balanced.tcl]

# --------------------------------------------------------------------------
# Branch split
# --------------------------------------------------------------------------

set core {.subckt lg_core a b vddl vss
XMPT  tail b vddl vddl pmos W=1 L=1
XMPU1 a vss vddl vddl pmos W=1 L=1
XMN1  a b vss vss nmos W=1 L=1
.ends}

test split-1 {branch devices move to their own 0 V sources} -body {
    split_branches $core {tail {XMPT} pullups {XMPU1}}
} -result [list {.subckt lg_core a b vddl vss
XMPT tail b vddl_tail vddl pmos W=1 L=1
XMPU1 a vss vddl_pullups vddl pmos W=1 L=1
XMN1  a b vss vss nmos W=1 L=1
Vbranch_tail vddl vddl_tail dc 0
Vbranch_pullups vddl vddl_pullups dc 0
.ends} {xcore tail xcore pullups}]

test split-2 {a branch with no device in the netlist fails} -body {
    split_branches $core {tail {XMPT} clock {XI1P}}
} -returnCodes error -result {energy branches: no device of branch clock}

test split-3 {a branch device whose source is not vddl fails} -body {
    split_branches $core {tail {XMPT XMN1}}
} -returnCodes error -match glob -result {energy branches: XMN1 has no vddl source*}

test split-4 {a branch device in an unknown subcircuit fails} -body {
    split_branches [string map {lg_core other} $core] {tail {XMPT}}
} -returnCodes error -result {energy branches: no instance name for subcircuit other}

# --------------------------------------------------------------------------
# Hand gain
# --------------------------------------------------------------------------

# Constant gm of 100 uS, 10 uA in each device and 100 fF on DA give
# G1 = gm t / C, 1 per ns. DA passes the 0.6 V threshold at 3 ns and 95 %
# of 1.2 V at 5.7 ns, and a constant tail current weights G1 evenly.
proc ramp {{threshold 0.6}} {
    set wave [dict create time {} da {} gm {} input {} reference {} tail {} vth {}]
    for {set k 0} {$k <= 7000} {incr k} {
        set time [expr {$k * 1e-12}]
        dict lappend wave time $time
        dict lappend wave da [expr {20e-6 * $time / 100e-15}]
        dict lappend wave gm 100e-6
        dict lappend wave input -10e-6
        dict lappend wave reference -10e-6
        dict lappend wave tail 1e-6
        dict lappend wave vth $threshold
    }
    return $wave
}

proc rounded {figures} {
    lassign [dict get $figures on] on_ps on_v on_g1
    lassign [dict get $figures release] release_ps release_v release_g1
    return [list [format %.0f $on_ps] [format %.2f $on_g1] [format %.0f $release_ps] \
            [format %.2f $release_g1] [format %.2f [dict get $figures weighted]]]
}

test hand-1 {G1 is gm t / C, weighted evenly by a constant tail current} -body {
    rounded [hand_figures [ramp] 0.0 1.2]
} -result {3000 3.00 5700 5.70 4.35}

test hand-2 {integration starts at the clk fall} -body {
    rounded [hand_figures [ramp] 1e-9 1.2]
} -result {2000 3.00 4700 5.70 4.35}

test hand-3 {a node that never reaches the tail threshold fails} -body {
    hand_figures [ramp 1.3] 0.0 1.2
} -returnCodes error -match glob -result {hand gain: DA did not pass*}

test hand-4 {a waveform without the tail current fails} -body {
    hand_figures [dict remove [ramp] tail] 0.0 1.2
} -returnCodes error -result {hand gain: no tail in the waveform}

# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

set work [file join $root build tests study]
file delete -force $work
file mkdir $work

proc result {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test table-1 {a bench's figures are read by name} -body {
    set figures [figures [result good.txt "note: fine\ngain = 10.5\ngain_top = 7"]]
    list [cell $figures gain] [cell $figures gain_top] [cell $figures tau_ps]
} -result {10.5 7 none}

test table-2 {a failed bench is printed as failed, never as a figure} -body {
    cell [figures [result failed.txt "gain = 3\ngain bench failed: riel: no decision"]] gain
} -result failed

test table-3 {a missing run is printed as not run} -body {
    cell [figures [file join $work none.txt]] gain
} -result {not run}

test table-4 {a garbled figure is printed as garbled} -body {
    cell [figures [result garbled.txt "gain = 1.2.3"]] gain
} -result garbled

test table-5 {sigma is the sample standard deviation, whatever the order} -body {
    list [format %.4f [lindex [sigma {1 3 2}] 0]] [format %.4f [lindex [sigma {3 2 1}] 0]]
} -result {1.0000 1.0000}

test table-6 {one sample gives no sigma} -body {
    sigma {2}
} -returnCodes error -result {table: 1 samples}

# --------------------------------------------------------------------------
# Capacitance sensitivity
# --------------------------------------------------------------------------

set channel [open [file join $root cells sky130 lg_comparator.spice] r]
set today [read $channel]
close $channel

# The loaded copy must be today's schematic with one line added, last in
# lg_core and just before its .ends.
test capacitance-1 {every studied net is loaded inside lg_core of today's schematic} -body {
    set placed {}
    foreach node [lsearch -all -inline -not -exact $::riel::sensitivity::nodes none] {
        set lines [split [::riel::sensitivity::loaded $today $node 1e-15] \n]
        set at [lsearch -exact $lines "Cextra $node vss 1e-15"]
        set owner [lindex [lsearch -all -inline -regexp [lrange $lines 0 $at] {^\.subckt}] end]
        lappend placed $node [lindex $owner 1] [lindex $lines [expr {$at + 1}]] \
                [expr {[join [lreplace $lines $at $at] \n] eq $today}]
    }
    set placed
} -result {da lg_core .ends 1 db lg_core .ends 1 outp lg_core .ends 1 outn lg_core .ends 1}

test capacitance-2 {a net of another subcircuit fails} -body {
    ::riel::sensitivity::loaded $today opb
} -returnCodes error -result {capacitance: opb is not a net of lg_core}

test capacitance-3 {a renamed net fails} -body {
    ::riel::sensitivity::loaded [regsub -all {\mda\M} $today dx] da
} -returnCodes error -result {capacitance: da is not a net of lg_core}

test capacitance-4 {a schematic without lg_core fails} -body {
    ::riel::sensitivity::loaded [string map {"lg_core" "lg_loop"} $today] da
} -returnCodes error -result {capacitance: the schematic holds 0 lg_core subcircuits, not one}

test capacitance-5 {an lg_core without its .ends fails} -body {
    ::riel::sensitivity::loaded [regsub {(\nXMN4 [^\n]*\n)\.ends\n} $today {\1}] da
} -returnCodes error -result {capacitance: lg_core has no .ends}

test capacitance-6 {an empty schematic fails} -body {
    ::riel::sensitivity::loaded "" da
} -returnCodes error -result {capacitance: the schematic holds 0 lg_core subcircuits, not one}

# --------------------------------------------------------------------------
# Balanced point
# --------------------------------------------------------------------------

proc core_line {schematic} {
    set lines [split [::riel::balanced::deck $schematic tt 27 1.2 1e-19] \n]
    return [lsearch -inline -regexp $lines {^Xcore }]
}

# A copy of today's schematic with other ports on lg_core
proc core_ports {name ports} {
    if {![regsub -line {^\.subckt lg_core .*$} $::today ".subckt lg_core $ports" text]} {
        error "no lg_core subcircuit line to change"
    }
    return [result $name $text]
}

test balanced-1 {the deck instantiates lg_core of today's schematic by port name} -body {
    core_line [file join $root cells sky130 lg_comparator.spice]
} -result {Xcore in in in in latch_r outp outn vddl 0 lg_core}

test balanced-2 {reordered ports keep their nets} -body {
    core_line [core_ports reordered.spice "inp inn refp refn latch_r outn outp vss vddl"]
} -result {Xcore in in in in latch_r outn outp 0 vddl lg_core}

test balanced-3 {a port missing from the connection table fails} -body {
    core_line [core_ports added_port.spice "inp inn refp refn latch_r latch_e outp outn vddl vss"]
} -returnCodes error -result {balanced: no net for lg_core port latch_e}

test balanced-4 {a connection to a port that lg_core lacks fails} -body {
    core_line [core_ports removed_port.spice "inp inn refp latch_r outp outn vddl vss"]
} -returnCodes error -result {balanced: refn is not a port of lg_core}

test balanced-5 {a missing schematic fails} -body {
    core_line [file join $work none.spice]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
