* ==================================================================================================
* spice/behav/replica.spice: behavioural replica of the clock path
* ==================================================================================================
.subckt replica in t1 t0 fb vdd vss
Ain [in t1 t0] [d_in d_t1 d_t0] rp_in
* four delays, trim multiplexer
Ad0 d_in d_y0 rp_d0
Ad1 d_in d_y1 rp_d1
Ad2 d_in d_y2 rp_d2
Ad3 d_in d_y3 rp_d3
As0 [~d_t1 ~d_t0] d_s0 rp_and
As1 [~d_t1 d_t0] d_s1 rp_and
As2 [d_t1 ~d_t0] d_s2 rp_and
As3 [d_t1 d_t0] d_s3 rp_and
Am0 [d_y0 d_s0] d_m0 rp_and
Am1 [d_y1 d_s1] d_m1 rp_and
Am2 [d_y2 d_s2] d_m2 rp_and
Am3 [d_y3 d_s3] d_m3 rp_and
Ao [d_m0 d_m1 d_m2 d_m3] d_fb rp_or
Aout [d_fb] [fb] rp_out
Cw_fb fb vss {wire_ff*1e-15*c_spread}
* models
.model rp_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model rp_d0 d_buffer(rise_delay={125e-12*behav_scale-5.5e-12} fall_delay={125e-12*behav_scale-5.5e-12})
.model rp_d1 d_buffer(rise_delay={128e-12*behav_scale-5.5e-12} fall_delay={128e-12*behav_scale-5.5e-12})
.model rp_d2 d_buffer(rise_delay={131e-12*behav_scale-5.5e-12} fall_delay={131e-12*behav_scale-5.5e-12})
.model rp_d3 d_buffer(rise_delay={134e-12*behav_scale-5.5e-12} fall_delay={134e-12*behav_scale-5.5e-12})
.model rp_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model rp_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model rp_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends replica
