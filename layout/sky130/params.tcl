# ==========================================================================
# params.tcl  sky130 sizes and placement of the Lewis-Gray comparator
# ==========================================================================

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

set input_w              6.25
set input_l              1
set input_pattern        {{a b d c a b d c} {c d b a c d b a}}
set row_pitch            7.6
set end_dummy_gap        2
set dummy_row_w          2
set dummy_row_fingers    12
set dummy_row_y          10.1
set neutral_w            1.1
set neutral_y            12.5
set neutral_pattern      {d c a b}
set neutral_x            2.58
set ring_x               8.4
set ring_y               14.5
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

set tail_w               4
set tail_l               0.35
set tail_fingers         8
set tail_y               17.1
set tail_bus_y           15.7
set vddl_bus_y           18.4

set clock_tap_y          20.0
set clock_tap_reach      8.0
set clock_p_y            21.55
set clock_n_bottom       23.7
set clock_vss_y          26.4
set clock_l(p)           0.35
set clock_l(n)           0.15
set clock_n_pitch        1.04
set clock_out_offset     0.64
set latch_r_y            21.2
# name  x     p_w  p_fingers  n_w  n_units
set clock_stages {
    I1  -6.1  2    4          2    1
    I2  -1.45 2    8          2    4
}

# --------------------------------------------------------------------------
# Output pair, pull-ups, reset and loop
# --------------------------------------------------------------------------

set hold_w               4.5
set hold_l               0.5
set hold_fingers         4
set hold_x               3.2
set hold_y              -17.6
set pullup_w             3
set pullup_l             0.5
set pullup_x             6.2
set hold_vddl_y         -16.2
set hold_out_y          -19.3
set out_column           7.6
set core_nwell_bottom   -20.4

set loop_y              -25.1
set loop_w               3
set loop_l               0.15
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
set loop_tail_w          4
set loop_tail_l          0.25
set loop_tail_fingers    8
set loop_tail_x          7.21
set loop_tail_gap        0.8
set loop_tap_x           9.9

# --------------------------------------------------------------------------
# Level shifter
# --------------------------------------------------------------------------

set shift_in_w(p)        2
set shift_in_w(n)        1.4
set shift_in_l(p)        0.35
set shift_in_l(n)        0.15
set dcvs_w(n)            2
set dcvs_w(p)            0.42
set shift_out_w(n)       0.5
set shift_out_w(p)       1
set shift_l              0.15

set shift_vddl_y        -35.3
set shift_p_y           -36.9
set shift_n_y           -39.8
set shift_vss_y         -41.0
set shift_in_x           1.6
set dcvs_n_x             1.6
set dcvs_p_x             0.6
set out_inv_x            3.4
set dcvs_n_bottom       -43.5
set cross_track_y       -44.4
set vddh_p_top          -45.5
set vddh_nwell_top      -44.0
set vddh_tap_y          -47.3
