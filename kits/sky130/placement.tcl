# ==========================================================================
# placement.tcl  sky130 placement template of the comparator layout
# ==========================================================================

# Fingers of each device as the placement draws them, and the finger
# widths that its coordinates were drawn for. RIEL fills each @name@ with
# the sized value, and stops when a finger width differs from the drawn
# one, because the rows would then overlap or open. The input array and
# the neutralisation rows move with their finger width, so those two roles
# take any width in their drawn range instead.
set fingers {
    clock_p1 4  clock_n1 1  clock_p2 8  clock_n2 4  tail 8  input 4  neutral 2
    reset 1  hold 4  pullup 1  loop 2  loop_tail 8  shift_in_p 1  shift_in_n 1
    dcvs_n 1  dcvs_p 1  shift_out_p 1  shift_out_n 1
}
set drawn {
    clock_p1 2  clock_n1 2  clock_p2 2  clock_n2 2  tail 4
    reset 3  hold 4.5  pullup 3  loop 3  loop_tail 4  shift_in_p 2  shift_in_n 4.2
    dcvs_n 2  dcvs_p 0.42  shift_out_p 1  shift_out_n 0.5
}
set drawn_range {input {6.25 9.5} neutral {1.1 1.7}}

# Devices drawn with one length variable of the template
set shared_lengths {{clock_p1 clock_p2} {clock_n1 clock_n2} {dcvs_n dcvs_p shift_out_p shift_out_n}}

