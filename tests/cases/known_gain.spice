* ==========================================================================
* known_gain.spice  stand-in comparator with a set gain to its loop device
* ==========================================================================

* Test stand-in, never a design.
.param gain=4

.subckt gate_copy d g s b
Ecopy d s g s 1
.ends

.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
XMP1  g1  inp  vss vss gate_copy
XMP3  g3  inn  vss vss gate_copy
Vhold hold vss dc 0
XMN1  gn1 hold vss vss gate_copy
* A step on gn1 moves the threshold by step / gain.
Bx    x   vss  v = v(g1) - v(g3) - v(refp) + v(refn) - v(gn1) / gain
Ad    [x] [dx] decide_adc
.model decide_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)
Ac    [clk] [dclk] clock_adc
.model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
Ainv  dclk dphase phase_inverter
.model phase_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aflop dx dphase NULL NULL dq dqb decide_flop
.model decide_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12 ic=0)
Aout  [dq dqb] [q qb] out_dac
.model out_dac dac_bridge(out_low=0 out_high={vddh} out_undef={vddh/2} t_rise=1e-12 t_fall=1e-12)
.ends
