# ==========================================================================
# growth.tcl  decision time down to picovolt inputs
# ==========================================================================

# Runs outside CI: tclsh study/metastability/growth.tcl WINDOW_NS CORNER ...
# The schematic is symmetric, so its threshold is exactly zero and inputs
# far below the bisection resolution can be applied. A window longer than
# the 2.0 ns of the specification lengthens the regeneration phase, with
# the reset phase unchanged, to show the growth that the window cuts off.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib bench.tcl]

set corners {
    tt      {tt 27  1.2  1.8}
    ss_cold {ss -40 1.14 1.98}
    ss_hot  {ss 125 1.14 1.62}
    ff_hot  {ff 125 1.26 1.98}
}
set inputs {1e-3 1e-6 1e-9 1e-12}
if {[info exists ::env(GROWTH_INPUTS)]} { set inputs $::env(GROWTH_INPUTS) }

set window [expr {[lindex $::argv 0] * 1e-9}]
set ::riel::measure::window $window
set ::riel::bench::period [expr {$window + $::riel::bench::reset}]
set stop [format %.4gn [expr {(3 * $::riel::bench::period + 0.3e-9) * 1e9}]]
set edge [expr {2 * $::riel::bench::period + $::riel::bench::reset}]

foreach corner [lrange $::argv 1 end] {
    lassign [dict get $corners $corner] process temp vdd vddh
    set folder [file join $root build study growth [lindex $::argv 0]_$corner]
    file mkdir $folder

    set header [::riel::bench::header $folder $process $temp $vdd $vddh]
    set settings [dict create SIGNOFF_HEADER $header \
            SIGNOFF_NETLIST [file join $root cells sky130 lg_comparator.spice] \
            SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDDH $vddh SIGNOFF_CORNER $corner]

    # one timed point per input and sign
    set control ".control\nsave v(q) v(qb) v(qcap) v(qbcap) v(clk)\n"
    foreach input $inputs {
        foreach sign {1 -1} {
            set file [format "growth_%s_%s.txt" [expr {$sign > 0 ? "p" : "n"}] $input]
            append control "alterparam vstep = [expr {$sign * $input}]\n"
            append control "alterparam vpre = [expr {-$sign * 0.02}]\n"
            append control "reset\ntran 2p $stop\nwrdata $file v(q) v(qb) v(qcap) v(qbcap) v(clk)\n"
            append control "echo \"@point sign=$sign magnitude=$input file=$file\"\n"
        }
    }
    append control "echo \"@done\"\n.endc\n.end\n"
    set text [::riel::bench::run $settings growth.sp "* growth\n[::riel::bench::stimulus $settings 3]\n$control"]

    # later of q and qb per input, slower sign
    foreach record [::riel::measure::records $text point] {
        set wave [::riel::measure::read_wrdata [file join $folder [dict get $record file]] {q qb qcap qbcap clk}]
        set latch [::riel::measure::first_crossing [dict get $wave time] [dict get $wave clk] [expr {$vdd / 2}] [expr {$edge - 0.5e-9}] [expr {$edge + 0.5e-9}]]
        set result [::riel::measure::decision $wave $vddh [dict get $record sign] $latch]
        set time [dict get $result time]
        puts [format "%-4s %-8s %-6s %+d  %s" [lindex $::argv 0] $corner [dict get $record magnitude] [dict get $record sign] \
                [expr {$time eq "" ? "unresolved" : [format "%.3f ns" [expr {$time * 1e9}]]}]]
    }
}
