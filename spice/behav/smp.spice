* ==================================================================================================
* spice/behav/smp.spice: behavioural gated-clock sampler with output latch
* ==================================================================================================
.subckt smp fb smp_en sample_range rst_dff early vdd vss
Ain [fb smp_en sample_range rst_dff] [d_fb d_en d_sr d_rst] sm_in
Afbn d_fb d_fbn sm_inv
Arsn d_rst d_rstn sm_inv
Agl d_en d_fbn null null d_enl null sm_lat
Ag [d_fb d_enl] d_gclk sm_and
Ard d_rst d_rstd sm_rdly
Aff d_sr d_gclk null d_rstd d_q null sm_ff
Aol d_q d_rstn null null d_e null sm_lat
Adly d_e d_early sm_dly
Aout [d_early] [early] sm_out
Cw_early early vss {wire_ff*1e-15*c_spread}
.model sm_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sm_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sm_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model sm_lat d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model sm_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model sm_rdly d_buffer(rise_delay=20e-12 fall_delay=1e-12)
.model sm_dly d_buffer(rise_delay={30e-12*behav_scale} fall_delay={30e-12*behav_scale})
.model sm_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends smp
