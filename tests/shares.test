# ==========================================================================
# shares.test  offset shares by device group
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study offset shares.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]
        && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]

set scratch [file join [::tcltest::temporaryDirectory] shares_test_scratch]
file delete -force $scratch
file mkdir $scratch

set channel [open [file join $root tests cases shares_netlist.spice] r]
set netlist [read $channel]
close $channel

proc device_lines {text} {
    lsearch -all -inline -regexp [split $text \n] {^X}
}

# --------------------------------------------------------------------------
# Groups
# --------------------------------------------------------------------------

test group-1 {every device of the case falls in its group} -body {
    lmap line [device_lines $netlist] { ::riel::shares::group [regexp -all -inline {\S+} $line] }
} -result {input neutral dummy tail reset hold pullup loop loop_tail shifter shifter clock}

test group-2 {a device on an unknown gate fails} -body {
    ::riel::shares::group {X20 outp stray vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15}
} -returnCodes error -result {riel: device X20 (gate stray, channel outp vss) is in no group}

# --------------------------------------------------------------------------
# Netlist with the other groups quiet
# --------------------------------------------------------------------------

test netlist-1 {only the kept group keeps its mismatch, and other lines are untouched} -body {
    set text [::riel::shares::netlist $netlist loop]
    set quiet {}
    foreach line [device_lines $text] {
        lappend quiet [expr {[string match {* mult=1e12} $line] ? 0 : 1}]
    }
    list $quiet [lsearch -inline [split $text \n] C0*]
} -result {{0 0 0 0 0 0 0 1 0 0 0 0} {C0 xcore_da vss 1f}}

test netlist-2 {two kept groups keep theirs in either order} -body {
    string equal [::riel::shares::netlist $netlist {input loop}] [::riel::shares::netlist $netlist {loop input}]
} -result 1

test netlist-3 {an unknown group fails} -body {
    ::riel::shares::netlist $netlist nogroup
} -returnCodes error -result {riel: unknown group 'nogroup'}

test netlist-4 {a netlist without a device of a group fails} -body {
    ::riel::shares::netlist [join [lsearch -all -inline -not [split $netlist \n] X6*] \n] input
} -returnCodes error -result {riel: the netlist has no device of group pullup}

test netlist-5 {a device that already carries a mult fails} -body {
    ::riel::shares::netlist [string map {{w=3 l=0.5} {w=3 l=0.5 mult=2}} $netlist] input
} -returnCodes error -result {riel: device X6 already has a mult}

# --------------------------------------------------------------------------
# Sigma
# --------------------------------------------------------------------------

test sigma-1 {sample sigma by hand, in either order} -body {
    list [::riel::shares::sigma {1.0 3.0 2.0}] [::riel::shares::sigma {3.0 2.0 1.0}]
} -result {1.0 1.0}

test sigma-2 {one sample gives no sigma} -body {
    ::riel::shares::sigma {2.0}
} -returnCodes error -result {riel: a sigma needs two samples, not 1}

# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

proc sample_folder {name deck} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach file {header.spice cells.spice offset.sp} text [list "* header" $::netlist $deck] {
        set channel [open [file join $folder $file] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

test prepare-1 {the copies are included in place of the sample's files} -body {
    set sample [sample_folder sample_1 "* offset\n.include /x/header.spice\n.include /x/cells.spice\n.end"]
    set folder [file join $scratch run_1]
    ::riel::shares::prepare $sample $folder loop
    set channel [open [file join $folder deck.sp] r]
    set deck [read $channel]
    close $channel
    list [string match "*.include [file join $folder header.spice]*" $deck] \
            [string match "*.include [file join $folder cells.spice]*" $deck] [string match */x/* $deck]
} -result {1 1 0}

test prepare-2 {a deck that does not include its cells fails} -body {
    set sample [sample_folder sample_2 "* offset\n.include /x/header.spice\n.end"]
    ::riel::shares::prepare $sample [file join $scratch run_2] loop
} -returnCodes error -match glob -result {*does not include its header and cells once each}

test prepare-3 {a run folder without samples fails} -body {
    ::riel::shares::samples $scratch ff_hot
} -returnCodes error -match glob -result {riel: no samples of ff_hot under *}

# --------------------------------------------------------------------------
# The kit's mismatch term
# --------------------------------------------------------------------------

# A second simulation of the mult that quiets a device: with the kit's
# mismatch on, a device given it must have the threshold of a run without
# mismatch, while its twin without it moves.
proc thresholds {library} {
    set folder [file join $::scratch mult_$library]
    file mkdir $folder
    set deck "* mult check
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $library
.option seed=5
Vg g 0 0.6
Vd d 0 0.05
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=$::riel::shares::quiet_mult
.control
op
print @m.x1.msky130_fd_pr__nfet_01v8\[vth\] @m.x2.msky130_fd_pr__nfet_01v8\[vth\]
.endc
.end"
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    if {![regexp {\[vth\]\s*=\s*(\S+)\s.*\[vth\]\s*=\s*(\S+)} $output -> first second]} {
        error "no thresholds in: $output"
    }
    return [list $first $second]
}

test mult-1 {the quiet mult removes a device's mismatch and nothing else} -constraints ngspice -body {
    lassign [thresholds tt] nominal
    lassign [thresholds tt_mm] drawn quiet
    list [expr {abs($quiet - $nominal) < 1e-7}] [expr {abs($drawn - $nominal) > 1e-4}]
} -result {1 1}

file delete -force $scratch
cleanupTests