set template {
# --------------------------------------------------------------------------
# Kit
# --------------------------------------------------------------------------

set generator            sky130
set model(plvt)          sky130_fd_pr__pfet_01v8_lvt
set model(p)             sky130_fd_pr__pfet_01v8
set model(n)             sky130_fd_pr__nfet_01v8

# generator geometry: finger pitch beyond L, gate to poly contact centre,
# poly contact half height, bare gate extension, contact strip half width
set contact_pitch        0.29
set pad_offset(plvt)     0.32
set pad_offset(p)        0.32
set pad_offset(n)        0.275
set pad_half             0.165
set gate_extension       0.13
set strip_half           0.115

# tap and contact layers in Magic's names
set layer(ntap)          nsd
set layer(ntap_cut)      nsc
set layer(ptap)          psd
set layer(ptap_cut)      psc
set layer(local)         li
set layer(local_cut)     mcon
set layer(well)          nwell

# cut size and the metal pads below and above it, as Magic draws them
set via(1)               {0.26  0.32  0.32}
set via(2)               {0.28  0.37  0.40}
set via(3)               {0.32  0.50  0.40}
set tap_width            0.41
set tap_cut              0.17

# --------------------------------------------------------------------------
# Input array  (rows top to bottom, a = MP1 inp, b = MP2 refn, c = MP3 inn, d = MP4 refp)
# --------------------------------------------------------------------------

set input_w              @input_finger@
set input_l              @input_l@
set input_pattern        {{a b d c a b d c} {c d b a c d b a}}
set end_dummy_gap        2
set dummy_row_w          2
set dummy_row_fingers    12
set neutral_w            @neutral_finger@

# The two rows keep their 1.35 um gap at y = 0 as the input finger widens,
# so the dummy rows move out by its growth beyond 6.25 um. The
# neutralisation rows also take half of their own growth beyond 1.1 um,
# and the ring and every row past it take the whole of both.
set input_growth         [expr {@input_finger@ - 6.25}]
set neutral_growth       [expr {@neutral_finger@ - 1.1}]
set ring_growth          [expr {$input_growth + $neutral_growth}]
set row_pitch            [expr {7.6 + $input_growth}]
set dummy_row_y          [expr {10.1 + $input_growth}]
set neutral_y            [expr {12.5 + $input_growth + $neutral_growth / 2.0}]
set neutral_pattern      {d c a b}
set neutral_x            2.58
set ring_x               8.4
set ring_y               [expr {14.5 + $ring_growth}]
set ring_link_x          7.0

# M2 levels over each row, in half finger widths from its centre outwards,
# and gate tracks past the pads
set level_outer          0.704
set level_inner          0.32
set level_tail          -0.512
set gate_track_pitch     0.5
set gate_track_order     {{a c b d} {c a d b}}

# M3 columns beside the array (left and right by mirror)
set column_vddl          10.4
set column_drain         9.1

# M4 lines over the centre: inputs, clocks and vss
set gate_line_x          {inn -3.4  refp -1.3  refn 1.3  inp 3.4}
set neutral_track        {inn 1     refp 0     refn 0    inp 1}
set latch_r_x           -0.6
set vss_line_x           2.0
set vss_drop_x           3.8

# --------------------------------------------------------------------------
# Tail switch and clock buffer
# --------------------------------------------------------------------------

set tail_w               @tail_finger@
set tail_l               @tail_l@
set tail_fingers         8
set tail_y               [expr {17.1 + $ring_growth}]
set tail_bus_y           [expr {15.7 + $ring_growth}]
set vddl_bus_y           [expr {18.4 + $ring_growth}]

set clock_tap_y          [expr {20.0 + $ring_growth}]
set clock_tap_reach      8.0
set clock_p_y            [expr {21.55 + $ring_growth}]
set clock_n_bottom       [expr {23.7 + $ring_growth}]
set clock_vss_y          [expr {26.4 + $ring_growth}]
set clock_l(p)           @clock_p1_l@
set clock_l(n)           @clock_n1_l@
set clock_n_pitch        1.04
set clock_out_offset     0.64
set latch_r_y            [expr {21.2 + $ring_growth}]
# name  x     p_w  p_fingers  n_w  n_units
set clock_stages {
    I1  -6.1  @clock_p1_finger@    4          @clock_n1_finger@    1
    I2  -1.45 @clock_p2_finger@    8          @clock_n2_finger@    4
}

# --------------------------------------------------------------------------
# Output pair, pull-ups, reset and loop
# --------------------------------------------------------------------------

set hold_w               @hold_finger@
set hold_l               @hold_l@
set hold_fingers         4
set hold_x               3.2
set hold_y               [expr {-17.6 - $ring_growth}]
set pullup_w             @pullup_finger@
set pullup_l             @pullup_l@
set pullup_x             6.2
set hold_vddl_y          [expr {-16.2 - $ring_growth}]
set hold_out_y           [expr {-19.3 - $ring_growth}]
set out_column           7.6
set core_nwell_bottom    [expr {-20.4 - $ring_growth}]

set loop_y               [expr {-25.1 - $ring_growth}]
set loop_w               @loop_finger@
set loop_l               @loop_l@
set loop_fingers         2
set reset_w              @reset_finger@
set reset_l              @reset_l@
set cross_x              1.0
set lt_drop_x            2.78
set reset_x              6.0
set loop_ring_x          4.0
set loop_ring_y          4.1
set lane_near            2.325
set lane_mid             2.9
set lane_far             3.475
set lane_z_x             0.5

# loop tails in their own row under the loop ring, gates on DA and DB
set loop_tail_w          @loop_tail_finger@
set loop_tail_l          @loop_tail_l@
set loop_tail_fingers    8
set loop_tail_x          7.21
set loop_tail_gap        0.8
set loop_tap_x           9.9

# --------------------------------------------------------------------------
# Level shifter
# --------------------------------------------------------------------------

set shift_in_w(p)        @shift_in_p_finger@
set shift_in_w(n)        @shift_in_n_finger@
set shift_in_l(p)        @shift_in_p_l@
set shift_in_l(n)        @shift_in_n_l@
set dcvs_w(n)            @dcvs_n_finger@
set dcvs_w(p)            @dcvs_p_finger@
set shift_out_w(n)       @shift_out_n_finger@
set shift_out_w(p)       @shift_out_p_finger@
set shift_l              @dcvs_n_l@

# The inverter NMOS keeps its gate contact as it widens beyond 1.4 um and
# grows downwards, so the vss rail and every row below it move down by
# that growth.
set shift_growth         [expr {@shift_in_n_finger@ - 1.4}]
set shift_vddl_y         [expr {-35.3 - $ring_growth}]
set shift_p_y            [expr {-36.9 - $ring_growth}]
set shift_n_y            [expr {-39.8 - $ring_growth - $shift_growth / 2.0}]
set shift_vss_y          [expr {-41.0 - $ring_growth - $shift_growth}]
set shift_in_x           1.6
set dcvs_n_x             1.6
set dcvs_p_x             0.6
set out_inv_x            3.4
set dcvs_n_bottom        [expr {-43.5 - $ring_growth - $shift_growth}]
set cross_track_y        [expr {-44.4 - $ring_growth - $shift_growth}]
set vddh_p_top           [expr {-45.5 - $ring_growth - $shift_growth}]
set vddh_nwell_top       [expr {-44.0 - $ring_growth - $shift_growth}]
set vddh_tap_y           [expr {-47.3 - $ring_growth - $shift_growth}]
}
