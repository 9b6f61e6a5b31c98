# ==========================================================================
# balanced.tcl  growth from the loop's balanced point
# ==========================================================================

# Runs outside CI: tclsh study/metastability/balanced.tcl
# The core is held in regeneration with DA and DB at VDDL, so the loop sits
# at its balanced point on the pull-up current. A charge kick on outp
# starts a difference of about 8 uV, 8 nV or 8 pV, and the time to grow to
# 1 uV, 1 mV and 0.1 V is measured. Equal steps per factor of 1000 show
# exponential growth down to picovolts, and give tau at that point.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set corners {
    tt      {tt 27  1.2}
    ss_cold {ss -40 1.14}
    ss_hot  {ss 125 1.14}
    ff_cold {ff -40 1.26}
    ff_hot  {ff 125 1.26}
}
set kicks {1e-19 1e-22 1e-25}
set folder [file join $root build study balanced]
file mkdir $folder

puts [format "%-8s %-7s %-10s %-10s %-10s" corner kick t_1uV t_1mV t_100mV]
foreach {corner setting} $corners {
    lassign $setting process temp vdd
    set delays {}
    foreach kick $kicks {
        set deck [file join $folder ${corner}_$kick.sp]
        set channel [open $deck w]
        puts $channel "* balanced point growth
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp
.include [file join $root cells sky130 lg_comparator.spice]
Vddl vddl 0 $vdd
Vin  in   0 0.2
Vlr  lr   0 0
Vle  le   0 $vdd
Xcore in in in in lr le outp outn vddl 0 lg_core
Ikick 0 outp pulse(0 [expr {$kick / 1e-12}] 0.1n 1p 1p 1p 1)
.nodeset v(outp)=0.85 v(outn)=0.85
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear
.control
tran 1p 6n
let difference = abs(v(outp) - v(outn))
meas tran t_small when difference=1e-6 cross=1
meas tran t_mid   when difference=1e-3 cross=1
meas tran t_large when difference=0.1  cross=1
.endc
.end"
        close $channel
        set output [exec ngspice -b $deck 2>@1]
        set times {}
        foreach name {t_small t_mid t_large} {
            if {![regexp "$name\\s+=\\s+(\\S+)" $output -> value]} {
                error "balanced: $name not measured at $corner, kick $kick"
            }
            lappend times $value
        }
        puts [format "%-8s %-7s %-10.4f %-10.4f %-10.4f" $corner $kick {*}[lmap time $times {expr {$time * 1e9}}]]
        lappend delays [lindex $times 2]
    }
    set steps [lmap a [lrange $delays 0 end-1] b [lrange $delays 1 end] {expr {($b - $a) / log(1000.0)}}]
    puts [format "%-8s tau per step %s ps" $corner [join [lmap step $steps {format %.1f [expr {$step * 1e12}]}] ", "]]
}
