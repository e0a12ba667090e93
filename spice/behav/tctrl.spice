* ==================================================================================================
* spice/behav/tctrl.spice: behavioural timing controller
* ==================================================================================================
.subckt tctrl ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vdd vss
Ain [ck rstn retune track] [d_ck d_rstn d_retune d_track] tc_in
Ainv_ck d_ck d_ckn tc_inv
Ainv_rst d_rstn d_rst tc_inv
* rising-edge flops
As1 d_rstn d_ck null d_rst d_s1 null tc_ff
As2 d_s1 d_ck null d_rst d_s2 d_s2n tc_ff
Ar1 d_retune d_ck null d_rst d_r1 null tc_ff
Ar2 d_r1 d_ck null d_rst d_r2 null tc_ff
Ar3 d_r2 d_ck null d_rst d_r3 d_r3n tc_ff
Arise [d_r2 d_r3n] d_rise tc_and
Ah2 d_rise d_ck null d_rst d_h2 null tc_ff
Aflh [d_fl d_r2] d_flh tc_and
Afld [d_h2 d_flh] d_fld tc_or
Afl d_fld d_ck null d_rst d_fl null tc_ff
Afll [d_fl ~d_r2] d_fll tc_and
Astn [d_started d_s2] d_started_d tc_or
Ast d_started_d d_ck null d_rst d_started d_startedn tc_ff
Ago_a [d_p3 d_fll d_startedn] d_go_a tc_or
Ago [d_s2 ~d_rise ~d_h2 d_go_a] d_go1 tc_and
Ap1 d_go1 d_ck null d_rst d_p1 null tc_ff
Ap2d [d_p1 ~d_rise] d_p2d tc_and
Ap2 d_p2d d_ck null d_rst d_p2 null tc_ff
Ap3d [d_p2 ~d_rise] d_p3d tc_and
Ap3 d_p3d d_ck null d_rst d_p3 null tc_ff
Atk_a [d_go1 d_track] d_tk_a tc_and
Atk_b [~d_go1 ~d_rise d_trk] d_tk_b tc_and
Atk_d [d_tk_a d_tk_b] d_tk_d tc_or
Atk d_tk_d d_ck null d_rst d_trk d_trkb tc_ff
* falling-edge flops
Aq1n d_p1 d_ckn null d_rst d_q1n null tc_ff
Aq3a [d_p3 ~d_rise] d_q3a tc_and
Aq3d [d_q3a d_fl] d_q3d tc_or
Aq3n d_q3d d_ckn null d_rst d_q3n d_q3nb tc_ff
Acea [d_s2 d_startedn] d_cea tc_and
Aced [d_q3a d_fll d_cea] d_ced tc_or
Acen d_ced d_ckn null d_rst d_cen null tc_ff
Atkn d_trk d_ckn null d_rst d_trkn null tc_ff
* outputs
Ace_en [d_cen d_trkn] d_ce_en tc_or
Ace [d_ck d_ce_en] d_ce tc_and
Asr_en [d_trkb d_q1n] d_sr_en tc_or
Asr [d_p1 d_sr_en] d_sr tc_and
Ase_a [d_trk d_q1n] d_se_a tc_and
Ase_c [d_p3 d_q3nb] d_se_c tc_and
Ase_b [d_trkb d_p1] d_se_b1 tc_and
Ase_b2 [d_trkb d_p2] d_se_b2 tc_and
Ase_b3 [d_trkb d_se_c] d_se_b3 tc_and
Ase [d_se_a d_se_b1 d_se_b2 d_se_b3] d_se tc_or
Ard_a [d_p2 d_trkb] d_rd_a tc_and
Ard [d_startedn d_fl d_rd_a] d_rd tc_or
Arf_a [d_p3 d_q3n] d_rf_a tc_and
Arf [d_startedn d_fl d_rf_a] d_rf tc_or
Ars [d_rise d_h2 d_fl] d_rs tc_or
* output delays
Adce d_ce d_ce_o tc_d1
Adsr d_sr d_sr_o tc_d2
Adse d_se d_se_o tc_d3
Adrd d_rd d_rd_o tc_d3
Adrf d_rf d_rf_o tc_d3
Adcs d_q3n d_cs_o tc_d2
Adrs d_rs d_rs_o tc_d2
Aout [d_ce_o d_sr_o d_se_o d_rd_o d_rf_o d_cs_o d_rs_o] [clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart] tc_out
Cw_ce clk_edge vss {wire_ff*1e-15*c_spread}
Cw_sr sample_range vss {wire_ff*1e-15*c_spread}
Cw_se smp_en vss {wire_ff*1e-15*c_spread}
Cw_rd rst_dcdl vss {wire_ff*1e-15*c_spread}
Cw_rf rst_dff vss {wire_ff*1e-15*c_spread}
Cw_cs clk_sar vss {wire_ff*1e-15*c_spread}
Cw_rs restart vss {wire_ff*1e-15*c_spread}
.model tc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model tc_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model tc_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model tc_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model tc_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
* output buffers by gate depth
.model tc_d1 d_buffer(rise_delay={15e-12*behav_scale-4.5e-12} fall_delay={15e-12*behav_scale-4.5e-12})
.model tc_d2 d_buffer(rise_delay={15e-12*behav_scale-5.5e-12} fall_delay={15e-12*behav_scale-5.5e-12})
.model tc_d3 d_buffer(rise_delay={15e-12*behav_scale-6.5e-12} fall_delay={15e-12*behav_scale-6.5e-12})
.model tc_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends tctrl
