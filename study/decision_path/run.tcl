# ==========================================================================
# run.tcl  one bench on one decision-path candidate and corner
# ==========================================================================

# tclsh study/decision_path/run.tcl CANDIDATE BENCH CORNER ?SEED?
#
# The bench runs as signoff runs it, on study/decision_path/CANDIDATE.spice
# (or on CANDIDATE itself when it names a .spice file), in
# build/study/decision_path/CANDIDATE/BENCH_CORNER (with _sSEED). A seed
# selects the kit's mismatch library under that .option seed. The figures
# go to result.txt there and to the standard output.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches lib bench.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh study/decision_path/run.tcl CANDIDATE BENCH CORNER ?SEED?"
    exit 2
}
lassign $argv candidate bench corner seed

if {[file extension $candidate] eq ".spice"} {
    set netlist [file normalize $candidate]
    set candidate [file rootname [file tail $candidate]]
} else {
    set netlist [file join $here $candidate.spice]
}
set script  [file join $root benches $bench.tcl]
foreach path [list $netlist $script] {
    if {![file readable $path]} {
        puts stderr "decision path: no such file: $path"
        exit 1
    }
}
if {$seed ne "" && ![string is integer -strict $seed]} {
    puts stderr "decision path: the seed must be an integer, not '$seed'"
    exit 1
}
set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
if {![dict exists $corners $corner]} {
    puts stderr "decision path: no corner $corner in the sky130 limits"
    exit 1
}
lassign [dict get $corners $corner] process temp vdd vddh

# run folder and corner header
set name ${bench}_$corner
if {$seed ne ""} { append name _s$seed }
set folder [file join $root build study decision_path $candidate $name]
file delete -force $folder
file mkdir $folder
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set channel [open [file join $folder header.spice] w]
if {$seed eq ""} {
    puts $channel ".lib $library $process"
} else {
    puts $channel ".lib $library ${process}_mm\n.option seed=$seed"
}
puts $channel ".temp $temp\n.param vdd=$vdd\n.param vddh=$vddh"
close $channel

# bench
set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
set ::env(SIGNOFF_NETLIST) $netlist
set ::env(SIGNOFF_DIR)     $folder
set ::env(SIGNOFF_VDD)     $vdd
set ::env(SIGNOFF_VDDH)    $vddh
set ::env(SIGNOFF_CORNER)  $corner
cd $root
set status [catch {exec tclsh $script 2>@1} output]
set channel [open [file join $folder result.txt] w]
puts $channel $output
close $channel
puts $output
exit [expr {$status ? 1 : 0}]
