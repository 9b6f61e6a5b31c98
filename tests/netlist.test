# ==========================================================================
# netlist.test  schematic structure checks
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches netlist_check.tcl]

set channel [open [file join $root cells sky130 lg_comparator.spice] r]
set schematic [read $channel]
close $channel

test netlist-1 {the sky130 schematic passes} -body {
    lsort [dict keys [::riel::netlist::check $schematic lg_comparator]]
} -result {lg_clkbuf lg_comparator lg_core lg_shifter}

test netlist-2 {m= on an own subcircuit fails} -body {
    ::riel::netlist::check [string map {"vddh vss lg_shifter" "vddh vss lg_shifter m=2"} $schematic] lg_comparator
} -returnCodes error -match glob -result {*puts m= on own subcircuit lg_shifter*}

test netlist-3 {an ideal capacitor fails} -body {
    ::riel::netlist::check [string map {"XMPT " "Cbad tail 0 1f\nXMPT "} $schematic] lg_comparator
} -returnCodes error -match glob -result {*not a kit device*}

test netlist-4 {a missing subcircuit fails} -body {
    ::riel::netlist::check [string map {".subckt lg_clkbuf" ".subckt other_clkbuf"} $schematic] lg_comparator
} -returnCodes error -match glob -result {*lg_clkbuf is missing*}

test netlist-5 {swapped ports fail} -body {
    ::riel::netlist::check [string map {"refp refn clk q qb vddl vddh vss\nXclk" "refp refn clk qb q vddl vddh vss\nXclk"} $schematic] lg_comparator
} -returnCodes error -match glob -result {*expected*}

test netlist-6 {an unknown model fails} -body {
    regsub {(XMN5\s+\S+\s+\S+\s+\S+\s+\S+\s+)sky130_fd_pr__nfet_01v8} $schematic {\1nokit_nfet} broken
    ::riel::netlist::check $broken lg_comparator
} -returnCodes error -match glob -result {*unknown subcircuit or model nokit_nfet*}

cleanupTests
