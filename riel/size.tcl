# ==========================================================================
# size.tcl  comparator sizing from the offset and time budgets
# ==========================================================================

namespace eval ::riel::size {
    # junction geometry of the budget's netlist: fingers by role and the
    # drain extent, empty while the committed views are written
    variable junctions {}

    # spec rows that the sizing reads, and the figure each must give
    variable rows {
        offset_sigma        max
        offset_sigma_top    max
        offset_sigma_bottom max
        offset_systematic   max
        decision_time       max
        metastability       max
        energy              max
    }

    # Eq 4.6 resolution time and reference input. The comparator count and
    # range are the benches' own (::riel::measure).
    variable window      2.0e-9
    variable reference   1.0e-3

    # taps of the offset rows (differential reference, V)
    variable taps {centre 0.0 top 0.375 bottom -0.375}

    # subcircuit devices: name drain gate source bulk role
    variable clock_devices {
        XI1P n1      clk     vddl vddl clock_p1
        XI1N n1      clk     vss  vss  clock_n1
        XI2P latch_r n1      vddl vddl clock_p2
        XI2N latch_r n1      vss  vss  clock_n2
    }
    variable shifter_devices {
        XMIP1 opb outp vddl vddl shift_in_p
        XMIN1 opb outp vss  vss  shift_in_n
        XMIP2 onb outn vddl vddl shift_in_p
        XMIN2 onb outn vss  vss  shift_in_n
        -
        XMDN1 s1  opb  vss  vss  dcvs_n
        XMDN2 s2  onb  vss  vss  dcvs_n
        XMDP1 s1  s2   vddh vddh dcvs_p
        XMDP2 s2  s1   vddh vddh dcvs_p
        -
        XMOP1 q   s1   vddh vddh shift_out_p
        XMON1 q   s1   vss  vss  shift_out_n
        XMOP2 qb  s2   vddh vddh shift_out_p
        XMON2 qb  s2   vss  vss  shift_out_n
    }
}

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

# Binding rows of the locked limits file: name -> dict of its keys. A row
# that the sizing needs and cannot read fails.
proc ::riel::size::spec {limits} {
    variable rows
    set found [::riel::kit::tables $limits spec]
    set spec {}
    foreach row $found {
        if {![dict exists $row name]} { error "riel: a spec row in $limits has no name" }
        dict set spec [dict get $row name] $row
    }
    foreach {name bound} $rows {
        if {![dict exists $spec $name]} { error "riel: $limits has no spec row $name" }
        if {![dict exists $spec $name $bound]} { error "riel: spec row $name in $limits has no $bound" }
        ::riel::number [dict get $spec $name $bound] "$bound of spec row $name"
    }
    foreach name {offset_sigma offset_sigma_top offset_sigma_bottom} {
        if {![dict exists $spec $name samples]
                || ![string is integer -strict [dict get $spec $name samples]]
                || [dict get $spec $name samples] < 2} {
            error "riel: spec row $name in $limits gives no sample count"
        }
    }
    return $spec
}

proc ::riel::size::settings {name} {
    set path [file join $::riel::root kits $name sizing.tcl]
    set settings [::riel::store::load $path sizing {types margin_se loop_share match_share gain_least
            input_step drain_extent devices neutral_ratio}]
    foreach key {margin_se loop_share match_share gain_least input_step drain_extent neutral_ratio} {
        ::riel::number [dict get $settings $key] "sizing setting $key"
    }
    set share [dict get $settings loop_share]
    if {$share <= 0 || $share >= 1} { error "riel: sizing setting loop_share must lie between 0 and 1, not $share" }
    dict for {role device} [dict get $settings devices] {
        foreach key {type w l} {
            if {![dict exists $device $key]} { error "riel: $path: device $role has no $key" }
        }
        if {![dict exists $settings types [dict get $device type]]} {
            error "riel: $path: device $role has type [dict get $device type], which the kit does not map"
        }
        foreach key {w l} {
            if {[::riel::number [dict get $device $key] "$key of $role"] <= 0} {
                error "riel: $path: device $role has $key [dict get $device $key]"
            }
        }
    }
    return $settings
}

# Placement template of a kit, or an empty dict where none is drawn yet
proc ::riel::size::placement {name} {
    set path [file join $::riel::root kits $name placement.tcl]
    if {![file exists $path]} { return {} }
    set child [interp create -safe]
    set status [catch {
        $child eval [read [set channel [open $path r]]][close $channel]
        set result {}
        foreach key {fingers drawn shared_lengths template} {
            dict set result $key [$child eval [list set $key]]
        }
        dict set result drawn_range [$child eval {expr {[info exists drawn_range] ? $drawn_range : {}}}]
        set result
    } result]
    interp delete $child
    if {$status} { error "riel: $path does not read: $result" }
    return $result
}

# --------------------------------------------------------------------------
# Mismatch
# --------------------------------------------------------------------------

# A_VT of a pair (mV um) at a device area, interpolated in log area
# between the characterised areas and held at the end areas. The kits'
# mismatch does not scale exactly with 1/sqrt(WL), so the figure of the
# nearest areas is used rather than the pooled fit.
proc ::riel::size::avt {characterisation device area} {
    if {![dict exists $characterisation mismatch $device areas]} {
        error "riel: the characterisation has no mismatch of $device"
    }
    set points {}
    dict for {geometry figures} [dict get $characterisation mismatch $device areas] {
        lassign $geometry w l
        lappend points [list [expr {log($w * $l)}] [::riel::number [dict get $figures avt_mv_um] "A_VT of $device $geometry"]]
    }
    set points [lsort -real -index 0 $points]
    set x [expr {log($area)}]
    if {$x <= [lindex $points 0 0]} { return [lindex $points 0 1] }
    if {$x >= [lindex $points end 0]} { return [lindex $points end 1] }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        if {$x <= $xb} { return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}] }
    }
}

# Threshold sigma (mV) of one device of a role
proc ::riel::size::device_sigma {characterisation settings role} {
    set device [dict get $settings devices $role]
    set type [dict get $settings types [dict get $device type]]
    set area [expr {[dict get $device w] * [dict get $device l]}]
    return [expr {[avt $characterisation $type $area] / sqrt(2.0) / sqrt($area)}]
}

# Input-referred sigma of the four input devices at one tap, per mV of one
# device's threshold sigma. Each device moves its side's current by its
# gm times its threshold error, and the input reaches the two signal
# devices only (MP1 and MP3).
proc ::riel::size::tap_factor {gm} {
    foreach name {XMP1 XMP2 XMP3 XMP4} {
        if {![dict exists $gm $name]} { error "riel: no gm of $name at the tap" }
        if {[dict get $gm $name] <= 0} { error "riel: gm of $name is not positive: [dict get $gm $name]" }
    }
    set sum 0.0
    foreach name {XMP1 XMP2 XMP3 XMP4} { set sum [expr {$sum + [dict get $gm $name] ** 2}] }
    return [expr {sqrt($sum) / (([dict get $gm XMP1] + [dict get $gm XMP3]) / 2.0)}]
}

# Offset prediction at one tap (mV). Each pair of stage-two devices is
# referred to the input through its own gain, measured as the output split
# for an input step over that for the same step on the device's gate.
proc ::riel::size::offset {sigmas factor gains} {
    foreach role {loop hold loop_tail} {
        if {![dict exists $gains $role] || [dict get $gains $role] <= 0} {
            error "riel: the gain to the $role devices must be positive, not '[expr {[dict exists $gains $role] ? [dict get $gains $role] : {}}]'"
        }
    }
    set input [expr {$factor * [dict get $sigmas input]}]
    set stage {}
    set squares 0.0
    foreach role {loop hold loop_tail} {
        set share [expr {sqrt(2.0) * [dict get $sigmas $role] / [dict get $gains $role]}]
        dict set stage $role $share
        set squares [expr {$squares + $share ** 2}]
    }
    set loop [expr {sqrt($squares)}]
    return [dict create input $input loop $loop total [expr {hypot($input, $loop)}] stage $stage]
}

