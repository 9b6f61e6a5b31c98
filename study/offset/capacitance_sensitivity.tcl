# ==========================================================================
# capacitance_sensitivity.tcl  threshold shift per fF on DA and OUTP
# ==========================================================================

# Copies the sky130 schematic three times, adds 1 fF from DA or from OUTP
# to vss in two of the copies, and searches the centre threshold of each
# at tt. The shifts set the limits of benches/capacitance_match.tcl.
# Runs outside CI: tclsh study/offset/capacitance_sensitivity.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib bench.tcl]

set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
lassign [dict get $corners tt] process temp vdd vddh
set folder [file join $root build study capacitance]
file mkdir $folder

set channel [open [file join $root cells sky130 lg_comparator.spice] r]
set schematic [read $channel]
close $channel

# 1 fF placed inside lg_core, next to the loop tail
set anchor "XMN4  lt   latch_e vss  vss  sky130_fd_pr__nfet_01v8     W=3    L=0.15\n"
if {[string first $anchor $schematic] < 0} { error "capacitance: loop tail line not found" }

set thresholds {}
foreach node {none da outp} {
    set run [file join $folder $node]
    file mkdir $run
    set text $schematic
    if {$node ne "none"} { set text [string map [list $anchor "${anchor}Cextra $node vss 1f\n"] $text] }
    set netlist [file join $run lg_comparator.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel

    set settings [dict create SIGNOFF_HEADER [::riel::bench::header $run $process $temp $vdd $vddh] \
            SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER tt]
    lassign [::riel::bench::search $settings {centre 0} 0.02 14] found
    dict set thresholds $node [dict get $found centre]
}

puts [format "%-6s %12s %14s" node "threshold uV" "shift uV/fF"]
foreach node {none da outp} {
    set shift [expr {1e6 * ([dict get $thresholds $node] - [dict get $thresholds none])}]
    puts [format "%-6s %12.2f %14.2f" $node [expr {1e6 * [dict get $thresholds $node]}] $shift]
}
