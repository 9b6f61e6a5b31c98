# ==========================================================================
# budget.test  time budget of a decision: figures and real runs
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require riel

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]
        && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]
testConstraint sg13g2 [expr {[testConstraint ngspice]
        && [file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]}]

set scratch [file join [::tcltest::temporaryDirectory] budget_test_scratch]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# --------------------------------------------------------------------------
# Synthetic timed cycle
# --------------------------------------------------------------------------

# Corners of each waveform in ns and V, sampled every 10 ps from 0 to
# 14 ns. At VDDL 1.2 V, VDDH 1.8 V and a 0.6 V loop start the instants
# after the edge (6.025 ns) are: latch_r 0.175 ns, loop start 0.675 ns,
# 100 mV between the outputs 1.0583 ns, and q and qb at VDDH/2 1.575 and
# 1.675 ns. DA and DB sit at 0.9833 V when the outputs split by 100 mV.
set shapes {
    clk     {0 1.2 6.0 1.2 6.05 0 14 0}
    latch_r {0 1.2 6.1 1.2 6.3 0 14 0}
    da      {0 0 6.1 0 7.3 1.2 14 1.2}
    db      {0 0 6.1 0 7.3 1.2 14 1.2}
    outp    {0 1.2 7.0 1.2 8.0 0 14 0}
    outn    {0 1.2 14 1.2}
    q       {0 0 7.5 0 7.7 1.8 14 1.8}
    qb      {0 1.8 7.5 1.8 7.9 0 14 0}
}

proc synthetic {{changes {}}} {
    set shapes [dict merge $::shapes $changes]
    set grid {}
    for {set index 0} {$index <= 1400} {incr index} { lappend grid [expr {$index * 1e-11}] }
    set wave [dict create time $grid]
    dict for {name corners} $shapes {
        set times {}
        set values {}
        foreach {time value} $corners {
            lappend times [expr {$time * 1e-9}]
            lappend values $value
        }
        dict set wave $name [::riel::budget::resample $times $values $grid]
    }
    return $wave
}

proc events {{changes {}} {start 0.6}} {
    set wave [synthetic $changes]
    set edge [::riel::budget::edge $wave 1.2]
    set found [::riel::budget::events $wave 1.2 $start $edge]
    return [lmap key {latch loop_start out} { format %.4f [expr {[dict get $found $key] * 1e9}] }]
}

test edge-1 {the timed edge is clk through VDDL/2} -body {
    format %.4f [expr {1e9 * [::riel::budget::edge [synthetic] 1.2]}]
} -result 6.0250

test edge-2 {a clk that does not fall at the timed cycle fails} -body {
    ::riel::budget::edge [synthetic {clk {0 1.2 14 1.2}}] 1.2
} -returnCodes error -result {riel: clk does not fall through VDDL/2 at the timed cycle}

test events-1 {latch_r, the loop start and the output split, after the edge} -body {
    events
} -result {0.1750 0.6750 1.0583}

test events-2 {DA and DB at the output split} -body {
    set wave [synthetic]
    format %.4f [dict get [::riel::budget::events $wave 1.2 0.6 [::riel::budget::edge $wave 1.2]] regen_level]
} -result 0.9833

test events-3 {latch_r just past VDDL/2 is found} -body {
    lindex [events {latch_r {0 1.2 6.1 1.2 6.3 0.599 14 0.599}}] 0
} -result 0.2747

test events-4 {latch_r that stops just short of VDDL/2 fails} -body {
    events {latch_r {0 1.2 6.1 1.2 6.3 0.601 14 0.601}}
} -returnCodes error -result {riel: latch_r does not cross VDDL/2 after the clock edge}

test events-5 {DA and DB just past the loop start are found} -body {
    lindex [events {} 1.199] 1
} -result 1.2740

test events-6 {DA and DB that stop just short of the loop start fail} -body {
    events {} 1.201
} -returnCodes error -match glob -result {riel: the mean of DA and DB does not reach the loop start (1.201 V)}

test events-7 {one integration node alone does not start the loop} -body {
    events {db {0 0 14 0}} 0.61
} -returnCodes error -match glob -result {*does not reach the loop start*}

