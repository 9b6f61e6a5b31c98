# ==========================================================================
# drive.tcl  PMOS drive per um at the slow cold corner
# ==========================================================================

# Runs outside CI: tclsh study/devices/drive.tcl
# Saturation current per um of width with |VGS| = VDDL and |VDS| = VDDL/2,
# for the two PMOS kinds that could carry the VDDL logic.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib bench.tcl]

set folder [file join $root build study drive]
file mkdir $folder
set header [::riel::bench::header $folder ss -40 1.14 1.98]
set deck [file join $folder drive.sp]
set channel [open $deck w]
puts $channel "* pmos drive
.include $header
Vdd  vdd 0 {vdd}
Vhv  dh  0 {vdd/2}
Vlv  dl  0 {vdd/2}
Xhv  dh 0 vdd vdd sky130_fd_pr__pfet_01v8     W=1 L=0.15
Xlv  dl 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
.control
op
echo \"@drive pfet_01v8=$&i(Vhv) pfet_01v8_lvt=$&i(Vlv)\"
.endc
.end"
close $channel
set output [exec ngspice -b $deck 2>@1]
set records [::riel::measure::records $output drive]
if {[llength $records] != 1} { error "drive: no result from ngspice" }
dict for {kind current} [lindex $records 0] {
    puts [format "%-16s %5.1f uA/um" $kind [expr {1e6 * [::riel::measure::number $current $kind]}]]
}
