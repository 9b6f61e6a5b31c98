# ==========================================================================
# datasheet.test  row figures from the values signoff sim writes
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches datasheet.tcl]

# values.csv of signoff sim, decision bench at tt on the extracted layout
set channel [open [file join $root tests fixtures decision_tt_values.csv] r]
set values [read $channel]
close $channel
set decision_rows {decision_time metastability output_swing}

# --------------------------------------------------------------------------
# Rows of the configuration
# --------------------------------------------------------------------------

test rows-1 {rows of the locked limits and the project table come by bench} -body {
    cd $root
    set rows [::riel::datasheet::rows signoff/comparator_sky130.toml]
    list [dict get $rows decision] [dict get $rows balance]
} -result {{decision_time metastability output_swing} balanced_shifter_idle}

test rows-2 {a missing configuration fails} -body {
    ::riel::datasheet::rows [file join $root signoff nokit.toml]
} -returnCodes error -match glob -result {*cannot read*}

test rows-3 {a row whose figure names no bench fails} -setup {
    set config [makeFile "\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain_db\"\n" garbled.toml]
} -body {
    ::riel::datasheet::rows $config
} -cleanup {
    removeFile garbled.toml
} -returnCodes error -match glob -result {*not BENCH.NAME*}

# --------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------

test datasheet-1 {every row of the bench comes with its value and unit} -body {
    ::riel::datasheet::figures $values tt $decision_rows
} -result {{decision_time 1.76462 ns} {metastability 0.00775 errors/cycle} {output_swing 99.9835 {% of VDDH}}}

# A bench that crashed or gave no figure for a row leaves the row out of
# values.csv.
test datasheet-2 {a row with no value fails} -body {
    set text [join [lsearch -all -inline -not [split $values \n] metastability,*] \n]
    ::riel::datasheet::figures $text tt $decision_rows
} -returnCodes error -result {datasheet: row metastability has no value at tt}

test datasheet-3 {a row of another corner does not stand in} -body {
    ::riel::datasheet::figures $values ss_cold $decision_rows
} -returnCodes error -result {datasheet: row decision_time has no value at ss_cold}

test datasheet-4 {a value that is not a number fails} -body {
    ::riel::datasheet::figures [string map {1.76462 nan} $values] tt $decision_rows
} -returnCodes error -match glob -result {*decision_time has the value 'nan'*}

test datasheet-5 {a garbled line fails} -body {
    ::riel::datasheet::figures "$values\ndecision_time,tt" tt $decision_rows
} -returnCodes error -match glob -result {*garbled line*}

test datasheet-6 {a file without its header fails} -body {
    ::riel::datasheet::figures [join [lrange [split $values \n] 1 end] \n] tt $decision_rows
} -returnCodes error -match glob -result {*header*}

test datasheet-7 {two values of one row fail} -body {
    ::riel::datasheet::figures "[string trim $values]\ndecision_time,tt,1.9,ns,layout" tt $decision_rows
} -returnCodes error -match glob -result {*two values*}

test datasheet-8 {an empty file fails} -body {
    ::riel::datasheet::figures "" tt $decision_rows
} -returnCodes error -match glob -result {*header*}

# values.csv of 'signoff sim signoff/comparator_sky130.toml offset
# --schematic --corner tt' (make datasheet on commit 4f0774c), whose rows
# over mismatch samples carry a quoted place with a comma in it
set channel [open [file join $root tests fixtures offset_tt_values.csv] r]
set offset_values [read $channel]
close $channel
set offset_rows {offset_sigma offset_sigma_top offset_systematic}

test datasheet-9 {a row over mismatch samples is read at the corner of its quoted place} -body {
    ::riel::datasheet::figures $offset_values tt $offset_rows
} -result {{offset_sigma 2.941236683951844 mV} {offset_sigma_top 3.317746166479694 mV} {offset_systematic -0.03125 mV}}

test datasheet-10 {a row over samples at another corner does not stand in} -body {
    ::riel::datasheet::figures [string map {{"tt, sigma} {"ss_cold, sigma}} $offset_values] tt $offset_rows
} -returnCodes error -result {datasheet: row offset_sigma has no value at tt}

test datasheet-11 {a quote left open fails as a garbled line} -body {
    ::riel::datasheet::figures "[string trim $offset_values]\noffset_sigma,\"tt, sigma of 40 samples,2.9,mV,schematic" tt $offset_rows
} -returnCodes error -match glob -result {*garbled line*}

test datasheet-12 {a place that is neither a corner nor a sample statistic fails} -body {
    ::riel::datasheet::figures [string map {{"tt, sigma of 40 samples"} {"tt, forty samples"}} $offset_values] tt $offset_rows
} -returnCodes error -result {datasheet: row offset_sigma has the place 'tt, forty samples', not a corner}

test datasheet-13 {a row over samples and a row at the plain corner are two values of one row} -body {
    ::riel::datasheet::figures "[string trim $offset_values]\noffset_sigma,tt,2.9,mV,schematic" tt $offset_rows
} -returnCodes error -match glob -result {*offset_sigma has two values at tt*}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

foreach {number arguments} {1 {} 2 {signoff/comparator_sky130.toml} 3 {signoff/comparator_sky130.toml tt}} {
    test usage-$number "the script without all its arguments exits 2 ($arguments)" -body {
        cd $root
        list [catch {exec tclsh benches/datasheet.tcl {*}$arguments} message] [lindex $::errorCode 2] \
                [string match *usage* $message]
    } -result {1 2 1}
}

test usage-4 {a bench that no row reads fails before any run} -body {
    cd $root
    list [catch {exec tclsh benches/datasheet.tcl signoff/comparator_sky130.toml tt nobench} message] \
            [lindex $::errorCode 2] $message
} -result {1 1 {datasheet: no row of signoff/comparator_sky130.toml reads bench nobench}}

cleanupTests