# The prediction of each tap at its worst corner, from corner -> tap ->
# prediction, with the corner named in it
proc ::riel::size::worst_corners {predictions} {
    if {[dict size $predictions] == 0} { error "riel: no offset prediction at any corner" }
    set worst {}
    dict for {corner taps} $predictions {
        dict for {tap prediction} $taps {
            set total [::riel::number [dict get $prediction total] "offset total at $corner, tap $tap"]
            if {![dict exists $worst $tap] || $total > [dict get $worst $tap total]} {
                dict set worst $tap [dict replace $prediction corner $corner]
            }
        }
    }
    dict for {tap prediction} $worst {
        foreach corner [dict keys $predictions] {
            if {![dict exists $predictions $corner $tap]} { error "riel: no offset prediction at $corner, tap $tap" }
        }
    }
    return $worst
}

# Sigma that the block is sized for: the row less the margin for the
# sample count.
proc ::riel::size::offset_target {limit samples margin_se} {
    set standard_error [expr {1.0 / sqrt(2.0 * ($samples - 1))}]
    return [expr {$limit / (1.0 + $margin_se * $standard_error)}]
}

# Input device width at the fixed length that meets the input share at
# the worst tap, rounded up to the step
proc ::riel::size::input_width {characterisation settings factor share_mv} {
    set device [dict get $settings devices input]
    set type [dict get $settings types [dict get $device type]]
    set length [dict get $device l]
    set step [dict get $settings input_step]
    set width [dict get $device w]

    # A_VT depends on the area, so the width is found by a short fixed point
    for {set pass 0} {$pass < 20} {incr pass} {
        set area [expr {$width * $length}]
        set per_device [expr {[avt $characterisation $type $area] / sqrt(2.0)}]
        set needed [expr {($factor * $per_device / $share_mv) ** 2 / $length}]
        set next [expr {$step * ceil($needed / $step - 1e-9)}]
        if {$next == $width} { return $width }
        set width $next
    }
    error "riel: the input width does not settle (last $width um)"
}

# --------------------------------------------------------------------------
# Time budget
# --------------------------------------------------------------------------

# Eq 4.6 with the 1 mV decision time and tau: the errors per cycle, the
# ratio that must reach ln of the full-scale factor, and the highest sample
# rate of Eq 4.7 with half the period for regeneration.
proc ::riel::size::metastability {tq tau limit} {
    set comparators $::riel::measure::comparators
    set full_scale $::riel::measure::full_scale
    variable window
    variable reference
    if {$tau <= 0} { error "riel: tau must be positive, not $tau" }
    set ratio [expr {($window - $tq) / $tau}]
    set error_rate [expr {2.0 * $comparators * $reference * exp(-$ratio) / $full_scale}]
    set needed [expr {log(2.0 * $comparators * $reference / ($full_scale * $limit))}]
    set regeneration [expr {$tq + $tau * $needed}]
    return [dict create ratio $ratio needed $needed error_rate $error_rate \
            rate_msps [expr {1e-6 / (2.0 * $regeneration)}]]
}

# --------------------------------------------------------------------------
# Energy
# --------------------------------------------------------------------------

proc ::riel::size::gate_cap {caps devices role kind} {
    set device [dict get $devices $role]
    return [expr {[dict get $caps $kind gate_ff_um2] * [dict get $device w] * [dict get $device l]}]
}

proc ::riel::size::drain_cap {caps devices role kind extent} {
    set w [dict get $devices $role w]
    return [expr {[dict get $caps $kind junction_ff_um2] * $w * $extent
            + [dict get $caps $kind junction_ff_um] * 2.0 * ($w + $extent)
            + [dict get $caps $kind overlap_ff_um] * $w}]
}

# Node capacitances (fF) from the characterised capacitances per um and
# the wiring table. PMOS devices take the input role's figures and NMOS
# devices the loop role's, except the tail switch.
proc ::riel::size::node_caps {characterisation settings wiring} {
    set caps [dict get $characterisation capacitance]
    set d [dict get $settings devices]
    set x [dict get $settings drain_extent]
    foreach net {DA TAIL LATCH_R OUTP} {
        if {![dict exists $wiring nets $net]} { error "riel: the wiring table has no $net" }
        set wire($net) [dict get $wiring nets $net]
    }

    # tail: four input sources (half the gate in saturation), drains, wiring
    set tail [expr {4 * [gate_cap $caps $d input input] / 2.0 + 4 * [drain_cap $caps $d input input $x]
            + [drain_cap $caps $d tail tail $x] + $wire(TAIL)}]

    # DA: input drains, neutralisation gates, reset drain, hold and loop
    # tail gates
    set da [expr {2 * [drain_cap $caps $d input input $x] + 2 * [gate_cap $caps $d neutral input]
            + [drain_cap $caps $d reset loop $x] + [gate_cap $caps $d hold input]
            + [gate_cap $caps $d loop_tail loop] + $wire(DA)}]

    # latch_r and the first inverter's output
    set latch_r [expr {[gate_cap $caps $d tail tail] + 2 * [gate_cap $caps $d reset loop]
            + [drain_cap $caps $d clock_p2 tail $x] + [drain_cap $caps $d clock_n2 loop $x] + $wire(LATCH_R)}]
    set clock_n1 [expr {[gate_cap $caps $d clock_p2 tail] + [gate_cap $caps $d clock_n2 loop]
            + [drain_cap $caps $d clock_p1 tail $x] + [drain_cap $caps $d clock_n1 loop $x]}]

    # output: loop drain and the other loop gate, hold and pull-up drains,
    # shifter inputs
    set out [expr {[drain_cap $caps $d loop loop $x] + [gate_cap $caps $d loop loop]
            + [drain_cap $caps $d hold input $x] + [drain_cap $caps $d pullup input $x]
            + [gate_cap $caps $d shift_in_p input] + [gate_cap $caps $d shift_in_n loop] + $wire(OUTP)}]

    # shifter: VDDL inverter output, DCVS and output nodes with the 5 fF load
    set shift_low [expr {[gate_cap $caps $d dcvs_n loop] + [drain_cap $caps $d shift_in_p input $x]
            + [drain_cap $caps $d shift_in_n loop $x]}]
    set shift_high [expr {[gate_cap $caps $d shift_out_p input] + [gate_cap $caps $d shift_out_n loop]
            + 2 * [drain_cap $caps $d dcvs_n loop $x] + [drain_cap $caps $d dcvs_p input $x]
            + [drain_cap $caps $d shift_out_p input $x] + [drain_cap $caps $d shift_out_n loop $x] + 5.0}]
    return [dict create tail $tail da $da latch_r $latch_r clock_n1 $clock_n1 out $out \
            shift_low $shift_low shift_high $shift_high]
}

# Energy per decision by branch (fJ). Every node that swings is recharged
# once per cycle, the tail from where reset leaves it. Both pull-ups
# conduct from the loop start, while the loop pulls both outputs down,
# then the one on the low output alone until the end of regeneration, and
# the high output is recharged through its pull-up.
proc ::riel::size::energy {nodes vdd vddh tail_swing pullup_current loop_start split_time regeneration} {
    if {$tail_swing < 0} { error "riel: the tail swing is negative ($tail_swing V)" }
    if {$split_time < $loop_start} { error "riel: the outputs split before the loop starts" }
    set both [expr {min($split_time, $regeneration) - min($loop_start, $regeneration)}]
    set one [expr {max(0.0, $regeneration - $split_time)}]
    set static [expr {abs($pullup_current) * (2.0 * $both + $one) * $vdd * 1e15}]
    return [dict create \
            tail    [expr {([dict get $nodes tail] * $tail_swing + 2 * [dict get $nodes da] * $vdd) * $vdd}] \
            pullups [expr {$static + [dict get $nodes out] * $vdd * $vdd / 2.0}] \
            clock   [expr {([dict get $nodes latch_r] + [dict get $nodes clock_n1]) * $vdd * $vdd}] \
            hold    [expr {[dict get $nodes out] * $vdd * $vdd}] \
            shifter [expr {[dict get $nodes shift_low] * $vdd * $vdd + [dict get $nodes shift_high] * $vddh * $vddh}]]
}

