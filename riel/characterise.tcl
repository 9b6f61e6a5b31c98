# ==========================================================================
# characterise.tcl  mismatch, thresholds and capacitances of a kit
# ==========================================================================

namespace eval ::riel::characterise {
    # mismatch runs: pairs per run, seeds per group, seed base
    variable pairs       5
    variable seeds       20
    variable seed_base   1

    # Both sweeps step the gate by 2 mV. The linear-region sweep holds
    # the drain 50 mV from the source.
    variable step        0.002
    variable linear      0.05
    variable width       2
    variable oxide_side  10

    # Constant-current threshold in saturation: 100 nA per square. The
    # sweep starts with the gate 0.3 V past the source, because a short
    # sky130 pfet_01v8_lvt at ff_hot carries more than that at zero gate
    # voltage with the drain at VDDL.
    variable per_square  100e-9
    variable reverse     0.3

    # Junction terms: two drain extents (um) with equal width
    variable extents     {0.3 1.0}

    # Loop device at the balanced point: gate and drain at this fraction
    # of VDDL (0.84 V on sky130), near the 0.824 V balanced level that
    # the balance bench reads at tt
    variable balanced    0.7

    # A current-factor spread below this (% um) is read as none, because
    # the extraction resolves no less. The sky130 models vary the
    # threshold alone.
    variable beta_floor  0.05

    variable epsilon_ox  [expr {3.9 * 8.854e-12}]
}

# --------------------------------------------------------------------------
# Mismatch decks
# --------------------------------------------------------------------------

# Gate sweep end: past the threshold at every corner, within the rating
proc ::riel::characterise::sweep_top {kit} {
    return [expr {[dict get $kit name] eq "sky130" ? 1.8 : 1.2}]
}

proc ::riel::characterise::sign {kit device} {
    return [expr {[dict get $kit devices $device polarity] eq "p" ? -1 : 1}]
}

# One seed of one device type and one area: pairs of devices on a
# common gate sweep, each drain on its own source.
proc ::riel::characterise::mismatch_deck {kit device w l seed} {
    variable pairs
    variable step
    variable linear
    set sign [sign $kit $device]
    set text "* riel mismatch [dict get $kit name] $device W=$w L=$l seed $seed\n"
    append text [::riel::kit::header $kit tt 27 $seed]
    append text "Vg g 0 0\n"
    set names {}
    for {set index 0} {$index < 2 * $pairs} {incr index} {
        append text "Vd$index d$index 0 [expr {$sign * $linear}]\n"
        append text [::riel::kit::instance $kit $device $index d$index g 0 0 $w $l] \n
        lappend names i(Vd$index)
    }
    append text [control_sweep $kit $sign $names]
    return $text
}

proc ::riel::characterise::control_sweep {kit sign names} {
    variable step
    variable reverse
    set top [expr {$sign * [sweep_top $kit]}]
    return ".control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc Vg [expr {-$sign * $reverse}] $top [expr {$sign * $step}]
wrdata sweep.txt [join $names]
echo @done
.endc
.end"
}

# Threshold and current factor of every device of a mismatch run
proc ::riel::characterise::mismatch_read {kit device w l folder} {
    variable pairs
    variable linear
    variable per_square
    set sign [sign $kit $device]
    set names {}
    for {set index 0} {$index < 2 * $pairs} {incr index} { lappend names i(Vd$index) }
    set table [::riel::spice::table [file join $folder sweep.txt] $names]
    set gate {}
    foreach value [dict get $table sweep] { lappend gate [expr {$sign * $value}] }
    set devices {}
    foreach name $names {
        set current [currents $sign [dict get $table $name] $name]
        lassign [::riel::fit::extrapolated $gate $current $linear] extrapolated beta
        lappend devices [list [::riel::fit::constant_current $gate $current [expr {$per_square * $w / $l}]] $beta]
    }
    return $devices
}