test events-8 {outputs that split just past 100 mV are found} -body {
    lindex [events {outp {0 1.2 7.0 1.2 8.0 1.0999 14 1.0999}}] 2
} -result 1.9740

test events-9 {outputs that split just short of 100 mV fail} -body {
    events {outp {0 1.2 7.0 1.2 8.0 1.1001 14 1.1001}}
} -returnCodes error -result {riel: |outp - outn| does not reach 100 mV}

test decision-1 {the later of the q and qb crossings of VDDH/2} -body {
    set wave [synthetic]
    format %.4f [expr {1e9 * [::riel::budget::decision $wave 1.8 1 [::riel::budget::edge $wave 1.2]]}]
} -result 1.6750

test decision-2 {q just past 90 % of VDDH counts as decided} -body {
    set wave [synthetic {q {0 0 7.5 0 7.7 1.6201 14 1.6201}}]
    format %.4f [expr {1e9 * [::riel::budget::decision $wave 1.8 1 [::riel::budget::edge $wave 1.2]]}]
} -result 1.6750

test decision-3 {q just short of 90 % of VDDH is undecided} -body {
    set wave [synthetic {q {0 0 7.5 0 7.7 1.6199 14 1.6199}}]
    ::riel::budget::decision $wave 1.8 1 [::riel::budget::edge $wave 1.2]
} -returnCodes error -result {riel: q and qb are undecided at the end of the run}

test decision-4 {a decision against the input's sign fails} -body {
    set wave [synthetic]
    ::riel::budget::decision $wave 1.8 -1 [::riel::budget::edge $wave 1.2]
} -returnCodes error -result {riel: the input decided the wrong way}

test decision-5 {q already high before the edge has no crossing to time} -body {
    set wave [synthetic {q {0 1.8 14 1.8}}]
    ::riel::budget::decision $wave 1.8 1 [::riel::budget::edge $wave 1.2]
} -returnCodes error -result {riel: q and qb did not both change after a decision of the opposite sign}

test held-1 {the earlier decision must be the one asked for} -body {
    set wave [synthetic]
    set edge [::riel::budget::edge $wave 1.2]
    ::riel::budget::held $wave 1.8 0 $edge
    ::riel::budget::held $wave 1.8 1 $edge
} -returnCodes error -match glob -result {riel: the earlier decision did not go to q=1 *}

# Gain pairs: the input pair splits the outputs by -+f(t) and the loop
# gate pair by +-f(t)/12.5, with f growing 100 mV per ns from 7 ns. DA -
# DB is -+0.6 mV at 7 ns.
proc pair {split integration} {
    return [synthetic [list outp [list 0 0.6 7 0.6 8 [expr {0.6 + 0.05 * $split}] 14 [expr {0.6 + 0.35 * $split}]] \
            outn [list 0 0.6 7 0.6 8 [expr {0.6 - 0.05 * $split}] 14 [expr {0.6 - 0.35 * $split}]] \
            da [list 0 0 6.1 0 7.3 [expr {1.2 + $integration / 2}] 14 1.2] \
            db [list 0 0 6.1 0 7.3 [expr {1.2 - $integration / 2}] 14 1.2]]]
}

test first-gain-1 {DA - DB per volt of input from the pair} -body {
    format %.4f [::riel::budget::first_gain [pair -1 -0.0007] [pair 1 0.0007] 7.3e-9]
} -result 0.7000

test first-gain-2 {a first stage that does not follow the input fails} -body {
    ::riel::budget::first_gain [pair -1 0.0007] [pair 1 -0.0007] 7.3e-9
} -returnCodes error -match glob -result {riel: DA - DB does not follow the input*}

test loop-gain-1 {input pair over loop gate pair at the same instant} -body {
    format %.4f [::riel::budget::loop_gain [pair -1 0] [pair 1 0] [pair 0.08 0] [pair -0.08 0] 6.025e-9]
} -result 12.5000

test loop-gain-2 {a loop gate step that acts with the input fails} -body {
    ::riel::budget::loop_gain [pair -1 0] [pair 1 0] [pair -0.08 0] [pair 0.08 0] 6.025e-9
} -returnCodes error -match glob -result {riel: the loop gate step moves the outputs with the input*}