# --------------------------------------------------------------------------
# Operating points of the first stage
# --------------------------------------------------------------------------

# The first stage integrating: clk low, DA and DB held at the loop start
# by sources, inputs at each tap's threshold. Prints gm of the four input
# devices and the tail level, then the current of one pull-up with its
# output held low and DA and DB at VDDL (the static current once the
# outputs have split).
proc ::riel::size::stage_deck {kit device netlist vdd vddh hold taps} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set text [insert_in_core $text [list "Vhold_da da 0 dc {vhold}" "Vhold_db db 0 dc {vhold}" "Vhold_outp outp 0 dc 0"]]
    set deck "* first stage at the loop start\n$text\n"
    append deck "Vddl vddl 0 dc $vdd\nVddh vddh 0 dc $vddh\nVclk clk 0 dc 0\n"
    append deck ".param tap=0 vhold=$hold\n"
    set common [dict get $kit common_mode]
    append deck "Vinp inp 0 dc {$common+tap/2}\nVinn inn 0 dc {$common-tap/2}\n"
    append deck "Vrfp refp 0 dc {$common+tap/2}\nVrfn refn 0 dc {$common-tap/2}\n"
    append deck "Xdut inp inn refp refn clk q qb vddl vddh 0 lg_comparator\n"
    append deck ".control\n"
    foreach {tap value} $taps {
        append deck "alterparam tap=$value\nreset\nop\n"
        foreach name {XMP1 XMP2 XMP3 XMP4} {
            append deck "let v_gm = [::riel::kit::vector $kit $device dut.xcore.[string tolower $name] gm]\n"
            append deck "echo \"@value tap=$tap name=$name value=\$&v_gm\"\n"
        }
        append deck "let v_tail = v(xdut.xcore.tail)\necho \"@value tap=$tap name=tail value=\$&v_tail\"\n"
    }

    # static pull-up current, with the outputs split and DA and DB at VDDL
    append deck "alterparam tap=0\nalterparam vhold=$vdd\nreset\nop\n"
    append deck "let v_pull = i(v.xdut.xcore.vhold_outp)\necho \"@value tap=split name=pullup value=\$&v_pull\"\n"
    append deck "echo @done\n.endc\n.end\n"
    return $deck
}

# Lines added at the end of the core subcircuit
proc ::riel::size::insert_in_core {text lines} {
    set result {}
    set inside 0
    set done 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt"} { set inside [expr {[lindex $fields 1] eq "lg_core"}] }
        if {$inside && [lindex $fields 0] eq ".ends"} {
            lappend result {*}$lines
            set inside 0
            set done 1
        }
        lappend result $line
    }
    if {!$done} { error "riel: the netlist has no subcircuit lg_core" }
    return [join $result \n]
}

# tap -> name -> value from the stage deck's output
proc ::riel::size::stage_values {text taps} {
    set values {}
    foreach line [split $text \n] {
        if {![string match @value* $line]} continue
        if {![regexp {^@value tap=(\S+) name=(\S+) value=(\S+)$} $line -> tap name value]} {
            error "riel: the first-stage run printed a line that does not read: $line"
        }
        dict set values $tap $name [::riel::number $value "$name at tap $tap"]
    }
    foreach {tap value} $taps {
        foreach name {XMP1 XMP2 XMP3 XMP4 tail} {
            if {![dict exists $values $tap $name]} { error "riel: the first-stage run printed no $name at tap $tap" }
        }
    }
    if {![dict exists $values split pullup]} { error "riel: the first-stage run printed no pull-up current" }
    return $values
}

# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

