* ==================================================================================================
* spice/behav/spine.spice: behavioural stand-in for the clock spine
* ==================================================================================================
.subckt spine in out vdd vss
Ain [in] [d_in] sp_in
Adly d_in d_out sp_dly
Aout [d_out] [out] sp_out
Cw_out out vss {wire_ff*1e-15*c_spread}
Cload out vss {5e-15*c_spread}
.model sp_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sp_dly d_buffer(rise_delay={65e-12*behav_scale-3.5e-12} fall_delay={65e-12*behav_scale-3.5e-12})
.model sp_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends spine
