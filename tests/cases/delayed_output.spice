* ==========================================================================
* delayed_output.spice  stand-in comparator with a set output delay
* ==========================================================================

* Test stand-in, never a design. q rises and qb falls one delay after clk
* falls through VDDL/2.
.param delay=1.99n

.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
Aphase [clk] [phase] phase_adc
.model phase_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
Aq     phase dq  delay_inverter
Aqb    phase dqb delay_buffer
.model delay_inverter d_inverter(rise_delay={delay} fall_delay={delay})
.model delay_buffer   d_buffer(rise_delay={delay} fall_delay={delay})
Aout   [dq dqb] [q qb] out_dac
.model out_dac dac_bridge(out_low=0 out_high={vddh} out_undef={vddh/2} t_rise=1e-12 t_fall=1e-12)
.ends
