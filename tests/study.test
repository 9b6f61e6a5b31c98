# ==========================================================================
# study.test  decision-path study: branch split, hand gain, tables
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study decision_path]
source [file join $study energy_branches.tcl]
source [file join $study hand_gain.tcl]
source [file join $study table.tcl]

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

cleanupTests