proc ::riel::size::number_text {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Columns follow the committed schematic, whose text the planted fault
# patches match.
proc ::riel::size::device_line {kit settings sizes name drain gate source bulk role {columns {5 4 7}}} {
    lassign $columns name_width drain_width gate_width
    set device [dict get $sizes $role]
    set type [dict get $settings types [dict get $device type]]
    set model [dict get $kit devices $type model]
    set suffix [dict get $kit suffix]
    set line [format "%-*s %-*s %-*s %-4s %-4s %-27s W=%-4s L=%s" $name_width $name $drain_width $drain \
            $gate_width $gate $source $bulk $model \
            [number_text [dict get $device w]]$suffix [number_text [dict get $device l]]$suffix]
    variable junctions
    if {[dict exists $junctions fingers $role]} {
        foreach {key value} [junction [dict get $device w] [dict get $junctions fingers $role] [dict get $junctions extent]] {
            append line " $key=[number_text $value]$suffix$suffix"
        }
    }
    return $line
}

# Drain and source diffusion of a device drawn as fingers that alternate
# source and drain strips, each strip the drain extent long. The committed
# schematic carries none, because LVS compares W and L, but the budget's
# netlist needs them, or its junctions are left out.
proc ::riel::size::junction {width fingers extent} {
    if {$fingers < 1} { error "riel: a device needs at least one finger, not $fingers" }
    set finger [expr {double($width) / $fingers}]
    set drains [expr {max(1, $fingers / 2)}]
    set sources [expr {$fingers + 1 - $drains}]
    return [list AD [expr {$drains * $finger * $extent}] AS [expr {$sources * $finger * $extent}] \
            PD [expr {$drains * 2.0 * ($finger + $extent)}] PS [expr {$sources * 2.0 * ($finger + $extent)}]]
}

proc ::riel::size::device_lines {kit settings sizes table {columns {5 4 7}}} {
    set lines {}
    foreach entry [split [string trim $table] \n] {
        set fields [regexp -all -inline {\S+} $entry]
        if {$fields eq "-"} { lappend lines ""; continue }
        lappend lines [device_line $kit $settings $sizes {*}$fields $columns]
    }
    return [join $lines \n]
}

proc ::riel::size::schematic {kit settings sizes command} {
    variable clock_devices
    variable shifter_devices
    set name [dict get $kit name]
    set rule "* [string repeat = 74]"
    set section "* [string repeat - 74]"
    set line [list device_line $kit $settings $sizes]
    set text "$rule\n* lg_comparator.spice  $name Lewis-Gray comparator with level shifter\n$rule\n\n"
    append text "* Generated by riel/size.tcl with '$command' from kits/$name/sizing.tcl,\n"
    append text "* kits/$name/characterisation.tcl and kits/$name/wiring.tcl. Rerun the command\n"
    append text "* rather than edit this file.\n\n"

    append text "$section\n* Clock buffer  (latch_r: two inverters)\n$section\n"
    append text ".subckt lg_clkbuf clk latch_r vddl vss\n"
    append text "[device_lines $kit $settings $sizes $clock_devices {4 7 3}]\n.ends\n\n"

    append text "$section\n* Core  (tail-switched first stage, NMOS loop with tails on DA and DB)\n$section\n"
    append text ".subckt lg_core inp inn refp refn latch_r outp outn vddl vss\n\n"
    append text "* tail switch\n[{*}$line XMPT tail latch_r vddl vddl tail]\n\n"
    append text "* input devices\n"
    foreach {device drain gate} {XMP1 da inp XMP2 da refn XMP3 db inn XMP4 db refp} {
        append text "[{*}$line $device $drain $gate tail vddl input]\n"
    }
    append text "\n* neutralisation of the input gate-drain capacitance\n"
    foreach {device node gate} {XMPN1 db inp XMPN2 db refn XMPN3 da inn XMPN4 da refp} {
        append text "[{*}$line $device $node $gate $node vddl neutral]\n"
    }
    append text "\n* integration node reset\n"
    append text "[{*}$line XMN5 da latch_r vss vss reset]\n[{*}$line XMN6 db latch_r vss vss reset]\n\n"
    append text "* output hold and release\n"
    append text "[{*}$line XMP7 outn da vddl vddl hold]\n[{*}$line XMP8 outp db vddl vddl hold]\n\n"
    append text "* The pull-ups carry the loop current once DA and DB have turned MP7 and\n"
    append text "* MP8 off, so an undecided loop keeps its common mode above the shifter's\n"
    append text "* trip point instead of discharging both outputs.\n"
    append text "[{*}$line XMPU1 outp vss vddl vddl pullup]\n[{*}$line XMPU2 outn vss vddl vddl pullup]\n\n"
    append text "* regenerative loop\n"
    append text "* Each half has its own tail, driven by its integration node. A tail starts\n"
    append text "* to conduct once its node has passed the NMOS threshold, and leaves\n"
    append text "* saturation as the node nears VDDL, so the loop regenerates only after the\n"
    append text "* first stage has given its gain. The tails are wide so that their\n"
    append text "* on-resistance does not degenerate the loop.\n"
    append text "[{*}$line XMN1 outn outp lt1 vss loop]\n[{*}$line XMN2 outp outn lt2 vss loop]\n"
    append text "[{*}$line XMN3 lt1 da vss vss loop_tail]\n[{*}$line XMN4 lt2 db vss vss loop_tail]\n.ends\n\n"

    append text "$section\n* Level shifter  (VDDL inverters, VDDH DCVS latch, VDDH output inverters)\n$section\n"
    append text "* The VDDL inverters' NMOS are [number_text [dict get $sizes shift_in_n w]] um wide so that the inverters trip low\n"
    append text "* enough to read a balanced loop as high at ff_hot.\n"
    append text ".subckt lg_shifter outp outn q qb vddl vddh vss\n"
    append text "[device_lines $kit $settings $sizes $shifter_devices]\n.ends\n\n"

    append text "$section\n* Block\n$section\n"
    append text ".subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss\n"
    append text "Xclk  clk latch_r vddl vss lg_clkbuf\n"
    append text "Xcore inp inn refp refn latch_r outp outn vddl vss lg_core\n"
    append text "Xls   outp outn q qb vddl vddh vss lg_shifter\n.ends\n"
    return $text
}

# --------------------------------------------------------------------------
# Layout parameters
# --------------------------------------------------------------------------

# The kit's placement template with the sized finger widths and lengths.
# A finger width other than the drawn one or outside the drawn range, or
# two devices that share a length variable with different lengths, stop
# the sizing.
proc ::riel::size::params {kit sizes placement command} {
    set name [dict get $kit name]
    set rule "# [string repeat = 74]"
    set text "$rule\n# params.tcl  $name sizes and placement of the Lewis-Gray comparator\n$rule\n\n"
    append text "# Generated by riel/size.tcl with '$command' from kits/$name/sizing.tcl\n"
    append text "# and kits/$name/placement.tcl. Rerun the command rather than edit this file.\n"
    if {[dict size $placement] == 0} {
        append text "\n# No placement is drawn for $name yet, so only the sizes are given (W and\n"
        append text "# L of every device of each role, in um).\n\n"
        dict for {role device} $sizes {
            append text [format "set size(%s)%s{%s %s}\n" $role [string repeat " " [expr {max(1, 14 - [string length $role])}]] \
                    [number_text [dict get $device w]] [number_text [dict get $device l]]]
        }
        return $text
    }
    set map {}
    dict for {role fingers} [dict get $placement fingers] {
        if {![dict exists $sizes $role]} { error "riel: the $name placement names $role, which is not sized" }
        set finger [expr {[dict get $sizes $role w] / double($fingers)}]
        if {[dict exists $placement drawn_range $role]} {
            lassign [dict get $placement drawn_range $role] least most
            if {$finger < $least - 1e-6 || $finger > $most + 1e-6} {
                error [format "riel: the %s placement is drawn for %s fingers of %s to %s um, the sizes need %s um (redraw kits/%s/placement.tcl)" \
                        $name $role [number_text $least] [number_text $most] [number_text $finger] $name]
            }
        } elseif {[dict exists $placement drawn $role]} {
            set drawn [dict get $placement drawn $role]
            if {abs($finger - $drawn) > 1e-6} {
                error [format "riel: the %s placement is drawn for %s fingers of %s um, the sizes need %s um (redraw kits/%s/placement.tcl)" \
                        $name $role [number_text $drawn] [number_text $finger] $name]
            }
        } else {
            error "riel: the $name placement gives no drawn finger width for $role"
        }
        lappend map @${role}_finger@ [number_text $finger] @${role}_l@ [number_text [dict get $sizes $role l]]
    }
    foreach group [dict get $placement shared_lengths] {
        set first [dict get $sizes [lindex $group 0] l]
        foreach role $group {
            if {[dict get $sizes $role l] != $first} {
                error "riel: the $name placement draws [join $group {, }] with one length, but they differ"
            }
        }
    }
    set body [string map $map [dict get $placement template]]
    if {[regexp {@\w+@} $body unfilled]} { error "riel: the $name placement leaves $unfilled unfilled" }
    append text $body
    return $text
}

# --------------------------------------------------------------------------
# Sizing run
# --------------------------------------------------------------------------

# Threshold of a device type at a length and corner, saturated (V)
proc ::riel::size::threshold {characterisation type length corner} {
    set lengths [dict get $characterisation thresholds $type]
    foreach key [dict keys $lengths] {
        if {abs($key - $length) < 1e-9} {
            if {![dict exists $lengths $key $corner]} { error "riel: no $type threshold at $corner" }
            return [lindex [dict get $lengths $key $corner] 1]
        }
    }
    error "riel: the characterisation has no $type threshold at L = $length"
}

# Operating points of the first stage at every corner: corner -> tap ->
# name -> value
proc ::riel::size::stages {kit settings sizes loop_start netlist folder corners} {
    variable taps
    set type [dict get $settings types [dict get $sizes input type]]
    set jobs {}
    foreach corner $corners {
        lassign [dict get $kit corners $corner] process temp vdd vddh
        set hold [dict get $loop_start $corner]
        set run [file join $folder stage_$corner]
        ::riel::spice::prepare $run $kit "[::riel::kit::header $kit $process $temp][stage_deck $kit $type $netlist $vdd $vddh $hold $taps]"
        lappend jobs [list $corner $run "first stage at $corner"]
    }
    set values {}
    dict for {corner text} [::riel::spice::pool $jobs] {
        dict set values $corner [stage_values $text $taps]
    }
    return $values
}

# The schematic with junction areas where the kit's models need them given
proc ::riel::size::budget_schematic {kit settings sizes command} {
    variable junctions
    if {![dict exists $settings junctions] || ![dict get $settings junctions]} {
        return [schematic $kit $settings $sizes $command]
    }
    set fingers [dict create reset 1]
    set placement [placement [dict get $kit name]]
    if {[dict size $placement] > 0} { set fingers [dict merge $fingers [dict get $placement fingers]] }
    set junctions [dict create fingers $fingers extent [dict get $settings drain_extent]]
    set code [catch {schematic $kit $settings $sizes $command} text options]
    set junctions {}
    return -options $options $text
}

# One pass: figures of a set of sizes. Returns the budget dict.
proc ::riel::size::evaluate {kit settings sizes characterisation wiring spec folder corners jobs command} {
    variable taps
    file mkdir $folder
    set netlist [file join $folder lg_comparator.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [budget_schematic $kit $settings $sizes $command]
    close $channel

    set tail_type [dict get $settings types [dict get $sizes loop_tail type]]
    set loop_start {}
    foreach corner $corners {
        dict set loop_start $corner [threshold $characterisation $tail_type [dict get $sizes loop_tail l] $corner]
    }

    set ::riel::spice::jobs $jobs
    set stage [stages $kit $settings $sizes $loop_start $netlist $folder $corners]
    set timing [::riel::budget::run $kit $netlist [dict create corners $corners folder [file join $folder budget] \
            jobs $jobs wiring [dict get $wiring nets] loop_start $loop_start taps {centre 0.0 top 0.375}]]

    # Offset at every corner, because the sigma rows name none. Each tap
    # keeps the prediction of its worst corner, which binds the budget.
    set sized $settings
    dict set sized devices $sizes
    set sigmas {}
    foreach role {input loop hold loop_tail} {
        dict set sigmas $role [device_sigma $characterisation $sized $role]
    }
    set samples [dict get $spec offset_sigma samples]
    set offset_corners {}
    foreach corner $corners {
        foreach {tap value} $taps {
            set gm {}
            foreach name {XMP1 XMP2 XMP3 XMP4} { dict set gm $name [dict get $stage $corner $tap $name] }
            set timing_tap [expr {$tap eq "bottom" ? "top" : $tap}]
            set figures [dict get $timing $corner $timing_tap]
            set row [expr {$tap eq "centre" ? "offset_sigma" : "offset_sigma_$tap"}]
            set limit [dict get $spec $row max]
            set gains [dict create loop [dict get $figures loop_gain] hold [dict get $figures hold_gain] \
                    loop_tail [dict get $figures tail_gain]]
            set factor [tap_factor $gm]
            set prediction [offset $sigmas $factor $gains]
            dict set prediction factor $factor
            dict set prediction target [offset_target $limit $samples [dict get $settings margin_se]]
            dict set prediction limit $limit
            dict set prediction corner $corner
            dict set offset_corners $corner $tap $prediction
        }
    }
    set offset [worst_corners $offset_corners]

    # capacitance match from the systematic rows at tt
    set nodes [node_caps $characterisation $sized $wiring]
    set centre [dict get $timing tt centre]
    set start [dict get $loop_start tt]
    set vdd [lindex [dict get $kit corners tt] 2]
    set systematic [dict get $spec offset_systematic max]
    set share [dict get $settings match_share]
    set da_sensitivity [expr {1e3 * $start / ([dict get $nodes da] * [dict get $centre first_gain])}]
    set drop [expr {$vdd - [dict get $centre point_outp_v]}]
    if {$drop <= 0} { error "riel: the switching point lies at or above VDDL ([dict get $centre point_outp_v] V)" }
    set out_sensitivity [expr {1e3 * $drop / ([dict get $nodes out] * [dict get $centre loop_gain])}]
    set match [dict create da_mv_per_ff $da_sensitivity out_mv_per_ff $out_sensitivity \
            da_limit_af [expr {1e3 * $share * $systematic / $da_sensitivity}] \
            out_limit_af [expr {1e3 * $share * $systematic / $out_sensitivity}]]

    # time, metastability and energy per corner
    set input_type [dict get $settings types [dict get $sizes input type]]
    set per_corner {}
    foreach corner $corners {
        lassign [dict get $kit corners $corner] process temp vdd vddh
        set worst {}
        foreach tap {centre top} {
            set figures [dict get $timing $corner $tap]
            if {$worst eq "" || [dict get $figures tq_ns] > [dict get $worst tq_ns]} { set worst $figures }
        }
        set tq [expr {[dict get $worst tq_ns] * 1e-9}]
        set tau [expr {[dict get $worst tau_ps] * 1e-12}]
        set meta [metastability $tq $tau [dict get $spec metastability max]]
        set vtp [threshold $characterisation $input_type [dict get $sizes input l] $corner]
        set swing [expr {$vdd - ([dict get $kit common_mode] + abs($vtp))}]
        set pull [dict get $stage $corner split pullup]
        set centre [dict get $timing $corner centre]
        set energy [energy $nodes $vdd $vddh $swing $pull [expr {[dict get $centre loop_start_ns] * 1e-9}] \
                [expr {[dict get $centre out100_ns] * 1e-9}] 2.0e-9]
        dict set per_corner $corner [dict create timing [dict get $timing $corner] worst $worst \
                metastability $meta energy $energy tail_swing $swing]
    }
    return [dict create sizes $sizes offset $offset offset_corners $offset_corners match $match nodes $nodes \
            corners $per_corner stage $stage]
}

# New input and neutralisation widths from the offset budget at the worst
# tap at tt, with the tap factors and gains of the pass before. The other
# corners are predicted and checked, not sized for, because at ss_cold the
# top tap's weak device is nearly cut off and the width there does not
# settle before the budget's own transients fail.
proc ::riel::size::resize {settings sizes characterisation budget} {
    if {![dict exists $budget offset_corners tt]} { error "riel: the budget has no offset prediction at tt" }
    set worst ""
    dict for {tap prediction} [dict get $budget offset_corners tt] {
        set target [dict get $prediction target]
        set loop [dict get $prediction loop]
        if {$loop >= $target} {
            error [format "riel: no feasible size: the loop's offset at the %s tap at %s (%.2f mV) fills the whole budget of %.2f mV" \
                    $tap [dict get $prediction corner] $loop $target]
        }
        set input_share [expr {min(sqrt(1.0 - [dict get $settings loop_share]) * $target, sqrt($target ** 2 - $loop ** 2))}]
        set width [input_width $characterisation [dict merge $settings [dict create devices $sizes]] \
                [dict get $prediction factor] $input_share]
        if {$worst eq "" || $width > $worst} { set worst $width }
    }
    if {[dict exists $settings input_w_max] && $worst > [dict get $settings input_w_max]} {
        error [format "riel: no feasible size: the input devices need W = %s um, above the largest of %s um" \
                [number_text $worst] [dict get $settings input_w_max]]
    }
    dict set sizes input w $worst
    dict set sizes neutral w [expr {0.02 * round($worst * [dict get $settings neutral_ratio] / 0.02)}]
    return $sizes
}

# Sizes from the specification, or with fixed set the starting sizes as
# they stand, and the views and report written only once every step has
# passed.
proc ::riel::size::run {name options} {
    set options [dict merge [dict create fixed 0 out $::riel::root report 1 corners {} jobs 2 \
            command "bin/riel size $name"] $options]
    if {![dict exists $options folder]} {
        dict set options folder [file join [dict get $options out] build riel $name]
    }
    set kit [::riel::kit::get $name]
    set spec [spec [dict get $kit limits]]
    set settings [settings $name]
    set characterisation [::riel::characterise::load $name]
    set wiring [::riel::wiring::load $name]
    set placement [placement $name]
    set measured [measured $name]
    set corners [dict get $options corners]
    if {$corners eq ""} { set corners [dict keys [dict get $kit corners]] }
    foreach corner $corners {
        if {![dict exists $kit corners $corner]} { error "riel: kit $name has no corner $corner" }
    }
    if {"tt" ni $corners} { error "riel: the sizing needs the tt corner, where the capacitance match is taken" }
    set jobs [dict get $options jobs]
    set folder [dict get $options folder]
    file delete -force $folder
    set command [dict get $options command]

    # An adopted size replaces the budget's where the benches on both kept
    # the adopted one. The budget's own sizes are still predicted for the
    # report.
    set start [dict get $settings devices]
    set first [evaluate $kit $settings $start $characterisation $wiring $spec [file join $folder start] $corners $jobs $command]
    set final $first
    set own {}
    if {![dict get $options fixed]} {
        # The tap factors and gains move with the input width, so the
        # width is resized on the figures of the last pass until it holds.
        # A width that comes back after another one is a rounding edge, and
        # the wider of the two is kept.
        set budget $first
        set seen [dict create [dict get $start input w] $first]
        set sized [resize $settings $start $characterisation $budget]
        set pass 1
        while {$sized ne [dict get $budget sizes]} {
            set width [dict get $sized input w]
            if {[dict exists $seen $width]} {
                set widest [tcl::mathfunc::max $width [dict get $budget sizes input w]]
                set budget [dict get $seen $widest]
                set sized [dict get $budget sizes]
                break
            }
            if {$pass >= 8} { error "riel: the input width does not settle in eight passes" }
            set budget [evaluate $kit $settings $sized $characterisation $wiring $spec [file join $folder pass$pass] $corners $jobs $command]
            dict set seen $width $budget
            set sized [resize $settings $start $characterisation $budget]
            incr pass
        }
        set sizes $sized
        if {[dict exists $settings adopted]} {
            dict for {role device} [dict get $settings adopted] {
                if {![dict exists $sizes $role]} { error "riel: kits/$name/sizing.tcl adopts $role, which is not sized" }
                dict set sizes $role [dict merge [dict get $sizes $role] $device]
            }
        }
        if {$sizes eq $sized} {
            set final $budget
        } else {
            if {[schematic $kit $settings $sizes $command] ne [schematic $kit $settings $start $command]} {
                set final [evaluate $kit $settings $sizes $characterisation $wiring $spec [file join $folder sized] $corners $jobs $command]
            }
            set own $budget
        }
    }

    # The written sizes must meet every offset row in the prediction. The
    # budget's own sizes do by construction, so this stops an adopted or
    # fixed size that the characterisation no longer carries.
    dict for {tap prediction} [dict get $final offset] {
        if {[dict get $prediction total] > [dict get $prediction limit]} {
            error [format "riel: no feasible size: the written sizes predict %.2f mV at the %s tap at %s, above the %g mV row" \
                    [dict get $prediction total] $tap [dict get $prediction corner] [dict get $prediction limit]]
        }
    }

    set sizes [dict get $final sizes]
    set out [dict get $options out]
    set views [list [file join $out cells $name lg_comparator.spice] [schematic $kit $settings $sizes $command] \
            [file join $out layout $name params.tcl] [params $kit $sizes $placement $command]]
    if {[dict get $options report]} {
        lappend views [file join $out doc sizing_$name.rst] \
                [report $kit $spec $settings $first $final $own $measured $command [dict get $options fixed]]
    }
    foreach {path text} $views { ::riel::store::write $path $text }
    return [dict create first $first final $final]
}

# --------------------------------------------------------------------------
# Calibration
# --------------------------------------------------------------------------

# Figures measured on the extracted layout of the sizes as they stand:
# corner -> figure -> value, from the calibration study's two generated
# files, or an empty dict where the kit has none. The extracted energy is
# split by terminals, and the level shifter's branch takes both supplies.
proc ::riel::size::measured {name} {
    set folder [file join $::riel::root study calibration]
    set nodes [file join $folder measured_$name.tcl]
    set signoff [file join $folder signoff_$name.tcl]
    if {![file exists $nodes] && ![file exists $signoff]} { return {} }
    set result {}
    dict for {corner values} [::riel::store::load $nodes measured {}] {
        dict for {key value} $values {
            switch -glob -- $key {
                energy_schematic_fj - vtn_v - threshold_uv - band_uv - tq_rise_ns - tq_fall_ns {}
                energy_fj {
                    foreach branch {tail pullups clock hold total} {
                        dict set result $corner [expr {$branch eq "total" ? "energy_fj" : "energy_${branch}_fj"}] \
                                [::riel::number [dict get $value $branch] "$corner energy $branch"]
                    }
                    dict set result $corner energy_shifter_fj [expr {[dict get $value shifter] + [dict get $value vddh]}]
                }
                default { dict set result $corner $key [::riel::number $value "$corner $key"] }
            }
        }
    }
    dict for {corner values} [::riel::store::load $signoff signoff {}] {
        dict for {key value} $values { dict set result $corner $key [::riel::number $value "$corner $key"] }
    }
    return $result
}

# Predicted against measured: rows of corner, figure, both values and
# their ratio, for every figure that both give
proc ::riel::size::calibration {predicted measured} {
    set rows {}
    dict for {corner values} $measured {
        dict for {key value} $values {
            if {![dict exists $predicted $corner $key]} continue
            if {$value == 0} { error "riel: the measured $key at $corner is zero" }
            set guess [dict get $predicted $corner $key]
            lappend rows [list $corner $key $guess $value [expr {double($guess) / $value}]]
        }
    }
    return $rows
}

# Text giving the cause of every missed figure, from the kit's committed
# list. A miss without a cause stops the report.
proc ::riel::size::causes {name rows} {
    set path [file join $::riel::root study calibration misses_$name.tcl]
    set marked {}
    foreach row $rows { if {[lindex $row end] eq "miss"} { dict set marked [lindex $row 1] 1 } }
    if {[dict size $marked] == 0} { return "" }
    if {![file exists $path]} { error "riel: the calibration misses [join [dict keys $marked] {, }] and $path gives no cause" }
    set known [::riel::store::load $path misses {}]
    set text "The causes of the misses are given below, by figure.\n\n"
    foreach key [lsort [dict keys $marked]] {
        if {![dict exists $known $key]} { error "riel: $path gives no cause for the missed $key" }
        append text "[lindex $key 0]\n    [join [wrap [dict get $known $key] 72] "\n    "]\n\n"
    }
    return $text
}

# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

proc ::riel::size::table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set text "$rule\n"
    append text [string trimright [join [lmap cell $header width $widths { format %-*s $width $cell }] "  "]]\n$rule\n
    foreach row $rows {
        append text [string trimright [join [lmap cell $row width $widths { format %-*s $width $cell }] "  "]]\n
    }
    return "$text$rule\n"
}

proc ::riel::size::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} { lappend lines $line }
    return $lines
}

