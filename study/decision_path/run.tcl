# ==========================================================================
# run.tcl  one bench on one decision-path candidate and corner
# ==========================================================================

# tclsh study/decision_path/run.tcl CANDIDATE BENCH CORNER ?SEED?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here common.tcl]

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
# run folder and corner header
set name ${bench}_$corner
if {$seed ne ""} { append name _s$seed }
if {[catch {::study::prepare $candidate $name $netlist $corner $seed} settings]} {
    puts stderr "decision path: $settings"
    exit 1
}
set folder [dict get $settings SIGNOFF_DIR]

# bench
dict for {key value} $settings { set ::env($key) $value }
cd $root
set status [catch {exec tclsh $script 2>@1} output]
set channel [open [file join $folder result.txt] w]
puts $channel $output
close $channel
puts $output
exit [expr {$status ? 1 : 0}]
