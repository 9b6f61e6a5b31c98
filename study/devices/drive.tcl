# ==========================================================================
# drive.tcl  PMOS drive per um at the slow cold corner
# ==========================================================================

# Runs outside CI: tclsh study/devices/drive.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib bench.tcl]

set folder [file join $root build study drive]
file mkdir $folder
set header [::riel::bench::header $folder ss -40 1.14 1.98]

# |VGS| = VDDL and |VDS| = VDDL/2 on 1 um of each PMOS kind
set channel [open [file join $folder drive.sp] w]
puts $channel "* pmos drive
.include $header
Vdd       vdd            0 {vdd}
Vstandard drain_standard 0 {vdd/2}
Vlvt      drain_lvt      0 {vdd/2}
Xstandard drain_standard 0 vdd vdd sky130_fd_pr__pfet_01v8     W=1 L=0.15
Xlvt      drain_lvt      0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
.control
op
echo \"@drive pfet_01v8=$&i(Vstandard) pfet_01v8_lvt=$&i(Vlvt)\"
.endc
.end"
close $channel

# ngspice reads num_threads from the .spiceinit in its working folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
close $channel
cd $folder
set output [exec ngspice -b drive.sp 2>@1]

# current per um
set records [::riel::measure::records $output drive]
if {[llength $records] != 1} { error "drive: no result from ngspice" }
dict for {kind current} [lindex $records 0] {
    puts [format "%-16s %5.1f uA/um" $kind [expr {1e6 * [::riel::measure::number $current $kind]}]]
}