proc ::riel::size::heading {text character} {
    return "$text\n[string repeat $character [string length $text]]\n\n"
}

# Figures that the report and the calibration compare, by corner
proc ::riel::size::predicted {budget} {
    set figures {}
    dict for {corner data} [dict get $budget corners] {
        set centre [dict get $data timing centre]
        set top [dict get $data timing top]
        dict set figures $corner [dict create \
                latch_ns      [dict get $centre latch_ns] \
                loop_start_ns [dict get $centre loop_start_ns] \
                out100_ns     [dict get $centre out100_ns] \
                tq_ns         [dict get $data worst tq_ns] \
                decision_ns   [dict get $data worst tq_ns] \
                regen_level_v [dict get $centre regen_level_v] \
                tau_ps        [dict get $data worst tau_ps] \
                tau_slope_ps  [dict get $data worst tau_slope_ps] \
                gain_centre   [dict get $centre loop_gain] \
                gain_top      [dict get $top loop_gain] \
                error_rate    [dict get $data metastability error_rate] \
                energy_fj     [tcl::mathop::+ {*}[dict values [dict get $data energy]]]]
        dict for {branch value} [dict get $data energy] { dict set figures $corner energy_${branch}_fj $value }
    }
    if {[dict exists $budget match]} {
        dict set figures tt da_mv_per_ff [dict get $budget match da_mv_per_ff]
        dict set figures tt out_mv_per_ff [dict get $budget match out_mv_per_ff]
    }
    if {[dict exists $budget offset_corners]} {
        dict for {corner taps} [dict get $budget offset_corners] {
            dict for {tap prediction} $taps {
                dict set figures $corner offset_${tap}_mv [dict get $prediction total]
            }
        }
    }
    return $figures
}

