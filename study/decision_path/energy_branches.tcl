# ==========================================================================
# energy_branches.tcl  energy per decision by supply branch
# ==========================================================================

# tclsh study/decision_path/energy_branches.tcl CANDIDATE CORNER

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches energy.tcl]
source [file join $here common.tcl]

# The rest of VDDL (well and bulk charge, leakage) is the total less the
# branches.
set branches {
    tail    {XMPT}
    pullups {XMPU1 XMPU2}
    clock   {XI1P XI2P XI3P XI4P}
    hold    {XMP7 XMP8}
    shifter {XMIP1 XMIP2}
}

# Each branch device's source moves to its branch net, and every
# subcircuit that holds one gets that branch's 0 V source. Returns the
# netlist and the instance and branch of each source.
proc split_branches {text branches} {
    set instances {lg_core xcore lg_clkbuf xclk lg_shifter xls}
    set owner {}
    dict for {branch devices} $branches {
        foreach device $devices { dict set owner $device $branch }
    }
    set result {}
    set subcircuit ""
    set used {}
    set probes {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {[string tolower $name] eq ".subckt"} {
            set subcircuit [string tolower [lindex $fields 1]]
            set used {}
        }
        if {[string tolower $name] eq ".ends"} {
            if {[llength $used] && ![dict exists $instances $subcircuit]} {
                error "energy branches: no instance name for subcircuit $subcircuit"
            }
            foreach branch $used {
                lappend result "Vbranch_$branch vddl vddl_$branch dc 0"
                lappend probes [dict get $instances $subcircuit] $branch
            }
        }
        if {[dict exists $owner $name]} {
            if {[lindex $fields 3] ne "vddl"} { error "energy branches: $name has no vddl source: $line" }
            set branch [dict get $owner $name]
            set line [join [lreplace $fields 3 3 vddl_$branch] " "]
            if {$branch ni $used} { lappend used $branch }
        }
        lappend result $line
    }
    set found {}
    foreach {instance branch} $probes { lappend found $branch }
    foreach branch [dict keys $branches] {
        if {$branch ni $found} { error "energy branches: no device of branch $branch" }
    }
    return [list [join $result \n] $probes]
}

if {![info exists ::argv0] || [file tail $::argv0] ne "energy_branches.tcl"} return

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/decision_path/energy_branches.tcl CANDIDATE CORNER"
    exit 2
}
lassign $argv candidate corner
set netlist [file join $here $candidate.spice]
if {![file readable $netlist]} {
    puts stderr "energy branches: no such file: $netlist"
    exit 1
}
if {[catch {::study::prepare $candidate energy_branches_$corner $netlist $corner} settings]} {
    puts stderr "energy branches: $settings"
    exit 1
}
set folder [dict get $settings SIGNOFF_DIR]
set vdd [dict get $settings SIGNOFF_VDD]
set vddh [dict get $settings SIGNOFF_VDDH]

set channel [open $netlist r]
set text [read $channel]
close $channel
lassign [split_branches $text $branches] split_text probes
set split_netlist [file join $folder $candidate.spice]
set channel [open $split_netlist w]
puts $channel $split_text
close $channel

dict set settings SIGNOFF_NETLIST $split_netlist

# energy bench cycles about the threshold, with the branch currents
set limit [expr {2.0 * $::riel::energy::step}]
lassign [::riel::bench::search $settings {centre 0} $::riel::energy::bracket $::riel::energy::steps $limit $limit] thresholds
set control [::riel::energy::control $::riel::energy::step energy.txt [dict get $thresholds centre]]
set vectors {}
set names {}
foreach {instance branch} $probes {
    lappend vectors "v.xdut.$instance.vbranch_$branch#branch"
    lappend names $branch
}
set control [string map [list "i(vddl) i(vddh)" "i(vddl) i(vddh) [join $vectors]"] $control]
::riel::bench::run $settings energy.sp "* energy by branch\n[::riel::bench::stimulus $settings $::riel::energy::cycles]\n$control"
set wave [::riel::measure::read_wrdata [file join $folder energy.txt] [concat {q qb qcap qbcap ivddl ivddh} $names]]
::riel::energy::toggles $wave

# A branch current enters its 0 V source at VDDL, so it is counted as
# drawn from the supply. The VDDH figure is the shifter's whole VDDH side.
set total [::riel::energy::per_decision $wave $vdd $vddh]
set zero [lrepeat [llength [dict get $wave time]] 0.0]
set high [::riel::energy::per_decision [dict replace $wave ivddl $zero] $vdd $vddh]
set sum 0.0
foreach branch $names {
    set drawn [lmap value [dict get $wave $branch] {expr {-$value}}]
    set energy [::riel::energy::per_decision [dict replace $wave ivddl $drawn ivddh $zero] $vdd $vddh]
    set sum [expr {$sum + $energy}]
    puts [format "%s_fj = %.4g" $branch [expr {$energy * 1e15}]]
}
puts [format "vddh_fj = %.4g" [expr {$high * 1e15}]]
puts [format "rest_fj = %.4g" [expr {($total - $sum - $high) * 1e15}]]
puts [format "energy_fj = %.4g" [expr {$total * 1e15}]]