test loop-gain-3 {an input pair that stops just short of a 200 mV split fails} -body {
    ::riel::budget::loop_gain [pair -0.284 0] [pair 0.284 0] [pair 0.08 0] [pair -0.08 0] 6.025e-9
} -returnCodes error -result {riel: the input pair does not split the outputs by 200 mV}

test loop-gain-4 {an input pair just past a 200 mV split is read} -body {
    expr {[::riel::budget::loop_gain [pair -0.2858 0] [pair 0.2858 0] [pair 0.08 0] [pair -0.08 0] 6.025e-9] > 0}
} -result 1

# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

set nodes {latch_r latch_r da xcore.da db xcore.db outp outp outn outn}

test wave-1 {a wrdata file reads into the eight waveforms} -body {
    set row "0 1.2 0 1.2 0 0 0 0 0 1.2 0 1.2 0 0 0 1.8"
    write_file [file join $scratch wave1 run.txt] "$row\n[string map {{0 } {1e-12 }} $row]\n"
    set wave [::riel::budget::wave [file join $scratch wave1] run $nodes]
    list [dict keys $wave] [dict get $wave qb]
} -result {{time clk latch_r da db outp outn q qb} {1.8 1.8}}

test wave-2 {a garbled wrdata line fails} -body {
    set row "0 1.2 0 1.2 0 0 0 0 0 1.2 0 1.2 0 0 0 1.8"
    write_file [file join $scratch wave2 run.txt] "$row\n0 1.2 0 1.2 0 0 0 0 0 1.2 0 1.2 0\n"
    ::riel::budget::wave [file join $scratch wave2] run $nodes
} -returnCodes error -match glob -result {riel: garbled line in *}

test wave-3 {a number that ngspice could not print fails} -body {
    set row "0 1.2 0 1.2 0 0 0 0 0 1.2 0 1.2 0 0 0 1.8"
    write_file [file join $scratch wave3 run.txt] "$row\n[string map {{1.8} {nan}} $row]\n"
    ::riel::budget::wave [file join $scratch wave3] run $nodes
} -returnCodes error -match glob -result {*not a finite number*}

test wave-4 {a run that wrote no waveform fails} -body {
    ::riel::budget::wave [file join $scratch wave4] run $nodes
} -returnCodes error -match glob -result {riel: waveform file missing: *}

# --------------------------------------------------------------------------
# Switching point from operating-point values
# --------------------------------------------------------------------------

# One loop device (gate on OUTP, drain on OUTN) with its triode tail and
# one pull-up. By hand, in fF and uS:
#   XMN1 gate row  cgg 2.0 + cgd 0.5 (OUTN moves the other way)
#                  + cgdo 0.2 twice + cgso 0.3                    = 3.2
#   XMPU1 drain    cdd 0.5 + cgdo 0.1 + capbd 0.7                 = 1.3
#   wiring         10                                      C      = 14.5
#   degeneration   5000 / (500 + 80 + 20 + 5000)                  = 0.892857
#   net            0.892857 (500 - 20) - 100                      = 328.571
#   tau            14.5 fF / 328.571 uS                           = 44.13 ps
set point_devices {
    xcore.xmn1  {device nfet_01v8     nets {d outn g outp s xcore.lt1 b vss}}
    xcore.xmn3  {device nfet_01v8     nets {d xcore.lt1 g xcore.da s vss b vss}}
    xcore.xmpu1 {device pfet_01v8_lvt nets {d outp g vss s vddl b vddl}}
}
set point_nodes {instance xcore outp outp outn outn vddl vddl vss vss}

# Intrinsic terms as dQx/dVy in fF; the rows not listed are zero
set intrinsic {
    xcore.xmn1  {gg 2.0 gd -0.5 gs -1.0 gb -0.5 dg -0.3 dd 0.4 ds -0.1}
    xcore.xmpu1 {dd 0.5 dg -0.2 ds -0.3}
}