# What sets each time and energy row that the prediction misses
proc ::riel::size::floors {budget spec} {
    set text ""
    set corners [dict get $budget corners]
    set worst_tq ""
    set worst_ratio ""
    set worst_energy ""
    dict for {corner data} $corners {
        set worst [dict get $data worst]
        if {$worst_tq eq "" || [dict get $worst tq_ns] > [dict get [lindex $worst_tq 1] tq_ns]} { set worst_tq [list $corner $worst] }
        set ratio [dict get $data metastability ratio]
        if {$worst_ratio eq "" || $ratio < [lindex $worst_ratio 1]} { set worst_ratio [list $corner $ratio $worst] }
        set total [tcl::mathop::+ {*}[dict values [dict get $data energy]]]
        if {$worst_energy eq "" || $total > [lindex $worst_energy 1]} { set worst_energy [list $corner $total [dict get $data energy]] }
    }
    lassign $worst_tq corner worst
    if {[dict get $worst tq_ns] > [dict get $spec decision_time max]} {
        append text [format "The decision time is out of reach with these sizes at %s, where the loop starts\n" $corner]
        append text [format "only %.2f ns after the clock edge and the outputs split by 100 mV at %.2f ns.\n" \
                [dict get $corners $corner timing centre loop_start_ns] [dict get $corners $corner timing centre out100_ns]]
        append text "The integration of DA and DB up to the loop tails' threshold sets it.\n\n"
    }
    lassign $worst_ratio corner ratio worst
    set needed [dict get $corners $corner metastability needed]
    if {$ratio < $needed} {
        set tau [dict get $worst tau_ps]
        append text [format "The metastability row is out of reach at %s, where (2.0 ns - tq) / tau is %.1f\n" $corner $ratio]
        set latest [expr {2.0 - $needed * $tau * 1e-3}]
        if {$latest > 0} {
            append text [format "against %.1f. With tau at %.0f ps the 1 mV decision would have to reach q by\n" $needed $tau]
            append text [format "%.2f ns, against %.2f ns predicted.\n\n" $latest [dict get $worst tq_ns]]
        } else {
            append text [format "against %.1f. With tau at %.0f ps, %.1f tau alone exceeds the 2.0 ns window, so\n" $needed $tau $needed]
            append text [format "tau must fall below %.0f ps before any decision time can meet the row.\n\n" [expr {2000.0 / $needed}]]
        }
    }
    lassign $worst_energy corner total energy
    if {$total > [dict get $spec energy max]} {
        append text [format "The energy row is out of reach at %s (%.0f fJ against %g fJ). The tail switch\n" \
                $corner $total [dict get $spec energy max]]
        append text [format "branch takes %.0f fJ. It recharges the input devices' gate charge, whose area\n" [dict get $energy tail]]
        append text "the offset rows set, and DA and DB to VDDL every cycle, so it is a floor of\n"
        if {[dict get $energy tail] > [dict get $spec energy max]} {
            append text "this topology at these input areas that alone exceeds the row.\n\n"
        } else {
            append text [format "this topology at these input areas. The rest (%.0f fJ) is in the pull-ups, the\n" \
                    [expr {$total - [dict get $energy tail]}]]
            append text "clock buffer, the hold devices and the level shifter.\n\n"
        }
    }
    return $text
}