# Drain current out of the drain source, as a magnitude. An NMOS drain
# draws current out of its source's positive node, so ngspice prints it
# negative, and a PMOS drain the other way.
proc ::riel::characterise::currents {sign values name} {
    set current {}
    foreach value $values { lappend current [expr {-$sign * $value}] }
    if {[lindex $current end] <= 0} {
        error "riel: $name carries no current at the end of the sweep, so the device or its polarity is wrong"
    }
    return $current
}

# Pair differences of one group: threshold (mV) and current factor (%)
proc ::riel::characterise::differences {devices} {
    set thresholds {}
    set factors {}
    foreach {first second} $devices {
        lassign $first vt1 beta1
        lassign $second vt2 beta2
        lappend thresholds [expr {1e3 * ($vt1 - $vt2)}]
        lappend factors [expr {200.0 * ($beta1 - $beta2) / ($beta1 + $beta2)}]
    }
    return [list $thresholds $factors]
}

# Seeds of one group: each device type and area draws its own
proc ::riel::characterise::group_seeds {device_index area_index} {
    variable seeds
    variable seed_base
    set first [expr {$seed_base + 1000 * $device_index + 100 * $area_index}]
    set list {}
    for {set seed 0} {$seed < $seeds} {incr seed} { lappend list [expr {$first + $seed}] }
    return $list
}

# --------------------------------------------------------------------------
# Threshold decks
# --------------------------------------------------------------------------

# Every device type at each of its lengths, in the linear region and in
# saturation at the case's VDDL, on one gate sweep per polarity
proc ::riel::characterise::threshold_deck {kit case process temp vdd polarity} {
    variable linear
    variable width
    set sign [expr {$polarity eq "p" ? -1 : 1}]
    set text "* riel thresholds [dict get $kit name] $case $polarity\n"
    append text [::riel::kit::header $kit $process $temp]
    append text "Vg g 0 0\n"
    set names {}
    set index 0
    dict for {device facts} [dict get $kit devices] {
        if {[dict get $facts polarity] ne $polarity} continue
        foreach l [dict get $facts lengths] {
            foreach region {linear saturation} drain [list $linear $vdd] {
                append text "Vd$index d$index 0 [expr {$sign * $drain}]\n"
                append text [::riel::kit::instance $kit $device $index d$index g 0 0 $width $l] \n
                lappend names i(Vd$index)
                incr index
            }
        }
    }
    append text [control_sweep $kit $sign $names]
    return $text
}

proc ::riel::characterise::threshold_read {kit polarity folder} {
    variable linear
    variable width
    variable per_square
    set sign [expr {$polarity eq "p" ? -1 : 1}]
    set names {}
    set index 0
    set layout {}
    dict for {device facts} [dict get $kit devices] {
        if {[dict get $facts polarity] ne $polarity} continue
        foreach l [dict get $facts lengths] {
            lappend layout $device $l i(Vd$index) i(Vd[expr {$index + 1}])
            lappend names i(Vd$index) i(Vd[expr {$index + 1}])
            incr index 2
        }
    }
    set table [::riel::spice::table [file join $folder sweep.txt] $names]
    set gate {}
    foreach value [dict get $table sweep] { lappend gate [expr {$sign * $value}] }
    set found {}
    foreach {device l linear_name saturation_name} $layout {
        set level [expr {$per_square * $width / $l}]
        if {[catch {
            set vt [::riel::fit::constant_current $gate \
                    [currents $sign [dict get $table $linear_name] $linear_name] $level]
            set saturated [::riel::fit::constant_current $gate \
                    [currents $sign [dict get $table $saturation_name] $saturation_name] $level]
        } message]} {
            error "$message ($device, L = $l, [file tail [file dirname $folder]])"
        }
        dict set found $device $l [list [format %.4f $vt] [format %.4f $saturated]]
    }
    return $found
}

# --------------------------------------------------------------------------
# Capacitance deck
# --------------------------------------------------------------------------