# Operating-point values as one kit's model prints them
proc point_values {kit {changes {}}} {
    set model [dict get $::riel::budget::models $kit]
    set values {outp 0.85 outn 0.85}
    dict set values xcore.xmn1.gm 500e-6
    dict set values xcore.xmn1.gds 20e-6
    dict set values xcore.xmn1.gmb 80e-6
    dict set values xcore.xmn3.gds 5e-3
    dict set values xcore.xmpu1.gds 100e-6
    dict for {path terms} $::intrinsic {
        foreach from {d g s b} {
            foreach to {d g s b} {
                set value [expr {[dict exists $terms $from$to] ? [dict get $terms $from$to] * 1e-15 : 0.0}]
                if {[dict get $model sense] eq "capacitance" && $from ne $to} { set value [expr {-$value}] }
                dict set values $path.c$from$to $value
            }
        }
    }
    set extra {xcore.xmn1 {gd 0.2 gs 0.3 gb 0 db 0.6 sb 0.4} xcore.xmpu1 {gd 0.1 gs 0 gb 0 db 0.7 sb 0}}
    dict for {path terms} $extra {
        foreach {from to quantity} [concat [dict get $model overlap] [dict get $model junction]] {
            dict set values $path.$quantity [expr {[dict get $terms $from$to] * 1e-15}]
        }
    }
    return [dict merge $values $changes]
}

proc tau_point {kit {changes {}}} {
    set roles [::riel::budget::roles $::point_devices $::point_nodes]
    set found [::riel::budget::point [dict create name $kit] $::point_devices $roles [point_values $kit $changes] 10.0]
    return [format %.2f [dict get $found tau_point_ps]]
}

test roles-1 {loop device, its tail, the pull-ups and the devices on OUTP} -body {
    set roles [::riel::budget::roles $point_devices $point_nodes]
    lmap key {loop tail pullups touching} { dict get $roles $key }
} -result {xcore.xmn1 xcore.xmn3 xcore.xmpu1 {xcore.xmn1 xcore.xmpu1}}

test roles-2 {a core without XMN1 fails} -body {
    ::riel::budget::roles [dict remove $point_devices xcore.xmn1] $point_nodes
} -returnCodes error -result {riel: lg_core has no XMN1}

test point-1 {tau at the switching point against the hand calculation, BSIM4 signs} -body {
    tau_point sky130
} -result 44.13

test point-2 {the same point read with the PSP signs} -body {
    tau_point sg13g2
} -result 44.13

test point-3 {a capacitance read with the wrong sign fails} -body {
    tau_point sky130 {xcore.xmn1.cgd 0.5e-15}
} -returnCodes error -match glob -result {riel: the charge of terminal g of xcore.xmn1 does not sum to zero*}

test point-4 {outputs 1.1 mV apart are not the symmetric solution} -body {
    tau_point sky130 {outn 0.8489}
} -returnCodes error -match glob -result {riel: the switching point is not symmetric*}

test point-5 {outputs just within 1 mV are the symmetric solution} -body {
    tau_point sky130 {outn 0.8491}
} -result 44.13

test point-6 {pull-ups stronger than the loop do not regenerate} -body {
    tau_point sky130 {xcore.xmpu1.gds 430e-6}
} -returnCodes error -match glob -result {riel: the loop does not regenerate at the switching point*}

test point-7 {a value the operating point did not give fails} -body {
    set roles [::riel::budget::roles $::point_devices $::point_nodes]
    ::riel::budget::point [dict create name sky130] $point_devices $roles \
            [dict remove [point_values sky130] xcore.xmpu1.capbd] 10.0
} -returnCodes error -result {riel: the operating point gives no xcore.xmpu1.capbd}

test values-1 {a garbled value line fails} -body {
    ::riel::budget::values "@value name=centre.outp value=0.85\n@value centre.outn 0.85\n"
} -returnCodes error -result {riel: garbled value line '@value centre.outn 0.85'}

test values-2 {values by tap} -body {
    ::riel::budget::values "@value name=top.xcore.xmn1.gm value=5e-4\n@value name=centre.outp value=0.85\n"
} -result {top {xcore.xmn1.gm 0.0005} centre {outp 0.85}}

# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

set netlist [file join $root cells sky130 lg_comparator.spice]

