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

test netlist-3 {a line the check does not read fails} -body {
    ::riel::netlist::check [string map {"XMPT " "Cbad tail 0 1f\nXMPT "} $schematic] lg_comparator
} -returnCodes error -match glob -result {*not read by the netlist check: Cbad*}

test netlist-4 {a missing subcircuit fails} -body {
    ::riel::netlist::check [string map {".subckt lg_clkbuf" ".subckt other_clkbuf"} $schematic] lg_comparator
} -returnCodes error -match glob -result {*lg_clkbuf is missing*}

test netlist-5 {swapped ports fail} -body {
    ::riel::netlist::check [string map {"refp refn clk q qb vddl vddh vss\nXclk" "refp refn clk qb q vddl vddh vss\nXclk"} $schematic] lg_comparator
} -returnCodes error -match glob -result {*expected*}

test netlist-6 {an included file fails, because it is not read} -body {
    ::riel::netlist::check ".include extra.spice\n$schematic" lg_comparator
} -returnCodes error -match glob -result {*not read by the netlist check: .include*}

test netlist-7 {a library line fails} -body {
    ::riel::netlist::check ".lib models.lib tt\n$schematic" lg_comparator
} -returnCodes error -match glob -result {*not read by the netlist check: .lib*}

# sg13g2 devices are M elements of the kit's models
set sg13g2 {.subckt lg_clkbuf clk latch_r latch_e vddl vss
M1 latch_r clk vss vss sg13_lv_nmos W=1u L=0.13u m=2
.ends
.subckt lg_core inp inn refp refn latch_r latch_e outp outn vddl vss
M2 outp outn vss vss sg13_lv_nmos W=1u L=0.13u
.ends
.subckt lg_shifter outp outn q qb vddl vddh vss
M3 q outp vss vss sg13_lv_nmos W=1u L=0.13u
.ends
.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
Xclk clk latch_r latch_e vddl vss lg_clkbuf
Xcore inp inn refp refn latch_r latch_e outp outn vddl vss lg_core
Xls outp outn q qb vddl vddh vss lg_shifter
.ends
}

test netlist-8 {sg13g2 devices pass, m= on a kit device included} -body {
    lsort [dict keys [::riel::netlist::check $sg13g2 lg_comparator]]
} -result {lg_clkbuf lg_comparator lg_core lg_shifter}

test netlist-9 {m= on an own subcircuit fails with sg13g2 devices} -body {
    ::riel::netlist::check [string map {"vddl vss lg_clkbuf" "vddl vss lg_clkbuf M=2"} $sg13g2] lg_comparator
} -returnCodes error -match glob -result {*puts m= on own subcircuit lg_clkbuf*}

test netlist-10 {a subcircuit without .ends fails} -body {
    ::riel::netlist::check [string range $sg13g2 0 [string last .ends $sg13g2]-1] lg_comparator
} -returnCodes error -match glob -result {*has no .ends*}

cleanupTests