# Node voltages of a role: gate, drain, source, bulk
proc ::riel::characterise::bias {kit role} {
    variable balanced
    set vdd [::riel::kit::supply $kit]
    set facts [dict get $kit roles $role]
    set polarity [dict get $kit devices [dict get $facts device] polarity]
    switch -- [dict get $facts bias] {
        start_of_integration {
            if {$polarity ne "p"} { error "riel: role $role needs a PMOS input device" }
            return [list [dict get $kit common_mode] 0 $vdd $vdd]
        }
        balanced_point {
            if {$polarity ne "n"} { error "riel: role $role needs an NMOS loop device" }
            set level [expr {$balanced * $vdd}]
            return [list $level $level 0 0]
        }
        triode {
            if {$polarity eq "p"} { return [list 0 [expr {$vdd - 0.05}] $vdd $vdd] }
            return [list $vdd 0.05 0 0]
        }
        default { error "riel: unknown bias '[dict get $facts bias]' of role $role" }
    }
}

# Units of drain area and perimeter in a netlist of the kit
proc ::riel::characterise::geometry {kit area perimeter} {
    if {[dict get $kit suffix] eq "u"} { return [list ad ${area}p pd ${perimeter}u as ${area}p ps ${perimeter}u] }
    return [list ad $area pd $perimeter as $area ps $perimeter]
}

# Names of the operating-point quantities, by model
proc ::riel::characterise::quantities {kit} {
    if {[dict get $kit name] eq "sky130"} {
        return {gate cgg overlap cgdo junction capbd threshold vth}
    }
    return {gate cgg overlap cgdol junction cjd threshold vth}
}

# Each role at its own bias (device r), two junction devices with the
# gate at the source (j1, j2), a small-signal check of gate and drain
# capacitance (a: ac on the gate of a copy, b: ac on the drain of a copy
# of j1), and the model threshold of each device type near its threshold.
proc ::riel::characterise::capacitance_deck {kit} {
    variable oxide_side
    variable extents
    variable linear
    variable width
    set vdd [::riel::kit::supply $kit]
    set text "* riel capacitances [dict get $kit name]\n"
    append text [::riel::kit::header $kit tt 27]
    append text "Vdd vdd 0 $vdd\n"
    set prints {}
    set names [quantities $kit]
    dict for {role facts} [dict get $kit roles] {
        set device [dict get $facts device]
        lassign [bias $kit $role] gate drain source bulk
        set w [dict get $facts w]
        set l [dict get $facts l]
        append text "Vg_$role g_$role 0 $gate\nVd_$role d_$role 0 $drain\n"
        append text "Vs_$role s_$role 0 $source\nVb_$role b_$role 0 $bulk\n"
        append text [::riel::kit::instance $kit $device r$role d_$role g_$role s_$role b_$role $w $l] \n
        foreach quantity {gate overlap} {
            lappend prints "$role.$quantity" [::riel::kit::vector $kit $device r$role [dict get $names $quantity]]
        }

        # junction devices: off, drain at the role's drain voltage
        foreach extent $extents index {1 2} {
            set area [expr {$w * $extent}]
            set perimeter [expr {2 * $extent + $w}]
            append text [::riel::kit::instance $kit $device j$index$role d_$role s_$role s_$role b_$role $w $l \
                    [geometry $kit $area $perimeter]] \n
            lappend prints "$role.junction$index" [::riel::kit::vector $kit $device j$index$role [dict get $names junction]]
            lappend prints "$role.drain_overlap$index" [::riel::kit::vector $kit $device j$index$role [dict get $names overlap]]
        }

        # small-signal copies: gate and drain driven by 1 V ac
        append text "Va_$role ga_$role 0 dc $gate ac 1\n"
        append text [::riel::kit::instance $kit $device a$role d_$role ga_$role s_$role b_$role $w $l] \n
        set area [expr {$w * [lindex $extents 0]}]
        set perimeter [expr {2 * [lindex $extents 0] + $w}]
        append text "Vb2_$role db_$role 0 dc $drain ac 1\n"
        append text [::riel::kit::instance $kit $device b$role db_$role s_$role s_$role b_$role $w $l \
                [geometry $kit $area $perimeter]] \n
    }

    # model threshold at the linear-region bias, shortest length, and a
    # 10 um square device in full inversion with drain and source at
    # ground for the oxide check
    dict for {device facts} [dict get $kit devices] {
        set sign [sign $kit $device]
        append text "Vo_$device o_$device 0 [expr {$sign * $vdd}]\n"
        append text [::riel::kit::instance $kit $device o$device 0 o_$device 0 0 $oxide_side $oxide_side] \n
        lappend prints "oxide.$device" [::riel::kit::vector $kit $device o$device [dict get $names gate]]
        set l [lindex [dict get $facts lengths] 0]
        append text "Vt_$device t_$device 0 [expr {$sign * $linear}]\n"
        append text "Vtg_$device tg_$device 0 [expr {$sign * $vdd / 2.0}]\n"
        append text [::riel::kit::instance $kit $device t$device t_$device tg_$device 0 0 $width $l] \n
        lappend prints "threshold.$device" [::riel::kit::vector $kit $device t$device [dict get $names threshold]]
    }

    append text ".control\nop\n"
    set index 0
    foreach {label vector} $prints {
        append text "let value$index = $vector\necho \"@value name=$label value=\$&value$index\"\n"
        incr index
    }
    foreach {device facts} [dict get $kit devices] {
        set l [lindex [dict get $facts lengths] 0]
        append text "showmod [string range [::riel::kit::vector $kit $device t$device x] 1 end-3] : [dict get $facts oxide]\n"
    }
    append text "ac lin 1 1e6 1e6\n"
    dict for {role facts} [dict get $kit roles] {
        append text "let gate_$role = -imag(i(Va_$role)) / (2 * pi * 1e6)\n"
        append text "let drain_$role = -imag(i(Vb2_$role)) / (2 * pi * 1e6)\n"
        append text "echo \"@value name=$role.ac_gate value=\$&gate_$role\"\n"
        append text "echo \"@value name=$role.ac_drain value=\$&drain_$role\"\n"
    }
    append text "echo @done\n.endc\n.end"
    return $text
}