test netlist-1 {devices under lg_comparator, with their nets at its level} -constraints ngspice -body {
    set devices [::riel::budget::devices [::riel::kit::get sky130] [::riel::budget::subcircuits [read_file $netlist]]]
    list [dict size $devices] [dict get $devices xcore.xmn1] [dict get $devices xls.xmip1 nets]
} -result {35 {device nfet_01v8 nets {d outn g outp s xcore.lt1 b vss}} {d xls.opb g outp s vddl b vddl}}

test netlist-2 {the core with wiring to its ground and sources at the gates of XMN1, XMP7 and XMN3} -body {
    set text [::riel::budget::core_text [read_file $netlist] {OUTP 12.77 DA 28.5} gate]
    regexp -all -line -inline {^(?:XMN1 .*|Vloop.*|Cwire.*)$} $text
} -result {{XMN1 outn loop_xmn1 lt1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15} {Cwire_outp outp vss 12.77f} {Cwire_da da vss 28.5f} {Vloop_xmn1 loop_xmn1 outp dc {vgate}} {Vloop_xmp7 loop_xmp7 da dc {vgate_hold}} {Vloop_xmn3 loop_xmn3 da dc {vgate_tail}}}

test netlist-6 {each mirror pair of the wiring table takes its mean, in either order} -body {
    lmap table {{DA 30.0 DB 30.2 OUTN 13.3 OUTP 13.2} {DB 30.2 OUTP 13.2 DA 30.0 OUTN 13.3}} {
        lsort [regexp -all -line -inline {^Cwire.*$} [::riel::budget::core_text [read_file $netlist] $table gate]]
    }
} -result [lrepeat 2 {{Cwire_da da vss 30.1f} {Cwire_db db vss 30.1f} {Cwire_outn outn vss 13.25f} {Cwire_outp outp vss 13.25f}}]

test netlist-7 {a garbled value of a mirror pair fails} -body {
    ::riel::budget::core_text [read_file $netlist] {DA 30.0 DB lots} gate
} -returnCodes error -match glob -result {*wiring of DB is not a finite number*}

test netlist-3 {a wiring net the table does not know fails} -body {
    ::riel::budget::core_text [read_file $netlist] {OUTQ 1.0} gate
} -returnCodes error -match glob -result {riel: the wiring table names OUTQ, *}

test netlist-4 {a core without XMN1 fails before any run} -constraints ngspice -body {
    set path [write_file [file join $scratch no_xmn1.spice] [regsub -line {^XMN1 .*$} [read_file $netlist] ""]]
    ::riel::budget::run [::riel::kit::get sky130] $path {corners tt folder /nowhere loop_start {tt 0.6}}
} -returnCodes error -result {riel: lg_core has no XMN1}

test netlist-5 {an element other than a transistor fails} -constraints ngspice -body {
    set path [write_file [file join $scratch extra_c.spice] \
            [regsub -line {^(XMN1 .*)$} [read_file $netlist] "\\1\nCextra outp vss 1f"]]
    ::riel::budget::run [::riel::kit::get sky130] $path {corners tt folder /nowhere loop_start {tt 0.6}}
} -returnCodes error -result {riel: xcore.cextra in lg_core is no subcircuit instance, and the budget reads transistors only}

test options-1 {a corner that the kit does not have fails} -constraints ngspice -body {
    ::riel::budget::run [::riel::kit::get sky130] $netlist {corners {tt tt_hot} folder /nowhere loop_start {tt 0.6}}
} -returnCodes error -match glob -result {riel: kit sky130 has no corner 'tt_hot' *}

test options-2 {a corner without a loop start fails} -constraints ngspice -body {
    ::riel::budget::run [::riel::kit::get sky130] $netlist {corners {tt ss_cold} folder /nowhere loop_start {tt 0.6}}
} -returnCodes error -result {riel: no loop start is given for corner ss_cold}

# --------------------------------------------------------------------------
# Real runs
# --------------------------------------------------------------------------

# Loop start: the saturated threshold of the loop tails' device and length
proc starts {kit device length} {
    set starts {}
    dict for {corner pair} [dict get [::riel::characterise::load $kit] thresholds $device $length] {
        dict set starts $corner [lindex $pair 1]
    }
    return $starts
}