proc ::riel::size::report {kit spec settings first final own measured command fixed} {
    set name [dict get $kit name]
    set sizes [dict get $final sizes]
    set start [dict get $first sizes]
    set text "[heading "Sizing of the $name comparator" =]"
    append text "This report is generated by riel/size.tcl with '$command' from the locked\n"
    append text "limits file, kits/$name/sizing.tcl, kits/$name/characterisation.tcl and\n"
    append text "kits/$name/wiring.tcl. The figures are predictions on the sized schematic with\n"
    append text "the wiring table's capacitances added, not sign-off figures.\n\n"

    # sizes
    append text [heading "1. Sizes" -]
    append text "The devices of each role are listed in the following table (W and L in um).\n\n"
    set rows {}
    set budget_sizes [expr {$own ne "" ? [dict get $own sizes] : $sizes}]
    dict for {role device} $sizes {
        set type [dict get $settings types [dict get $device type]]
        set origin "setting"
        if {$role in {input neutral}} { set origin [expr {$fixed ? "fixed" : "offset budget"}] }
        if {[dict exists $settings adopted $role]} { set origin "adopted" }
        lappend rows [list $role $type [number_text [dict get $device w]] [number_text [dict get $device l]] \
                [number_text [dict get $start $role w]] [number_text [dict get $budget_sizes $role w]] $origin]
    }
    append text [table {Role Device W L "Starting W" "Budget W" "Set by"} $rows]\n
    if {[dict exists $settings adopted_reason]} {
        append text "[join [dict get $settings adopted_reason] \n]\n\n"
    }

    # offset
    set samples [dict get $spec offset_sigma samples]
    append text [heading "2. Offset budget" -]
    append text "The offset rows apply at every corner of the limits file. Each is judged on\n"
    append text [format "%d samples, whose sigma has a standard error of %.1f %%. The block is sized\n" \
            $samples [expr {100.0 / sqrt(2.0 * ($samples - 1))}]]
    append text [format "for %.1f standard errors under the row, and the loop may take %.0f %% of the\n" \
            [dict get $settings margin_se] [expr {100 * [dict get $settings loop_share]}]]
    append text "variance. Input devices follow Eq 4.3 with A_VT of their area (Eq 4.1),\n"
    append text "weighted by the gm of each device at the tap. MN1 and MN2, the hold devices\n"
    append text "MP7 and MP8 and the loop tails MN3 and MN4 are each referred through their\n"
    append text "own gain from the input, the output split for a 1 mV input over that for\n"
    append text "1 mV on the device's gate. The bottom tap takes the top tap's gains, because\n"
    append text "the block is symmetric. The input width is sized for the target at tt,\n"
    append text "and the written sizes must meet each row at every corner.\n\n"
    foreach {label budget} [list "starting sizes" $first "written sizes" $final "budget's own sizes" $own] {
        if {$budget eq "" || ($label ne "starting sizes" && $budget eq $first)} continue
        append text "The prediction with the $label is listed in the following table (mV).\n\n"
        set rows {}
        dict for {corner taps} [dict get $budget offset_corners] {
            dict for {tap prediction} $taps {
                set stage [dict get $prediction stage]
                lappend rows [list $corner $tap [format %.3f [dict get $prediction factor]] [format %.2f [dict get $prediction input]] \
                        [format %.2f [dict get $stage loop]] [format %.2f [dict get $stage hold]] [format %.2f [dict get $stage loop_tail]] \
                        [format %.2f [dict get $prediction total]] [format %.2f [dict get $prediction target]] \
                        [format %g [dict get $prediction limit]]]
            }
        }
        append text [table {Corner Tap "Tap factor" Input "MN1, MN2" "MP7, MP8" "MN3, MN4" Total Target Row} $rows]\n
    }

    # capacitance match
    set match [dict get $final match]
    append text [heading "3. Capacitance match" -]
    append text [format "An excess capacitance on DA alone is referred to the input as the loop start\n"]
    append text [format "level over the DA capacitance and the first-stage gain (%.2f mV/fF), and one\n" [dict get $match da_mv_per_ff]]
    append text [format "on OUTP as the outputs' fall from VDDL to the switching point over the output\n"]
    append text [format "capacitance and the gain to the loop (%.3f mV/fF). With %.0f %% of the systematic\nrow, DA and DB must match within " \
            [dict get $match out_mv_per_ff] [expr {100 * [dict get $settings match_share]}]]
    append text [format "%.0f aF and OUTP and OUTN within %.0f aF.\n\n" [dict get $match da_limit_af] [dict get $match out_limit_af]]

    # time budget
    append text [heading "4. Time budget" -]
    append text "Times run from clk falling through VDDL/2 at the centre tap, with a 1 mV\n"
    append text "input after a decision of the opposite sign. tq is the slower of the two\n"
    append text "taps and signs at q or qb through VDDH/2. tau is the larger of the formula\n"
    append text "C / (gm - gds - g_pullup) at the switching point and the slope of decision\n"
    append text "time against ln(input) for 1 mV, 100 uV and 10 uV. The error rate follows\n"
    append text "Eq 4.6, which needs (2.0 ns - tq) / tau of at least the value in the last\n"
    append text "column but one, and the rate is the highest sample rate of Eq 4.7.\n\n"
    set rows {}
    dict for {corner data} [dict get $final corners] {
        set centre [dict get $data timing centre]
        set worst [dict get $data worst]
        set meta [dict get $data metastability]
        lappend rows [list $corner [format %.3f [dict get $centre latch_ns]] [format %.3f [dict get $centre loop_start_ns]] \
                [format %.3f [dict get $centre out100_ns]] [format %.3f [dict get $worst tq_ns]] \
                [format %.0f [dict get $worst tau_point_ps]] [format %.0f [dict get $worst tau_slope_ps]] \
                [format %.1f [dict get $meta ratio]] [format %.1f [dict get $meta needed]] \
                [format %.2e [dict get $meta error_rate]] [format %.0f [dict get $meta rate_msps]]]
    }
    append text [table {Corner "latch_r ns" "Loop start ns" "100 mV ns" "tq ns" "tau point ps" "tau slope ps" Ratio Needed "Errors/cycle" "MS/s"} $rows]\n
    append text "The gains from the input at each corner are listed in the following table:\n"
    append text "to DA - DB at the loop start, and to the gates of MN1, MP7 and MN3 as the\n"
    append text [format "output split over that of a gate step. The gain to the loop (MN1) must reach\n%g at ss_cold and at the top tap.\n\n" [dict get $settings gain_least]]
    set rows {}
    dict for {corner data} [dict get $final corners] {
        foreach tap {centre top} {
            set figures [dict get $data timing $tap]
            lappend rows [list $corner $tap [format %.2f [dict get $figures first_gain]] [format %.1f [dict get $figures loop_gain]] \
                    [format %.1f [dict get $figures hold_gain]] [format %.2f [dict get $figures tail_gain]]]
        }
    }
    append text [table {Corner Tap "DA - DB" "MN1 gate" "MP7 gate" "MN3 gate"} $rows]\n

    # energy
    append text [heading "5. Energy" -]
    append text "The energy per decision is the switched charge of every node times its\n"
    append text "supply. Both pull-ups conduct from the loop start to the 100 mV split, and\n"
    append text "the one on the low output to the end of regeneration, at the current of the\n"
    append text "first-stage operating point with the outputs split. The high output is\n"
    append text "recharged through its pull-up, from half of VDDL. The figures are listed by\n"
    append text "branch in the following table (fJ).\n\n"
    set rows {}
    dict for {corner data} [dict get $final corners] {
        set energy [dict get $data energy]
        lappend rows [list $corner {*}[lmap branch {tail pullups clock hold shifter} { format %.0f [dict get $energy $branch] }] \
                [format %.0f [tcl::mathop::+ {*}[dict values $energy]]]]
    }
    append text [table {Corner "Tail switch" Pull-ups "Clock buffer" Hold "Level shifter" Total} $rows]\n
    set nodes [dict get $final nodes]
    append text [format "The node capacitances behind it are %.0f fF on the tail, %.0f fF on DA, %.0f fF\n" \
            [dict get $nodes tail] [dict get $nodes da] [dict get $nodes latch_r]]
    append text [format "on latch_r and %.0f fF on OUTP.\n\n" [dict get $nodes out]]

    # rows
    append text [heading "6. Rows against the prediction" -]
    append text "Each row that the sizing predicts is listed in the following table with its\n"
    append text "worst corner.\n\n"
    set rows {}
    set worst_offset ""
    dict for {tap prediction} [dict get $final offset] {
        if {$worst_offset eq "" || [dict get $prediction total] > [dict get $worst_offset total]} {
            set worst_offset [dict replace $prediction tap $tap]
        }
    }
    set where "[dict get $worst_offset corner], [dict get $worst_offset tap]"
    set total [dict get $worst_offset total]
    lappend rows [list offset_sigma $where [format "%.2f mV" $total] "[dict get $spec offset_sigma max] mV" \
            [expr {$total <= [dict get $spec offset_sigma max] ? "met" : "not met"}]]
    lappend rows [list "offset target" $where [format "%.2f mV" $total] \
            [format "%.2f mV" [dict get $worst_offset target]] [expr {$total <= [dict get $worst_offset target] ? "met" : "not met"}]]
    foreach {row key unit scale} {decision_time tq_ns ns 1 metastability error_rate errors/cycle 1 energy energy_fj fJ 1} {
        set worst ""
        dict for {corner figures} [predicted $final] {
            if {![dict exists $figures $key]} continue
            if {$worst eq "" || [dict get $figures $key] > [lindex $worst 1]} { set worst [list $corner [dict get $figures $key]] }
        }
        set limit [dict get $spec $row max]
        lappend rows [list $row [lindex $worst 0] "[format %.3g [lindex $worst 1]] $unit" "$limit $unit" \
                [expr {[lindex $worst 1] <= $limit ? "met" : "not met"}]]
    }
    set least ""
    dict for {corner data} [dict get $final corners] {
        foreach tap {centre top} {
            if {$corner ne "ss_cold" && $tap ne "top"} continue
            set gain [dict get $data timing $tap loop_gain]
            if {$least eq "" || $gain < [lindex $least 1]} { set least [list "$corner, $tap" $gain] }
        }
    }
    if {$least ne ""} {
        lappend rows [list "gain to the loop" [lindex $least 0] [format %.1f [lindex $least 1]] \
                "[dict get $settings gain_least] least" [expr {[lindex $least 1] >= [dict get $settings gain_least] ? "met" : "not met"}]]
    }
    append text [table {Row Where Predicted Limit Verdict} $rows]\n
    append text [floors $final $spec]

    # calibration
    if {[dict size $measured] > 0} {
        append text [heading "7. Calibration" -]
        append text "The prediction for the sizes as they stand is set beside the figures\n"
        append text "measured on the extracted layout in the following table. A prediction that\n"
        append text "misses by more than 25 % is marked.\n\n"
        set rows {}
        foreach row [calibration [predicted $first] $measured] {
            lassign $row corner key guess value ratio
            lappend rows [list $corner $key [format %.4g $guess] [format %.4g $value] [format %.2f $ratio] \
                    [expr {abs($ratio - 1.0) > 0.25 ? "miss" : ""}]]
        }
        append text [table {Corner Figure Predicted Measured Ratio Mark} $rows]\n
        append text [causes $name $rows]
    }

    # sign-off of both drawn blocks
    set folder [file join $::riel::root study calibration]
    set drawn [file join $folder signoff_$name.tcl]
    set budget_drawn [file join $folder signoff_${name}_budget.tcl]
    if {[file exists $drawn] && [file exists $budget_drawn]} {
        set left [::riel::store::load $drawn signoff {}]
        set right [::riel::store::load $budget_drawn signoff {}]
        append text [heading "8. Sign-off of the starting and the budget's sizes" -]
        append text "Both sets of sizes were drawn, extracted and run through sign-off. The\n"
        append text "figures of the two runs are listed in the following table\n"
        append text "(study/calibration/signoff_$name.tcl and signoff_${name}_budget.tcl).\n\n"
        set rows {}
        dict for {corner values} $left {
            dict for {key value} $values {
                if {![dict exists $right $corner $key]} continue
                lappend rows [list $corner $key [format %.4g $value] [format %.4g [dict get $right $corner $key]]]
            }
        }
        append text [table {Corner Figure "Starting sizes" "Budget's sizes"} $rows]\n
    }
    return $text
}