# Values printed by the capacitance deck, and each device's oxide
proc ::riel::characterise::capacitance_values {kit text} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match @value* $line]} continue
        if {![regexp {^@value name=(\S+) value=(\S+)$} $line -> name value]} {
            error "riel: garbled value line '$line'"
        }
        if {[dict exists $values $name]} { error "riel: value $name printed twice" }
        dict set values $name [::riel::number $value $name]
    }
    set oxides {}
    set blocks [regexp -all -inline -line {^\s*(toxe|toxo)\s+(\S+)\s*$} $text]
    set devices [dict keys [dict get $kit devices]]
    if {[llength $blocks] != 3 * [llength $devices]} {
        error "riel: the capacitance run printed [expr {[llength $blocks] / 3}] oxide thicknesses for [llength $devices] devices"
    }
    foreach device $devices {matched key value} $blocks {
        dict set oxides $device [::riel::number $value "oxide of $device"]
    }
    return [list $values $oxides]
}

# Per-area and per-length figures of each role, in fF
proc ::riel::characterise::capacitance_figures {kit values oxides} {
    variable oxide_side
    variable extents
    variable epsilon_ox
    set figures {}
    set checks {}
    dict for {role facts} [dict get $kit roles] {
        set device [dict get $facts device]
        set w [dict get $facts w]
        set l [dict get $facts l]
        foreach name {gate overlap junction1 junction2 drain_overlap1 ac_gate ac_drain} {
            if {![dict exists $values $role.$name]} { error "riel: the capacitance run printed no $role.$name" }
            set $name [expr {abs([dict get $values $role.$name])}]
        }

        # junction: solve area and perimeter terms from the two extents
        lassign $extents e1 e2
        set a1 [expr {$w * $e1}]; set p1 [expr {2 * $e1 + $w}]
        set a2 [expr {$w * $e2}]; set p2 [expr {2 * $e2 + $w}]
        set determinant [expr {$a1 * $p2 - $a2 * $p1}]
        set per_area [expr {($junction1 * $p2 - $junction2 * $p1) / $determinant}]
        set per_length [expr {($a1 * $junction2 - $a2 * $junction1) / $determinant}]
        set row [dict create device $device w $w l $l bias [bias $kit $role] \
                gate_ff_um2      [format %.4f [expr {1e15 * $gate / ($w * $l)}]] \
                overlap_ff_um    [format %.4f [expr {1e15 * $overlap / $w}]] \
                junction_ff_um2  [format %.4f [expr {1e15 * $per_area}]] \
                junction_ff_um   [format %.4f [expr {1e15 * $per_length}]]]
        dict set figures $role $row

        # second methods: ac gate current against cgg plus both
        # overlaps, ac drain current of the off device against its
        # junction plus overlap
        set oxide [dict get $oxides $device]
        dict set checks $role.gate [list [expr {1e15 * $gate}] [expr {1e15 * ($ac_gate - 2 * $overlap)}] "op cgg against ac gate current less overlaps"]
        dict set checks $role.drain [list [expr {1e15 * ($junction1 + $drain_overlap1)}] [expr {1e15 * $ac_drain}] "op junction and overlap against ac drain current"]
    }
    dict for {device oxide} $oxides {
        if {![dict exists $values oxide.$device]} { error "riel: the capacitance run printed no oxide.$device" }
        set measured [expr {1e15 * abs([dict get $values oxide.$device]) / $oxide_side ** 2}]
        set cox [expr {1e3 * $epsilon_ox / $oxide}]
        dict set checks $device.cox [list [format %.4f $measured] [format %.4f $cox] \
                "gate per um^2 of a $oxide_side um square device in inversion against Cox from the model oxide ([format %.3g $oxide] m)"]
    }
    return [list $figures $checks]
}

