# ==========================================================================
# balanced.tcl  growth from the loop's balanced point
# ==========================================================================

# Holds the core in regeneration with DA and DB at VDDL, so that the loop
# sits at its balanced point on the pull-up current, kicks outp by about
# 8 uV, 8 nV or 8 pV, and times the growth of |outp - outn| to 1 uV, 1 mV
# and 0.1 V at each corner. Equal steps per factor of 1000 show exponential
# growth down to picovolts and give tau at that point.
# Runs outside CI: tclsh study/metastability/balanced.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib bench.tcl]
set corners [::riel::bench::corners [file join $root signoff comparator_sky130.limits.toml]]
set kicks {1e-19 1e-22 1e-25}
set folder [file join $root build study balanced]
file mkdir $folder

# ngspice reads num_threads from the .spiceinit in its working folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
close $channel
cd $folder

puts [format "%-8s %-7s %-10s %-10s %-10s" corner kick t_1uV t_1mV t_100mV]
foreach {corner setting} $corners {
    lassign $setting process temp vdd
    set delays {}
    foreach kick $kicks {
        set deck ${corner}_$kick.sp
        set channel [open $deck w]
        puts $channel "* balanced point growth
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp
.include [file join $root cells sky130 lg_comparator.spice]
Vddl     vddl    0 $vdd
Vin      in      0 0.2
Vlatch_r latch_r 0 0
Vlatch_e latch_e 0 $vdd
Xcore in in in in latch_r latch_e outp outn vddl 0 lg_core
Ikick 0 outp pulse(0 [expr {$kick / 1e-12}] 0.1n 1p 1p 1p 1)
.nodeset v(outp)=0.85 v(outn)=0.85
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear
.control
tran 1p 6n
let difference = abs(v(outp) - v(outn))
meas tran t_small  when difference=1e-6 cross=1
meas tran t_middle when difference=1e-3 cross=1
meas tran t_large  when difference=0.1  cross=1
.endc
.end"
        close $channel
        set output [exec ngspice -b $deck 2>@1]
        set times {}
        foreach name {t_small t_middle t_large} {
            if {![regexp "$name\\s+=\\s+(\\S+)" $output -> value]} {
                error "balanced: $name not measured at $corner, kick $kick"
            }
            lappend times $value
        }
        puts [format "%-8s %-7s %-10.4f %-10.4f %-10.4f" $corner $kick {*}[lmap time $times {expr {$time * 1e9}}]]
        lappend delays [lindex $times 2]
    }

    # tau per factor of 1000 in the kick
    set steps [lmap earlier [lrange $delays 0 end-1] later [lrange $delays 1 end] {
        expr {($later - $earlier) / log(1000.0)}
    }]
    puts [format "%-8s tau per step %s ps" $corner [join [lmap step $steps {format %.1f [expr {$step * 1e12}]}] ", "]]
}
