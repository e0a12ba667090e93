* ==================================================================================================
* spice/behav/obuf.spice: behavioural output buffer with retimed enable
* ==================================================================================================
.subckt obuf in oe oe_clr out vdd vss
Ain [in oe oe_clr] [d_in d_oe d_clr] ob_in
Ainv d_in d_inb ob_inv
Af1 d_oe d_inb null d_clr d_q1 null ob_ff
Af2 d_q1 d_inb null d_clr d_q2 null ob_ff
Ag [d_in d_q2] d_g ob_and
Adly d_g d_out ob_dly
Aout [d_out] [out] ob_out
Cw_out out vss {wire_ff*1e-15*c_spread}
* models
.model ob_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ob_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model ob_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model ob_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model ob_dly d_buffer(rise_delay={25e-12*behav_scale-4.5e-12} fall_delay={25e-12*behav_scale-4.5e-12})
.model ob_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends obuf