# --------------------------------------------------------------------------
# Whole characterisation
# --------------------------------------------------------------------------

proc ::riel::characterise::progress {label done total} {
    if {$done == $total || $done % 20 == 0} {
        puts [format "riel: %-28s %4d of %d runs" $label $done $total]
        flush stdout
    }
}

proc ::riel::characterise::run {name {jobs 2}} {
    variable pairs
    variable seeds
    variable beta_floor
    set kit [::riel::kit::get $name]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "riel: jobs must be a whole number of at least 1, not '$jobs'" }
    set ::riel::spice::jobs $jobs
    set folder [file join $::riel::root build riel $name characterise]
    file delete -force $folder
    set command "bin/riel characterise $name"
    if {$jobs != 2} { append command " --jobs $jobs" }

    # mismatch, one group per device type and area
    set mismatch {}
    set checks {}
    set device_index 0
    dict for {device facts} [dict get $kit devices] {
        set areas {}
        set area_index 0
        foreach set_name {fit second} geometries [list [dict get $kit fit_areas] [dict get $kit second_areas]] {
            foreach geometry $geometries {
                lassign $geometry w l
                set group [group $kit $device $w $l [group_seeds $device_index $area_index] $folder]
                dict set areas "$w $l" [dict merge [dict create set $set_name] $group]
                incr area_index
            }
        }
        dict set mismatch $device [mismatch_summary $kit $device $areas checks]
        incr device_index
    }

    # thresholds at every corner and crossing
    set thresholds {}
    set jobs_list {}
    dict for {case corner} [::riel::kit::cases $kit] {
        lassign $corner process temp vdd
        foreach polarity {n p} {
            set run_folder [file join $folder threshold $case $polarity]
            ::riel::spice::prepare $run_folder $kit [threshold_deck $kit $case $process $temp $vdd $polarity]
            lappend jobs_list [list $case/$polarity $run_folder "thresholds at $case ($polarity)"]
        }
    }
    ::riel::spice::pool $jobs_list [list ::riel::characterise::progress thresholds]
    dict for {case corner} [::riel::kit::cases $kit] {
        foreach polarity {n p} {
            dict for {device lengths} [threshold_read $kit $polarity [file join $folder threshold $case $polarity]] {
                dict for {l pair} $lengths { dict set thresholds $device $l $case $pair }
            }
        }
    }

    # capacitances and the model threshold at tt
    set run_folder [file join $folder capacitance]
    ::riel::spice::prepare $run_folder $kit [capacitance_deck $kit]
    set output [dict get [::riel::spice::pool [list [list capacitance $run_folder "capacitance run at tt"]] \
            [list ::riel::characterise::progress capacitances]] capacitance]
    lassign [capacitance_values $kit $output] values oxides
    lassign [capacitance_figures $kit $values $oxides] capacitance capacitance_checks
    set checks [dict merge $checks $capacitance_checks]
    dict for {device facts} [dict get $kit devices] {
        set l [lindex [dict get $facts lengths] 0]
        set extracted [lindex [dict get $thresholds $device $l tt] 0]
        dict set checks threshold.$device [list $extracted [format %.4f [expr {abs([dict get $values threshold.$device])}]] \
                "constant-current threshold at tt, L = $l, against the model's own vth"]
    }

    # every second method must agree
    dict for {check entry} $checks {
        lassign $entry first second about
        set first [format %.4g $first]
        set second [format %.4g $second]
        if {[string match *.abeta $check] && $first < $beta_floor && $second < $beta_floor} {
            dict set checks $check [list $first $second $about below]
            continue
        }
        if {![::riel::fit::agree $first $second]} {
            error "riel: $check disagrees: $first against $second ($about)"
        }
        dict set checks $check [list $first $second $about agree]
    }

    set data [dict create kit $name command $command commit [::riel::store::commit] \
            mismatch $mismatch thresholds $thresholds capacitance $capacitance \
            extremes [extremes $mismatch $thresholds] checks $checks]
    set path [file join $::riel::root kits $name characterisation.tcl]
    ::riel::store::write $path [characterisation_text $name $command $data]
    puts "riel: wrote [file join kits $name characterisation.tcl]"
    return $data
}

