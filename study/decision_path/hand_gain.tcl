# ==========================================================================
# hand_gain.tcl  first-stage gain from gm and integration time
# ==========================================================================

# tclsh study/decision_path/hand_gain.tcl CANDIDATE

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches gain.tcl]
source [file join $here common.tcl]

# From the clk fall, G1(t) = (integral of gm) * V_DA / (charge of MP1 and
# MP2). Returns G1 where DA first reaches MN3's threshold (on), where it
# reaches 95 % of VDDL (release), and G1 weighted by MN3's current in
# between (weighted), which is the figure to set against the gain bench's
# step on MN3, because that step acts through MN3's current. A node that
# never gets there fails.
proc hand_figures {wave fall vddl} {
    foreach quantity {time da gm input reference tail vth} {
        if {![dict exists $wave $quantity]} { error "hand gain: no $quantity in the waveform" }
        set $quantity [dict get $wave $quantity]
    }
    set charge 0.0
    set gm_area 0.0
    set weight 0.0
    set weighted 0.0
    set on ""
    set release ""
    for {set k 0} {$k < [llength $time] - 1} {incr k} {
        set t0 [lindex $time $k]
        set t1 [lindex $time $k+1]
        if {$t0 < $fall} continue
        set step [expr {$t1 - $t0}]
        set charge [expr {$charge + $step * (abs([lindex $input $k]) + abs([lindex $reference $k]) \
                + abs([lindex $input $k+1]) + abs([lindex $reference $k+1])) / 2.0}]
        set gm_area [expr {$gm_area + $step * ([lindex $gm $k] + [lindex $gm $k+1]) / 2.0}]
        set node [lindex $da $k+1]
        if {$node <= 0.0 || $charge == 0.0} continue
        set g1 [expr {$gm_area * $node / $charge}]
        if {$node >= [lindex $vth $k+1]} {
            if {$on eq ""} { set on [list [expr {($t1 - $fall) * 1e12}] $node $g1] }
            set current [expr {abs([lindex $tail $k+1])}]
            set weight [expr {$weight + $current * $step}]
            set weighted [expr {$weighted + $current * $step * $g1}]
        }
        if {$node >= 0.95 * $vddl} {
            set release [list [expr {($t1 - $fall) * 1e12}] $node $g1]
            break
        }
    }
    if {$on eq "" || $release eq "" || $weight == 0.0} {
        error "hand gain: DA did not pass MN3's threshold and 95 % of VDDL"
    }
    return [dict create on $on release $release weighted [expr {$weighted / $weight}]]
}

if {![info exists ::argv0] || [file tail $::argv0] ne "hand_gain.tcl"} return

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh study/decision_path/hand_gain.tcl CANDIDATE"
    exit 2
}
set candidate [lindex $argv 0]
set netlist [file join $here $candidate.spice]
if {![file readable $netlist]} {
    puts stderr "hand gain: no such file: $netlist"
    exit 1
}

# run folder and tt header
set settings [::study::prepare $candidate hand_gain $netlist tt]
set folder [dict get $settings SIGNOFF_DIR]

# transient
set input @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt
set reference @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt
set tail @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8
set vectors [list v(clk) v(xdut.xcore.da) $input\[gm\] $input\[id\] $reference\[id\] $tail\[id\] $tail\[vth\]]
set names {clk da gm input reference tail vth}
set deck "* hand gain\n[::riel::bench::stimulus $settings 3]
.control
save [join $vectors]
alterparam vpre = 0
tran 2p 12n 0 20p
wrdata hand.txt [join $vectors]
echo \"@done\"
.endc
.end"
::riel::bench::run $settings hand.sp $deck
set wave [::riel::measure::read_wrdata [file join $folder hand.txt] $names]

# integration from the third clk fall
set times [dict get $wave time]
set fall [::riel::measure::first_crossing $times [dict get $wave clk] 0.6 9.5e-9 10.5e-9]
if {$fall eq ""} { error "hand gain: no clk fall near 10 ns" }
set figures [hand_figures $wave $fall 1.2]
puts [format "tail_on_ps = %.0f\ntail_on_v = %.3f\ng1_tail_on = %.3f" {*}[dict get $figures on]]
lassign [dict get $figures release] release_ps release_v release_g1
puts [format "da_95pct_ps = %.0f\ng1_da_95pct = %.3f" $release_ps $release_g1]
puts [format "g1_tail_weighted = %.3f" [dict get $figures weighted]]

# gain bench with the step on the tail
set ::riel::gain::loop {XMN3 1.0}
set figures [::riel::gain::measure $settings]
puts [format "bench_tail_gain = %.3f\nbench_tail_gain_top = %.3f" \
        [dict get $figures centre gain] [dict get $figures top gain]]
