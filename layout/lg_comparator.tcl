# ==========================================================================
# lg_comparator.tcl  Magic layout of the Lewis-Gray comparator
# ==========================================================================

set kit         $env(KIT)
set output_path [file normalize $env(OUT)]
source [file join [file dirname [file normalize [info script]]] $kit params.tcl]

snap internal
drc off
load lg_comparator -silent
box values 0 0 0 0

# --------------------------------------------------------------------------
# Drawing primitives
# --------------------------------------------------------------------------

# Every edge lands on the 5 nm grid, rounded away from zero so that mirrored
# shapes stay mirrored.
proc microns {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [microns $x1]um [microns $y1]um [microns $x2]um [microns $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc horizontal_wire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vertical_wire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# A flat via keeps its pads as tall as the cut, for gate contacts that sit
# close above or below a strip end.
proc via {level x y {flat 0}} {
    global via
    lassign $via($level) cut below above
    set metals {m1 m2 m3 m4}
    set half_cut [expr {$cut / 2.0}]
    foreach metal [lrange $metals [expr {$level - 1}] $level] size [list $below $above] {
        set half [expr {$size / 2.0}]
        set half_y [expr {$flat ? $half_cut : $half}]
        rect $metal [expr {$x - $half}] [expr {$y - $half_y}] [expr {$x + $half}] [expr {$y + $half_y}]
    }
    square via$level $x $y $half_cut
}

proc via12 {x y} {
    via 1 $x $y
    via 2 $x $y
}

proc label_on {text layer x y} {
    box values [microns $x]um [microns $y]um [microns $x]um [microns $y]um
    label $text c $layer
}

# --------------------------------------------------------------------------
# Taps
# --------------------------------------------------------------------------

# One straight tap from (x1, y1) to (x2, y2), strapped in local interconnect
# and metal1.
proc tap_stripe {type x1 y1 x2 y2} {
    global layer tap_width tap_cut strip_half
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set diff_half [expr {$tap_width / 2.0}]
    set cut_half  [expr {$tap_cut / 2.0}]
    rect $layer(${type}tap) [expr {$x1 - $diff_half}] [expr {$y1 - $diff_half}] [expr {$x2 + $diff_half}] [expr {$y2 + $diff_half}]
    foreach cut [list $layer(${type}tap_cut) $layer(local_cut)] {
        rect $cut [expr {$x1 - $cut_half}] [expr {$y1 - $cut_half}] [expr {$x2 + $cut_half}] [expr {$y2 + $cut_half}]
    }
    set along [expr {$y1 == $y2}]
    set end   [expr {2 * $cut_half}]
    set local_x [expr {$along ? $end : $cut_half}]
    set local_y [expr {$along ? $cut_half : $end}]
    rect $layer(local) [expr {$x1 - $local_x}] [expr {$y1 - $local_y}] [expr {$x2 + $local_x}] [expr {$y2 + $local_y}]
    set end   [expr {$strip_half + 0.03}]
    set metal_x [expr {$along ? $end : $strip_half}]
    set metal_y [expr {$along ? $strip_half : $end}]
    rect m1 [expr {$x1 - $metal_x}] [expr {$y1 - $metal_y}] [expr {$x2 + $metal_x}] [expr {$y2 + $metal_y}]
}

proc tap_ring {type half_x y_bottom y_top} {
    tap_stripe $type -$half_x $y_top $half_x $y_top
    tap_stripe $type -$half_x $y_bottom $half_x $y_bottom
    tap_stripe $type -$half_x $y_bottom -$half_x $y_top
    tap_stripe $type $half_x $y_bottom $half_x $y_top
}

# --------------------------------------------------------------------------
# Devices from the kit's generator
# --------------------------------------------------------------------------

array set unit_cells {}

# One generated device centred on (x, y), with gate contacts on the top
# and/or bottom, and mirrored left to right where asked.
proc device {kind w l fingers x y {top 1} {bottom 1} {mirror 0}} {
    global model generator unit_cells pad_offset pad_half gate_extension
    set key [list $kind $w $l $fingers $top $bottom]
    if {![info exists unit_cells($key)]} {
        set unit_cells($key) [magic::gencell_makecell ${generator}::$model($kind) \
            w $w l $l nf $fingers m 1 guard 0 topc $top botc $bottom]
    }

    # The generator centres its bounding box, so a device with one row of
    # gate contacts comes out off centre.  Shift it back onto (x, y).
    set reach_top    [expr {$top ? $pad_offset($kind) + $pad_half : $gate_extension}]
    set reach_bottom [expr {$bottom ? $pad_offset($kind) + $pad_half : $gate_extension}]
    set shift [expr {round(($reach_top - $reach_bottom) / 2.0 / 0.005) * 0.005}]
    box values 0 0 0 0
    set orientation [expr {$mirror ? "h" : ""}]
    getcell $unit_cells($key) {*}$orientation child 0 0 parent [microns $x]um [microns [expr {$y + $shift}]]um
}

# Contact strip k of a device centred on x, counted from the left.
proc strip_x {l fingers x k} {
    global contact_pitch
    return [expr {$x + ($k - $fingers / 2.0) * ($l + $contact_pitch)}]
}

proc gate_x {l fingers x k} {
    global contact_pitch
    return [expr {$x + ($k + 0.5 - $fingers / 2.0) * ($l + $contact_pitch)}]
}

proc pad_y {kind w y side} {
    global pad_offset
    return [expr {$y + $side * ($w / 2.0 + $pad_offset($kind))}]
}

# Half width of the metal1 bar that joins the gate contacts of a device.
proc bar_reach {l fingers} {
    return [expr {[gate_x $l $fingers 0 [expr {$fingers - 1}]] + 0.155}]
}

# A contact strip carried on in metal1 past its diffusion, up to a rail.
proc strip_to {x y_end y_rail} {
    global strip_half
    rect m1 [expr {$x - $strip_half}] $y_end [expr {$x + $strip_half}] $y_rail
}

# A metal1 riser from a gate contact to a track, wide enough for its via.
proc riser {x y_pad y_track outward} {
    rect m1 [expr {$x - 0.13}] $y_pad [expr {$x + 0.13}] [expr {$y_track + $outward * 0.19}]
}

# --------------------------------------------------------------------------
# Input array
# --------------------------------------------------------------------------

set pitch       [expr {$input_l + $contact_pitch}]
set fingers     [llength [lindex $input_pattern 0]]
set gate_net    [dict create a inp b refn c inn d refp]
set side_of     [dict create a A b A c B d B]
set drain_of    [dict create A da B db]
set other_drain [dict create A db B da]
set line_x      [dict create {*}$gate_line_x]
set line_track  [dict create {*}$neutral_track]

proc finger_x {f} {
    global pitch fingers
    return [expr {($f - ($fingers - 1) / 2.0) * $pitch}]
}

proc terminal_x {k} {
    global pitch fingers
    return [expr {($k - $fingers / 2.0) * $pitch}]
}

set half_w    [expr {$input_w / 2.0}]
set array_pad [expr {$half_w + $pad_offset(plvt)}]
set row_edge  [finger_x [expr {$fingers - 1}]]
set dummy_x   [expr {$row_edge + $end_dummy_gap * $pitch}]
set reach     [terminal_x [expr {$fingers - 1}]]

# Gate tracks reach the metal4 input lines even on a narrow array.
set track_reach $row_edge
foreach {net x} $gate_line_x {
    set track_reach [expr {max($track_reach, abs($x))}]
}
set tail_x    {}
for {set k 0} {$k <= $fingers} {incr k 2} {lappend tail_x [terminal_x $k]}

foreach pattern $input_pattern row {0 1} {
    set outward [expr {$row == 0 ? 1 : -1}]
    set y_row   [expr {$outward * $row_pitch / 2.0}]
    set y_pad   [expr {$y_row + $outward * $array_pad}]
    set level_y [dict create]
    foreach {name value} [list outer $level_outer inner $level_inner tail $level_tail] {
        dict set level_y $name [expr {$y_row + $outward * $value * $half_w}]
    }

    # unit fingers, and an end dummy tied to the ring on each side
    for {set f 0} {$f < $fingers} {incr f} {
        device plvt $input_w $input_l 1 [finger_x $f] $y_row
    }
    foreach sign {-1 1} {
        set x [expr {$sign * $dummy_x}]
        device plvt $input_w $input_l 1 $x $y_row
        set x_inner_strip [expr {$x - $sign * $pitch / 2.0}]
        rect m1 [expr {$x_inner_strip - $sign * $strip_half}] [expr {$y_row + $outward * ($half_w - 0.2)}] \
            [expr {$sign * $ring_x}] [expr {$y_pad + $outward * $strip_half}]
    }

    # tail strips joined in metal2, up the centre column
    set y_tail [dict get $level_y tail]
    foreach x $tail_x {
        via 1 $x $y_tail
    }
    horizontal_wire m2 $y_tail [lindex $tail_x 0] [lindex $tail_x end]
    via 2 0 $y_tail

    # Drains: the top row carries da on its outer level and db on its inner
    # one, the bottom row the other way round.  Each track spans every drain
    # strip, so the two nets never cross inside the array.
    set level_of [dict create da [expr {$row == 0 ? "outer" : "inner"}] \
                              db [expr {$row == 0 ? "inner" : "outer"}]]
    for {set k 1} {$k < $fingers} {incr k 2} {
        set left  [dict get $side_of [lindex $pattern [expr {$k - 1}]]]
        set right [dict get $side_of [lindex $pattern $k]]
        if {$left ne $right} {
            error "fingers [expr {$k - 1}] and $k of row $row share a drain across sides"
        }
        set net [dict get $drain_of $left]
        via 1 [terminal_x $k] [dict get $level_y [dict get $level_of $net]]
    }
    set y_da [dict get $level_y [dict get $level_of da]]
    set y_db [dict get $level_y [dict get $level_of db]]
    horizontal_wire m2 $y_da -$column_drain $reach
    horizontal_wire m2 $y_db -$reach $column_drain
    via 2 -$column_drain $y_da
    via 2 $column_drain $y_db

    # Gates onto four tracks past the pads, each dropping to its metal4 line.
    # The second row takes the tracks in the mirrored order and every track
    # spans the whole row, so each input sees the same wiring as its partner.
    set track 0
    foreach letter [lindex $gate_track_order $row] {
        set net [dict get $gate_net $letter]
        set y_track [expr {$y_pad + $outward * $track * $gate_track_pitch}]
        for {set f 0} {$f < $fingers} {incr f} {
            if {[lindex $pattern $f] ne $letter} continue
            set x [finger_x $f]
            if {$track > 0} {riser $x $y_pad $y_track $outward}
            via 1 $x $y_track
        }
        horizontal_wire m2 $y_track -$track_reach $track_reach
        via 2 [dict get $line_x $net] $y_track
        via 3 [dict get $line_x $net] $y_track
        incr track
    }
}

# dummy rows, gate, source and drain all on the ring
foreach outward {1 -1} {
    set y [expr {$outward * $dummy_row_y}]
    device plvt $dummy_row_w $input_l $dummy_row_fingers 0 $y [expr {$outward > 0}] [expr {$outward < 0}]
    set edge [expr {$y + $outward * ($dummy_row_w / 2.0 - 0.2)}]
    set pad  [pad_y plvt $dummy_row_w $y $outward]
    rect m1 -$ring_x $edge $ring_x [expr {$pad + $outward * $strip_half}]
}

# neutralisation rows, one island per side on the far side's drain
foreach outward {1 -1} {
    set y     [expr {$outward * $neutral_y}]
    set y_pad [pad_y plvt $neutral_w $y $outward]
    foreach sign {-1 1} half {0 2} {
        set x_island [expr {$sign * $neutral_x}]
        device plvt $neutral_w $input_l 2 $x_island $y [expr {$outward > 0}] [expr {$outward < 0}]
        for {set k 0} {$k <= 2} {incr k} {
            via 1 [strip_x $input_l 2 $x_island $k] $y
        }
        set x_column [expr {$sign * $column_drain}]
        horizontal_wire m2 $y [strip_x $input_l 2 $x_island [expr {$sign < 0 ? 2 : 0}]] $x_column
        via 2 $x_column $y
        for {set k 0} {$k < 2} {incr k} {
            set net [dict get $gate_net [lindex $neutral_pattern [expr {$half + $k}]]]
            set x [gate_x $input_l 2 $x_island $k]
            set track [dict get $line_track $net]
            set y_track [expr {$y_pad + $outward * $track * $gate_track_pitch}]
            if {$track > 0} {riser $x $y_pad $y_track $outward}
            via 1 $x $y_track
            horizontal_wire m2 $y_track $x [dict get $line_x $net]
            via 2 [dict get $line_x $net] $y_track
            via 3 [dict get $line_x $net] $y_track
        }
    }
}

# guard ring, input lines and tail columns
tap_ring n $ring_x -$ring_y $ring_y
set gate_reach [expr {$neutral_y + $neutral_w / 2.0 + $pad_offset(plvt) + $gate_track_pitch}]
dict for {net x} $line_x {
    vertical_wire m4 $x -$gate_reach $gate_reach 0.4
    label_on $net metal4 $x 0
}
vertical_wire m3 0 [expr {-$row_pitch / 2.0 - $level_tail * $half_w}] $tail_bus_y 0.4

# --------------------------------------------------------------------------
# Tail switch
# --------------------------------------------------------------------------

device plvt $tail_w $tail_l $tail_fingers 0 $tail_y 1 0
for {set k 0} {$k <= $tail_fingers} {incr k} {
    via 1 [strip_x $tail_l $tail_fingers 0 $k] [expr {$k % 2 ? $vddl_bus_y : $tail_bus_y}]
}
set tail_reach [strip_x $tail_l $tail_fingers 0 0]
horizontal_wire m2 $tail_bus_y $tail_reach [expr {-$tail_reach}] 0.4
via 2 0 $tail_bus_y
horizontal_wire m2 $vddl_bus_y -$column_vddl $column_vddl 0.4
set tail_pad  [pad_y plvt $tail_w $tail_y 1]
set tail_bar  [bar_reach $tail_l $tail_fingers]
horizontal_wire m1 $tail_pad -$tail_bar $tail_bar 0.23
via 1 0 $tail_pad

# ring to both vddl buses
foreach sign {-1 1} {
    set x [expr {$sign * $ring_link_x}]
    via 1 $x $ring_y
    vertical_wire m2 $x $ring_y $vddl_bus_y 0.3
}
via 1 0 -$ring_y
vertical_wire m2 0 -$ring_y $hold_vddl_y 0.3

# --------------------------------------------------------------------------
# Clock buffer  (PMOS on the vddl tap, NMOS under the vss rail)
# --------------------------------------------------------------------------

tap_stripe n -$clock_tap_reach $clock_tap_y $clock_tap_reach $clock_tap_y
tap_stripe p -$clock_tap_reach $clock_vss_y $clock_tap_reach $clock_vss_y
foreach sign {-1 1} {
    set x [expr {$sign * ($clock_tap_reach - 0.5)}]
    via 1 $x $clock_tap_y
    vertical_wire m2 $x $clock_tap_y $vddl_bus_y 0.3
}
foreach x [list -$vss_line_x $vss_line_x] {
    via12 $x $clock_vss_y
    via 3 $x $clock_vss_y
}

set stage_in  [dict create]
set stage_out [dict create]
foreach {stage x p_w p_fingers n_w n_units} $clock_stages {
    set pl    $clock_l(p)
    set nl    $clock_l(n)
    set y_n   [expr {$clock_n_bottom + $n_w / 2.0}]
    set x_out [expr {$x + $clock_out_offset}]
    set p_pad [pad_y plvt $p_w $clock_p_y 1]
    set n_pad [pad_y n $n_w $y_n -1]
    set y_in  [expr {round(($p_pad + $n_pad) * 100) / 200.0}]

    # PMOS, gates barred together and taken to the input via
    device plvt $p_w $pl $p_fingers $x $clock_p_y 1 0
    if {$p_fingers > 1} {
        set bar [bar_reach $pl $p_fingers]
        horizontal_wire m1 $p_pad [expr {$x - $bar}] [expr {$x + $bar}] 0.23
    }
    rect m1 [expr {$x - 0.16}] [expr {$p_pad - 0.115}] [expr {$x + 0.16}] $y_in
    via 1 $x $y_in

    # PMOS sources down to the vddl tap, drains joined in metal2
    set y_drain [expr {$clock_p_y - 0.45}]
    set drains  {}
    for {set k 0} {$k <= $p_fingers} {incr k} {
        set xs [strip_x $pl $p_fingers $x $k]
        if {($p_fingers == 1 && $k == 0) || ($p_fingers > 1 && $k % 2 == 1)} {
            strip_to $xs [expr {$clock_p_y - $p_w / 2.0}] $clock_tap_y
        } else {
            via 1 $xs $y_drain
            lappend drains $xs
        }
    }
    horizontal_wire m2 $y_drain [lindex $drains 0] [tcl::mathfunc::max $x_out {*}$drains]

    # NMOS units, sources up to the vss rail, drains towards the stage centre
    set drains {}
    for {set j 0} {$j < $n_units} {incr j} {
        set xu [expr {$x + ($j - ($n_units - 1) / 2.0) * $clock_n_pitch}]
        device n $n_w $nl 1 $xu $y_n 0 1
        rect m1 [expr {$xu - 0.16}] [expr {$p_pad - 0.115}] [expr {$xu + 0.16}] [expr {$n_pad + 0.115}]
        set inward [expr {$xu > $x + 0.01 ? -1 : 1}]
        set x_drain [expr {$xu + $inward * ($nl / 2.0 + 0.145)}]
        strip_to [expr {$xu - $inward * ($nl / 2.0 + 0.145)}] [expr {$clock_n_bottom + $n_w}] $clock_vss_y
        via 1 $x_drain $y_n
        lappend drains $x_drain
    }
    horizontal_wire m2 $y_n [tcl::mathfunc::min $x_out {*}$drains] [tcl::mathfunc::max $x_out {*}$drains]
    vertical_wire m2 $x_out $y_drain $y_n 0.2
    dict set stage_in $stage [list $x $y_in]
    dict set stage_out $stage [list $x_out $y_drain]
}

# clk into the first stage, n1 on metal3 to the second
lassign [dict get $stage_in I1] x y
horizontal_wire m2 $y [expr {$x - 1.2}] $x
label_on clk metal2 [expr {$x - 1.2}] $y

lassign [dict get $stage_out I1] x_out y_drain
via 2 $x_out $y
lassign [dict get $stage_in I2] x y
via 2 $x $y
horizontal_wire m3 $y $x_out $x 0.4

# latch_r to the tail switch gate and its metal4 line
lassign [dict get $stage_out I2] x_out y_drain
vertical_wire m2 $x_out $y_drain $latch_r_y 0.2
horizontal_wire m2 $latch_r_y $x_out 0
vertical_wire m2 0 $tail_pad $latch_r_y 0.2
via 2 $latch_r_x $latch_r_y
via 3 $latch_r_x $latch_r_y

# --------------------------------------------------------------------------
# Output pair and pull-ups
# --------------------------------------------------------------------------

set hold_pad      [pad_y plvt $hold_w $hold_y 1]
set pullup_y      [expr {$hold_y - $hold_w / 2.0 + $pullup_w / 2.0}]
set pullup_offset [expr {$pullup_l / 2.0 + 0.145}]
set loop_ring_top [expr {$loop_y + $loop_ring_y}]
set hold_bar      [expr {[bar_reach $hold_l $hold_fingers] + 0.045}]
horizontal_wire m2 $hold_vddl_y -$column_vddl $column_vddl 0.4
foreach sign {-1 1} {
    set x0 [expr {$sign * $hold_x}]
    device plvt $hold_w $hold_l $hold_fingers $x0 $hold_y 1 0
    for {set k 0} {$k <= $hold_fingers} {incr k} {
        via 1 [strip_x $hold_l $hold_fingers $x0 $k] [expr {$k % 2 ? $hold_vddl_y : $hold_out_y}]
    }
    horizontal_wire m1 $hold_pad [expr {$x0 - $hold_bar}] [expr {$x0 + $hold_bar}] 0.23
    via 1 $x0 $hold_pad
    horizontal_wire m2 $hold_pad [expr {$sign * $column_drain}] $x0
    via 2 [expr {$sign * $column_drain}] $hold_pad

    # pull-up, gate on vss at the loop ring, drain outward
    set x_pullup [expr {$sign * $pullup_x}]
    device plvt $pullup_w $pullup_l 1 $x_pullup $pullup_y 0 1
    set x_source [expr {$x_pullup - $sign * $pullup_offset}]
    via 1 [expr {$x_pullup + $sign * $pullup_offset}] $hold_out_y
    strip_to $x_source [expr {$pullup_y + $pullup_w / 2.0}] $hold_vddl_y
    via 1 $x_source $hold_vddl_y
    rect m1 [expr {$x_pullup - 0.13}] $loop_ring_top [expr {$x_pullup + 0.13}] [pad_y plvt $pullup_w $pullup_y -1]

    set x_out   [expr {$sign * $out_column}]
    set x_inner [strip_x $hold_l $hold_fingers $x0 [expr {$sign < 0 ? $hold_fingers : 0}]]
    horizontal_wire m2 $hold_out_y $x_out $x_inner
    via 2 $x_out $hold_out_y
}

# --------------------------------------------------------------------------
# Reset, loop and its ring
# --------------------------------------------------------------------------

set loop_pitch   [expr {$loop_l + $contact_pitch}]
set loop_pad     [expr {$loop_w / 2.0 + $pad_offset(n)}]
set reset_offset [expr {$reset_l / 2.0 + 0.145}]
set reset_pad    [expr {$reset_w / 2.0 + $pad_offset(n)}]
set loop_bottom  [expr {$loop_y - $loop_ring_y}]
set reset_reach  [expr {$reset_x + 0.6}]
tap_ring p $loop_ring_x $loop_bottom $loop_ring_top
tap_stripe p -$reset_reach $loop_ring_top $reset_reach $loop_ring_top

# vss: metal4 from the clock buffer rail, metal3 down to the shifter rail
foreach sign {-1 1} {
    set x [expr {$sign * $vss_line_x}]
    via12 $x $loop_ring_top
    via 3 $x $loop_ring_top
    vertical_wire m4 $x $loop_ring_top $clock_vss_y 0.4
    set x [expr {$sign * $vss_drop_x}]
    via12 $x $loop_bottom
    via12 $x $shift_vss_y
    vertical_wire m3 $x $loop_bottom $shift_vss_y 0.4
}

# Loop tails: one row under the ring. Short gates get their contacts on
# both sides in turn, so a metal1 bar joins each side's contacts and both
# bars drop onto the DA or DB column. Sources are joined in metal2 and go
# to the vss drop, drains are joined in metal2 onto lt1 or lt2.
set tail_row_y   [expr {$loop_bottom - $tap_width / 2.0 - $loop_tail_gap - $loop_tail_w / 2.0}]
set tail_row_top [pad_y n $loop_tail_w $tail_row_y 1]
set tail_row_pad [pad_y n $loop_tail_w $tail_row_y -1]
set tail_row_bar [bar_reach $loop_tail_l $loop_tail_fingers]
set tail_source_y [expr {$tail_row_y + $loop_tail_w / 4.0}]
set tail_drain_y  [expr {$tail_row_y - $loop_tail_w / 4.0}]
tap_stripe p -$loop_tap_x $loop_bottom $loop_tap_x $loop_bottom

foreach sign {-1 1} {
    set x0 [expr {$sign * $loop_tail_x}]
    device n $loop_tail_w $loop_tail_l $loop_tail_fingers $x0 $tail_row_y 1 1
    set drains {}
    set sources {}
    for {set k 0} {$k <= $loop_tail_fingers} {incr k} {
        set x [strip_x $loop_tail_l $loop_tail_fingers $x0 $k]
        if {$k % 2} {
            via 1 $x $tail_drain_y
            lappend drains $x
        } else {
            via 1 $x $tail_source_y
            lappend sources $x
        }
    }
    set x_drop [expr {$sign * $lt_drop_x}]
    set x_far [expr {$sign > 0 ? [tcl::mathfunc::max {*}$drains] : [tcl::mathfunc::min {*}$drains]}]
    horizontal_wire m2 $tail_drain_y $x_drop $x_far 0.2
    vertical_wire m2 $x_drop $tail_drain_y $loop_y 0.2
    horizontal_wire m2 $loop_y [expr {$sign * ($cross_x - $loop_pitch)}] $x_drop 0.2

    set x_vss [expr {$sign * $vss_drop_x}]
    set x_far [expr {$sign > 0 ? [tcl::mathfunc::max {*}$sources] : [tcl::mathfunc::min {*}$sources]}]
    horizontal_wire m2 $tail_source_y $x_vss $x_far 0.2
    via 2 $x_vss $tail_source_y

    set x_column [expr {$sign * $column_drain}]
    # the column vias sit off the bars, clear of the strips' metal1
    foreach y_bar [list $tail_row_top $tail_row_pad] outward {1 -1} {
        set x_outer [expr {$sign * max($loop_tail_x + $tail_row_bar, $column_drain + 0.2)}]
        horizontal_wire m1 $y_bar [expr {$x0 - $sign * $tail_row_bar}] $x_outer 0.23
        set y_via [expr {$y_bar + $outward * 0.1}]
        via 1 $x_column $y_via
        via 2 $x_column $y_via
    }
}

# Cross-coupled pair, two fingers on one drain strip with lt on both outer
# strips. The generator alternates the contacts of short gates, so the
# outer finger is contacted above and the inner one below, and the left
# device is mirrored to keep that order on both sides.
foreach sign {-1 1} {
    set x [expr {$sign * $cross_x}]
    device n $loop_w $loop_l $loop_fingers $x $loop_y 1 1 [expr {$sign < 0}]
    foreach k {-1 1} {
        via 1 [expr {$x + $k * $loop_pitch}] $loop_y
    }
    foreach side {1 -1} {
        set y_via [expr {$loop_y + $side * 0.5}]
        via 1 $x $y_via
        vertical_wire m2 $x $y_via [expr {$loop_y + $side * $lane_near}] 0.2
        set x_gate [expr {$x + $sign * $side * $loop_pitch / 2.0}]
        set y_far  [expr {$loop_y + $side * $lane_far}]
        riser $x_gate [expr {$loop_y + $side * $loop_pad}] $y_far $side
        via 1 $x_gate $y_far
    }

    # reset: drain to the drain column, gate latch_r from below
    set x [expr {$sign * $reset_x}]
    device n $reset_w $reset_l 1 $x $loop_y 0 1
    set x_drain [expr {$x - $sign * $reset_offset}]
    via 1 $x_drain $loop_y
    horizontal_wire m2 $loop_y $x_drain [expr {$sign * $column_drain}]
    via 2 [expr {$sign * $column_drain}] $loop_y
    strip_to [expr {$x + $sign * $reset_offset}] [expr {$loop_y + $reset_w / 2.0}] $loop_ring_top
    via 1 $x [expr {$loop_y - $reset_pad}] 1
    via 2 $x [expr {$loop_y - $reset_pad}]
}

# Cross-coupling crossovers above and below the pair.  Above, outn jogs
# through metal1 at the centre and outp takes the metal2 Z; below, the roles
# swap, so outp and outn see the same wiring.
foreach side {1 -1} jog {outn outp} {
    set y_near  [expr {$loop_y + $side * $lane_near}]
    set y_mid   [expr {$loop_y + $side * $lane_mid}]
    set y_far   [expr {$loop_y + $side * $lane_far}]
    set s       [expr {$jog eq "outn" ? -1 : 1}]
    set x_drain [expr {$s * $cross_x}]
    set x_gate  [expr {$cross_x + $side * $loop_pitch / 2.0}]
    set x_z     [expr {-$s * $lane_z_x}]
    via 1 0 $y_near
    via 1 0 $y_far
    vertical_wire m1 0 $y_near $y_far 0.26
    horizontal_wire m2 $y_near $x_drain 0
    horizontal_wire m2 $y_far 0 [expr {-$s * $x_gate}]
    horizontal_wire m2 $y_near [expr {-$x_drain}] $x_z
    vertical_wire m2 $x_z $y_near $y_mid 0.2
    horizontal_wire m2 $y_mid $x_z [expr {-$x_z}] 0.2
    vertical_wire m2 [expr {-$x_z}] $y_mid $y_far 0.2
    horizontal_wire m2 $y_far [expr {-$x_z}] [expr {$s * $x_gate}]
}
set y_near [expr {$loop_y + $lane_near}]
foreach sign {-1 1} {
    horizontal_wire m2 $y_near [expr {$sign * $out_column}] [expr {$sign * $cross_x}]
    via 2 [expr {$sign * $out_column}] $y_near
}

# latch_r down the centre onto the reset gates
set y_latch_r [expr {$loop_y - $reset_pad}]
vertical_wire m4 $latch_r_x $y_latch_r $latch_r_y 0.4
via 3 $latch_r_x $y_latch_r
horizontal_wire m3 $y_latch_r -$reset_x $reset_x 0.4

# --------------------------------------------------------------------------
# Level shifter
# --------------------------------------------------------------------------

tap_stripe n -[expr {$shift_in_x + 1.0}] $shift_vddl_y [expr {$shift_in_x + 1.0}] $shift_vddl_y
horizontal_wire m1 $shift_vddl_y -$column_vddl $column_vddl 0.23
tap_stripe p -[expr {$out_inv_x + 1.0}] $shift_vss_y [expr {$out_inv_x + 1.0}] $shift_vss_y
tap_stripe n -[expr {$out_inv_x + 1.0}] $vddh_tap_y [expr {$out_inv_x + 1.0}] $vddh_tap_y
horizontal_wire m1 $vddh_tap_y -[expr {$out_inv_x + 2.5}] [expr {$out_inv_x + 2.5}] 0.23

set short_offset [expr {$shift_l / 2.0 + 0.145}]
set p_offset     [expr {$shift_in_l(p) / 2.0 + 0.145}]
set n_offset     [expr {$shift_in_l(n) / 2.0 + 0.145}]
set in_pad_p     [pad_y plvt $shift_in_w(p) $shift_p_y -1]
set in_pad_n     [pad_y n $shift_in_w(n) $shift_n_y 1]
set shift_in_y   [expr {($in_pad_p + $in_pad_n) / 2.0}]
set y_dcvs_n         [expr {$dcvs_n_bottom + $dcvs_w(n) / 2.0}]
set y_up         [expr {$vddh_p_top - $dcvs_w(p) / 2.0}]
set dn_pad       [pad_y n $dcvs_w(n) $y_dcvs_n -1]
set up_pad       [pad_y p $dcvs_w(p) $y_up 1]
set y_on         [expr {$dcvs_n_bottom + $shift_out_w(n) / 2.0}]
set y_op         [expr {$vddh_p_top - $shift_out_w(p) / 2.0}]

foreach sign {-1 1} out {qb q} {
    # VDDL inverter, input from the output column
    set x [expr {$sign * $shift_in_x}]
    device plvt $shift_in_w(p) $shift_in_l(p) 1 $x $shift_p_y 0 1
    device n $shift_in_w(n) $shift_in_l(n) 1 $x $shift_n_y 1 0
    rect m1 [expr {$x - 0.16}] [expr {$in_pad_n - 0.115}] [expr {$x + 0.16}] [expr {$in_pad_p + 0.115}]
    set x_in [expr {$x + $sign * 0.8}]
    rect m1 $x_in [expr {$shift_in_y - 0.15}] $x [expr {$shift_in_y + 0.15}]
    via 1 $x_in $shift_in_y
    horizontal_wire m2 $shift_in_y [expr {$sign * $out_column}] $x_in
    via 2 [expr {$sign * $out_column}] $shift_in_y
    strip_to [expr {$x + $sign * $p_offset}] [expr {$shift_p_y + $shift_in_w(p) / 2.0}] $shift_vddl_y
    strip_to [expr {$x + $sign * $n_offset}] [expr {$shift_n_y - $shift_in_w(n) / 2.0}] $shift_vss_y
    set x_pmos_drain [expr {$x - $sign * $p_offset}]
    via 1 $x_pmos_drain $shift_p_y
    via 1 [expr {$x - $sign * $n_offset}] $shift_n_y

    # DCVS pull-down, gated by the inverter
    set x_dcvs [expr {$sign * $dcvs_n_x}]
    device n $dcvs_w(n) $shift_l 1 $x_dcvs $y_dcvs_n 0 1
    vertical_wire m2 $x_pmos_drain $shift_p_y $dn_pad 0.2
    horizontal_wire m2 $dn_pad $x_dcvs $x_pmos_drain 0.26
    via 1 $x_dcvs $dn_pad 1
    strip_to [expr {$x_dcvs - $sign * $short_offset}] [expr {$dcvs_n_bottom + $dcvs_w(n)}] $shift_vss_y
    set x_node_n [expr {$x_dcvs + $sign * $short_offset}]
    via 1 $x_node_n $y_dcvs_n

    # DCVS pull-up in the VDDH well, its drain joined to the pull-down
    set xu [expr {$sign * $dcvs_p_x}]
    device p $dcvs_w(p) $shift_l 1 $xu $y_up 1 0
    set x_node_p [expr {$xu + $sign * $short_offset}]
    strip_to [expr {$xu - $sign * $short_offset}] [expr {$vddh_p_top - $dcvs_w(p)}] $vddh_tap_y
    via 1 $x_node_p $y_up 1
    set x_node [expr {$sign * ($dcvs_n_x + 0.8)}]
    horizontal_wire m2 $y_dcvs_n $x_node_n $x_node 0.26
    vertical_wire m2 $x_node $y_dcvs_n $y_up 0.2
    horizontal_wire m2 $y_up $x_node $x_node_p 0.26

    # output inverter on VDDH
    set xo [expr {$sign * $out_inv_x}]
    device n $shift_out_w(n) $shift_l 1 $xo $y_on 0 1
    device p $shift_out_w(p) $shift_l 1 $xo $y_op 1 0
    set on_pad [pad_y n $shift_out_w(n) $y_on -1]
    set op_pad [pad_y p $shift_out_w(p) $y_op 1]
    rect m1 [expr {$xo - 0.16}] [expr {$op_pad - 0.115}] [expr {$xo + 0.16}] [expr {$on_pad + 0.115}]
    strip_to [expr {$xo - $sign * $short_offset}] [expr {$dcvs_n_bottom + $shift_out_w(n)}] $shift_vss_y
    strip_to [expr {$xo - $sign * $short_offset}] [expr {$vddh_p_top - $shift_out_w(p)}] $vddh_tap_y
    set x_q [expr {$xo + $sign * $short_offset}]
    set x_q_wire [expr {$xo + $sign * 0.8}]
    via 1 $x_q $y_on
    via 1 $x_q $y_op
    horizontal_wire m2 $y_on $x_q $x_q_wire 0.26
    horizontal_wire m2 $y_op $x_q $x_q_wire 0.26
    vertical_wire m2 $x_q_wire $y_on $y_op 0.2
    label_on $out metal2 $x_q_wire [expr {($y_on + $y_op) / 2.0}]
}

# s2 on metal2 from the left, s1 on metal3 from the right, each onto the
# other pull-up's gate
horizontal_wire m2 $cross_track_y -$out_inv_x $dcvs_p_x
via 1 -$out_inv_x $cross_track_y
vertical_wire m2 $dcvs_p_x $cross_track_y $up_pad 0.2
via 1 $dcvs_p_x $up_pad 1
horizontal_wire m3 $cross_track_y $out_inv_x -$dcvs_p_x 0.4
vertical_wire m3 -$dcvs_p_x $cross_track_y $up_pad 0.4
via12 $out_inv_x $cross_track_y
via 2 [expr {$dcvs_n_x + 0.8}] $cross_track_y
via 2 -$dcvs_p_x $up_pad
via 1 -$dcvs_p_x $up_pad 1

# --------------------------------------------------------------------------
# Wells
# --------------------------------------------------------------------------

set well_x [expr {$ring_x + 0.6}]
rect $layer(well) -$well_x $core_nwell_bottom $well_x [expr {$clock_n_bottom - 0.45}]
rect $layer(well) -[expr {$shift_in_x + 1.4}] [expr {$shift_p_y - 1.5}] [expr {$shift_in_x + 1.4}] [expr {$shift_vddl_y + 0.5}]
rect $layer(well) -[expr {$out_inv_x + 1.4}] [expr {$vddh_tap_y - 0.4}] [expr {$out_inv_x + 1.4}] $vddh_nwell_top

# --------------------------------------------------------------------------
# Columns and ports
# --------------------------------------------------------------------------

foreach sign {-1 1} {
    vertical_wire m3 [expr {$sign * $column_drain}] [expr {$tail_row_pad - 0.1}] $neutral_y 0.4
    vertical_wire m3 [expr {$sign * $column_vddl}] $shift_vddl_y $vddl_bus_y 0.4
    via 2 [expr {$sign * $column_vddl}] $vddl_bus_y
    via 2 [expr {$sign * $column_vddl}] $hold_vddl_y
    via12 [expr {$sign * $column_vddl}] $shift_vddl_y
    vertical_wire m3 [expr {$sign * $out_column}] $shift_in_y $hold_out_y 0.4
}

label_on vddl metal2 0 $vddl_bus_y
label_on vss  metal4 $vss_line_x 0
label_on vddh metal1 [expr {$out_inv_x + 2.0}] $vddh_tap_y

select top cell
gds write $output_path
quit -noprompt
