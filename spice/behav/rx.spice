* ==================================================================================================
* spice/behav/rx.spice: behavioural input receiver
* ==================================================================================================
.subckt rx pad ck vdd vss
Ain [pad] [d_pad] rx_in
Adly d_pad d_ck rx_dly
Aout [d_ck] [ck] rx_out
Cw_ck ck vss {wire_ff*1e-15*c_spread}
.model rx_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model rx_dly d_buffer(rise_delay={20e-12*behav_scale-3.5e-12} fall_delay={20e-12*behav_scale-3.5e-12})
.model rx_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends rx
