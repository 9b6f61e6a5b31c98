# ==========================================================================
# datasheet.test  figures and exit status of signoff sim runs
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches datasheet.tcl]

# Output in the form signoff sim prints
set met {balance tt: balance_v=0.8726, shifter_idle_v=0.01043
row balanced_shifter_idle, met on the schematic: 0.01043 V (at most 0.25) at tt
Not a sign-off.}
set missed {balance tt: balance_v=0.8, shifter_idle_v=0.9
row balanced_shifter_idle, missed on the schematic: 0.9 V (at most 0.25) at tt
Not a sign-off.}
set crashed {balance tt: the command of bench balance exited with 1: shifter_idle_v = 0.9; see command.log
row balanced_shifter_idle, not measured: 1 of 1 runs gave no value: at tt, the command of bench balance exited with 1
Not a sign-off.}

test datasheet-1 {a met row gives the figures} -body {
    ::riel::datasheet::figures balance tt $met 0
} -result {{balance balance_v 0.8726} {balance shifter_idle_v 0.01043}}

test datasheet-2 {a missed row with a non-zero exit still gives the figures} -body {
    llength [::riel::datasheet::figures balance tt $missed 1]
} -result 2

test datasheet-3 {a crashed bench fails} -body {
    ::riel::datasheet::figures balance tt $crashed 1
} -returnCodes error -match regexp -result {was not measured|not figures}

test datasheet-4 {a non-zero exit with every row met fails} -body {
    ::riel::datasheet::figures balance tt $met 1
} -returnCodes error -match glob -result {*every row met*}

test datasheet-5 {a garbled figure fails} -body {
    ::riel::datasheet::figures balance tt "balance tt: balance_v=0.8x" 0
} -returnCodes error -match glob -result {*not figures*}

test datasheet-6 {no figures fail} -body {
    ::riel::datasheet::figures balance tt "Not a sign-off." 0
} -returnCodes error -match glob -result {*printed no figures*}

test datasheet-7 {a figure from another corner is not taken} -body {
    ::riel::datasheet::figures balance tt "balance ff_hot: balance_v=0.8" 0
} -returnCodes error -match glob -result {*printed no figures*}

cleanupTests