# Largest A_VT of the kit, and the corners of the highest and the lowest
# saturated threshold of each device type and length
proc ::riel::characterise::extremes {mismatch thresholds} {
    set coefficients {}
    dict for {device facts} $mismatch { dict set coefficients $device [dict get $facts avt_mv_um] }
    set found [dict create largest_avt [::riel::fit::extreme $coefficients max]]
    dict for {device lengths} $thresholds {
        dict for {l cases} $lengths {
            set saturated {}
            dict for {case pair} $cases { dict set saturated $case [lindex $pair 1] }
            dict set found $device $l [list highest [::riel::fit::extreme $saturated max] \
                    lowest [::riel::fit::extreme $saturated min]]
        }
    }
    return $found
}

# One group: every seed of one device type and area. Returns the pair
# sigmas and the seeds.
proc ::riel::characterise::group {kit device w l seed_list folder} {
    set jobs_list {}
    foreach seed $seed_list {
        set run_folder [file join $folder mismatch $device ${w}x$l $seed]
        ::riel::spice::prepare $run_folder $kit [mismatch_deck $kit $device $w $l $seed]
        lappend jobs_list [list $seed $run_folder "mismatch run $device W=$w L=$l seed $seed"]
    }
    ::riel::spice::pool $jobs_list [list ::riel::characterise::progress "$device ${w}x$l"]
    set thresholds {}
    set factors {}
    foreach seed $seed_list {
        lassign [differences [mismatch_read $kit $device $w $l [file join $folder mismatch $device ${w}x$l $seed]]] vt beta
        lappend thresholds {*}$vt
        lappend factors {*}$beta
    }
    return [dict create \
            pairs        [llength $thresholds] \
            seeds        [list [lindex $seed_list 0] [lindex $seed_list end]] \
            mean_dvt_mv  [format %.5f [::riel::fit::mean $thresholds]] \
            sigma_dvt_mv [format %.5f [::riel::fit::sigma $thresholds]] \
            sigma_dbeta_pct [format %.5f [::riel::fit::sigma $factors]]]
}

