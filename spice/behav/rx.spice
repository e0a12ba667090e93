* rx (behavioural): restores the pad clock to rail edges.
* Ports as the transistor block: pad ck vdd vss.
* Delay from the pad's 50 % crossing to ck's 50 % crossing: 20 ps at tt (architecture, "Delay
* plan"), scaled by behav_scale (tt 1, ss 1.27, ff 0.73, from the inverter-chain probe).
* Bridge in (1 ps) + buffer + half of the 5 ps output edge = 20 ps x behav_scale.
* The deck defines the global parameters vdd, wire_ff, c_spread and behav_scale.
.subckt rx pad ck vdd vss
Ain [pad] [d_pad] rx_in
Adly d_pad d_ck rx_dly
Aout [d_ck] [ck] rx_out
Cw_ck ck vss {wire_ff*1e-15*c_spread}
.model rx_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model rx_dly d_buffer(rise_delay={20e-12*behav_scale-3.5e-12} fall_delay={20e-12*behav_scale-3.5e-12})
.model rx_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends rx