proc budget {kit netlist corner folder} {
    set device [expr {$kit eq "sky130" ? "nfet_01v8" : "lv_nmos"}]
    set length 0.25
    set options [dict create corners $corner folder [file join $::scratch $folder] \
            wiring [dict get [::riel::wiring::load $kit] nets] loop_start [starts $kit $device $length] \
            taps {centre 0.0}]
    return [dict get [::riel::budget::run [::riel::kit::get $kit] $netlist $options] $corner centre]
}

proc sense {figures} {
    dict with figures {
        return [list [expr {$tq_ns > $loop_start_ns && $loop_start_ns > $latch_ns && $latch_ns > 0}] \
                [expr {$first_gain > 0}] [expr {$loop_gain > 1}] [expr {$tau_ps > 0}] \
                [expr {$tau_ps == max($tau_slope_ps, $tau_point_ps)}]]
    }
}

test run-1 {the sky130 schematic at tt gives figures of the right sense} -constraints ngspice -body {
    sense [budget sky130 $netlist tt run1]
} -result {1 1 1 1 1}

test run-2 {the sized sg13g2 schematic at tt gives figures of the right sense} -constraints sg13g2 -body {
    sense [budget sg13g2 [file join $root cells sg13g2 lg_comparator.spice] tt run2]
} -result {1 1 1 1 1}

# Pull-up conductance opposes the loop's gain, so wider pull-ups must
# slow the switching point.
test pullup-1 {pull-ups widened from 3 to 9 um raise tau at the switching point at ss_hot} -constraints ngspice -body {
    set text [read_file $netlist]
    set wide [regsub -all -line {^(XMPU[12] .* )W=3(\s+L=0.5)$} $text {\1W=9\2}]
    if {$wide eq $text} { error "the pull-ups were not widened" }
    set path [write_file [file join $scratch wide_pullups.spice] $wide]
    set narrow [dict get [budget sky130 $netlist ss_hot pullup_narrow] tau_point_ps]
    set widened [dict get [budget sky130 $path ss_hot pullup_wide] tau_point_ps]
    expr {$widened > 1.5 * $narrow}
} -result 1

# With the 6/0.15 um loop the switching point draws more current, so the
# pull-ups' conductance weighs less, but it must still slow the point.
test pullup-2 {pull-ups widened from 3 to 9 um do not lower tau at the switching point at ss_hot} -constraints ngspice -body {
    set text [read_file $netlist]
    set wide [regsub -all -line {^(XMPU[12] .* )W=3(\s+L=0.5)$} $text {\1W=9\2}]
    if {$wide eq $text} { error "the pull-ups were not widened" }
    set path [write_file [file join $scratch wide_pullups_2.spice] $wide]
    set narrow [dict get [budget sky130 $netlist ss_hot pullup_narrow_2] tau_point_ps]
    set widened [dict get [budget sky130 $path ss_hot pullup_wide_2] tau_point_ps]
    expr {$widened > $narrow}
} -result 1

test slope-1 {a straight growth gives its slope and the linear flag} -body {
    lassign [::riel::budget::slope_tau {{1e-3 1.0e-9} {1e-4 1.2e-9} {1e-5 1.4e-9}}] slope linear
    list [format %.2f [expr {$slope * 1e12}]] $linear
} -result [list [format %.2f [expr {0.2e-9 / log(10.0) * 1e12}]] 1]

test slope-2 {a curved growth keeps the steeper segment, in both orders of the points} -body {
    set points {{1e-3 1.0e-9} {1e-4 1.2e-9} {1e-5 1.5e-9}}
    lassign [::riel::budget::slope_tau $points] a linear_a
    lassign [::riel::budget::slope_tau [lreverse $points]] b linear_b
    list [format %.2f [expr {$a * 1e12}]] [format %.2f [expr {$b * 1e12}]] $linear_a $linear_b
} -result [list [format %.2f [expr {0.3e-9 / log(10.0) * 1e12}]] [format %.2f [expr {0.3e-9 / log(10.0) * 1e12}]] 0 0]

test slope-3 {decision time that falls with the input fails} -body {
    ::riel::budget::slope_tau {{1e-3 1.0e-9} {1e-4 0.9e-9} {1e-5 1.5e-9}}
} -returnCodes error -match glob -result {*does not grow*}

file delete -force $scratch
cleanupTests