# Fits of one device type from its groups, with the second fit and the
# kit's documented threshold mismatch as checks
proc ::riel::characterise::mismatch_summary {kit device areas checks_name} {
    upvar $checks_name checks
    foreach set_name {fit second} {
        set vt_points {}
        set beta_points {}
        dict for {geometry group} $areas {
            if {[dict get $group set] ne $set_name} continue
            lassign $geometry w l
            set area [expr {$w * $l}]
            dict set areas $geometry avt_mv_um [format %.4f [expr {[dict get $group sigma_dvt_mv] * sqrt($area)}]]
            dict set areas $geometry abeta_pct_um [format %.4f [expr {[dict get $group sigma_dbeta_pct] * sqrt($area)}]]
            lappend vt_points [list $area [dict get $group sigma_dvt_mv] [dict get $group pairs]]
            lappend beta_points [list $area [dict get $group sigma_dbeta_pct] [dict get $group pairs]]
        }
        set least [expr {$set_name eq "fit" ? $::riel::fit::fit_areas : $::riel::fit::second_areas}]
        set fits($set_name.vt) [::riel::fit::pelgrom $vt_points $least]
        set fits($set_name.beta) [::riel::fit::pelgrom $beta_points $least]
    }
    lassign $fits(fit.vt) avt avt_low avt_high
    lassign $fits(fit.beta) abeta abeta_low abeta_high
    set documented [expr {1e3 * sqrt(2.0) * [::riel::kit::documented_sigma $kit $device]}]
    dict set checks $device.avt [list [format %.4f $avt] [format %.4f [lindex $fits(second.vt) 0]] "A_VT fit against the second fit"]
    dict set checks $device.abeta [list [format %.4f $abeta] [format %.4f [lindex $fits(second.beta) 0]] "A_beta fit against the second fit"]
    dict set checks $device.documented [list [format %.4f $avt] [format %.4f $documented] "A_VT fit against the kit's documented threshold mismatch times sqrt 2"]
    return [dict create \
            avt_mv_um           [format %.4f $avt] \
            avt_interval        [list [format %.4f $avt_low] [format %.4f $avt_high]] \
            abeta_pct_um        [format %.4f $abeta] \
            abeta_interval      [list [format %.4f $abeta_low] [format %.4f $abeta_high]] \
            second_avt_mv_um    [format %.4f [lindex $fits(second.vt) 0]] \
            second_abeta_pct_um [format %.4f [lindex $fits(second.beta) 0]] \
            documented_avt_mv_um [format %.4f $documented] \
            areas               $areas]
}

# --------------------------------------------------------------------------
# Generated file
# --------------------------------------------------------------------------

proc ::riel::characterise::characterisation_text {name command data} {
    variable pairs
    variable seeds
    variable per_square
    variable width
    set text [::riel::store::banner characterisation.tcl "$name device facts for RIEL" $command riel/characterise.tcl]
    append text "
# A_VT (mV um) and A_beta (% um) follow Eq 4.1 and Eq 4.2: sigma of the
# difference within a pair of equal devices, with the drain 50 mV from the
# source. The threshold is the gate voltage at [format %.0f [expr {$per_square * 1e9}]] nA per square, and the
# current factor is the largest transconductance over the drain voltage.
# Each area holds [expr {$pairs * $seeds}] pairs ($pairs per run, $seeds seeds) at tt and 27 C.
# Thresholds (V, magnitude) are {linear saturated} for W = $width um at each
# length, both at [format %.0f [expr {$per_square * 1e9}]] nA per square, with the drain 50 mV from the
# source and at VDDL.
# Capacitances are in fF per um^2 of gate or drain and per um of width or
# drain perimeter, at tt and 27 C, from .op at the bias {gate drain source
# bulk} of each role.

set characterisation \{
"
    append text [::riel::store::format_dict $data {
        mismatch {mismatch *} {mismatch * areas} {mismatch * areas *}
        thresholds {thresholds *} {thresholds * *}
        capacitance {capacitance *} extremes {extremes *} checks
    }]
    append text "\}\n"
    return $text
}

# The committed characterisation of a kit
proc ::riel::characterise::load {name} {
    set path [file join $::riel::root kits $name characterisation.tcl]
    return [::riel::store::load $path characterisation {kit mismatch thresholds capacitance extremes checks}]
}
