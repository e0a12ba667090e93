* ==================================================================================================
* spice/behav/ldrv.spice: behavioural line driver, reset gating of the code
* ==================================================================================================
.subckt ldrv s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 rst r31 r30 r29 r28 r27 r26 r25 r24 r23 r22 r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 sb31 sb30 sb29 sb28 sb27 sb26 sb25 sb24 sb23 sb22 sb21 sb20 sb19 sb18 sb17 sb16 sb15 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 vdd vss
Ain [s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 rst] [d_s31 d_s30 d_s29 d_s28 d_s27 d_s26 d_s25 d_s24 d_s23 d_s22 d_s21 d_s20 d_s19 d_s18 d_s17 d_s16 d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_rst] ld_in
Asb31 [d_s31 d_rst] d_sb31 ld_nor
Asb30 [d_s30 d_rst] d_sb30 ld_nor
Asb29 [d_s29 d_rst] d_sb29 ld_nor
Asb28 [d_s28 d_rst] d_sb28 ld_nor
Asb27 [d_s27 d_rst] d_sb27 ld_nor
Asb26 [d_s26 d_rst] d_sb26 ld_nor
Asb25 [d_s25 d_rst] d_sb25 ld_nor
Asb24 [d_s24 d_rst] d_sb24 ld_nor
Asb23 [d_s23 d_rst] d_sb23 ld_nor
Asb22 [d_s22 d_rst] d_sb22 ld_nor
Asb21 [d_s21 d_rst] d_sb21 ld_nor
Asb20 [d_s20 d_rst] d_sb20 ld_nor
Asb19 [d_s19 d_rst] d_sb19 ld_nor
Asb18 [d_s18 d_rst] d_sb18 ld_nor
Asb17 [d_s17 d_rst] d_sb17 ld_nor
Asb16 [d_s16 d_rst] d_sb16 ld_nor
Asb15 [d_s15 d_rst] d_sb15 ld_nor
Asb14 [d_s14 d_rst] d_sb14 ld_nor
Asb13 [d_s13 d_rst] d_sb13 ld_nor
Asb12 [d_s12 d_rst] d_sb12 ld_nor
Asb11 [d_s11 d_rst] d_sb11 ld_nor
Asb10 [d_s10 d_rst] d_sb10 ld_nor
Asb9 [d_s9 d_rst] d_sb9 ld_nor
Asb8 [d_s8 d_rst] d_sb8 ld_nor
Asb7 [d_s7 d_rst] d_sb7 ld_nor
Asb6 [d_s6 d_rst] d_sb6 ld_nor
Asb5 [d_s5 d_rst] d_sb5 ld_nor
Asb4 [d_s4 d_rst] d_sb4 ld_nor
Asb3 [d_s3 d_rst] d_sb3 ld_nor
Asb2 [d_s2 d_rst] d_sb2 ld_nor
Asb1 [d_s1 d_rst] d_sb1 ld_nor
Asb0 [d_s0 d_rst] d_sb0 ld_nor
Ar31 [d_s30 d_rst] d_r31 ld_or
Ar30 [d_s29 d_rst] d_r30 ld_or
Ar29 [d_s28 d_rst] d_r29 ld_or
Ar28 [d_s27 d_rst] d_r28 ld_or
Ar27 [d_s26 d_rst] d_r27 ld_or
Ar26 [d_s25 d_rst] d_r26 ld_or
Ar25 [d_s24 d_rst] d_r25 ld_or
Ar24 [d_s23 d_rst] d_r24 ld_or
Ar23 [d_s22 d_rst] d_r23 ld_or
Ar22 [d_s21 d_rst] d_r22 ld_or
Ar21 [d_s20 d_rst] d_r21 ld_or
Ar20 [d_s19 d_rst] d_r20 ld_or
Ar19 [d_s18 d_rst] d_r19 ld_or
Ar18 [d_s17 d_rst] d_r18 ld_or
Ar17 [d_s16 d_rst] d_r17 ld_or
Ar16 [d_s15 d_rst] d_r16 ld_or
Ar15 [d_s14 d_rst] d_r15 ld_or
Ar14 [d_s13 d_rst] d_r14 ld_or
Ar13 [d_s12 d_rst] d_r13 ld_or
Ar12 [d_s11 d_rst] d_r12 ld_or
Ar11 [d_s10 d_rst] d_r11 ld_or
Ar10 [d_s9 d_rst] d_r10 ld_or
Ar9 [d_s8 d_rst] d_r9 ld_or
Ar8 [d_s7 d_rst] d_r8 ld_or
Ar7 [d_s6 d_rst] d_r7 ld_or
Ar6 [d_s5 d_rst] d_r6 ld_or
Ar5 [d_s4 d_rst] d_r5 ld_or
Ar4 [d_s3 d_rst] d_r4 ld_or
Ar3 [d_s2 d_rst] d_r3 ld_or
Ar2 [d_s1 d_rst] d_r2 ld_or
Ar1 [d_s0 d_rst] d_r1 ld_or
Ar0 d_rst d_r0 ld_buf
Aout [d_r31 d_r30 d_r29 d_r28 d_r27 d_r26 d_r25 d_r24 d_r23 d_r22 d_r21 d_r20 d_r19 d_r18 d_r17 d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_sb31 d_sb30 d_sb29 d_sb28 d_sb27 d_sb26 d_sb25 d_sb24 d_sb23 d_sb22 d_sb21 d_sb20 d_sb19 d_sb18 d_sb17 d_sb16 d_sb15 d_sb14 d_sb13 d_sb12 d_sb11 d_sb10 d_sb9 d_sb8 d_sb7 d_sb6 d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0] [r31 r30 r29 r28 r27 r26 r25 r24 r23 r22 r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 sb31 sb30 sb29 sb28 sb27 sb26 sb25 sb24 sb23 sb22 sb21 sb20 sb19 sb18 sb17 sb16 sb15 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0] ld_out
Cw_r31 r31 vss {wire_ff*1e-15*c_spread}
Cw_sb31 sb31 vss {wire_ff*1e-15*c_spread}
Cw_r30 r30 vss {wire_ff*1e-15*c_spread}
Cw_sb30 sb30 vss {wire_ff*1e-15*c_spread}
Cw_r29 r29 vss {wire_ff*1e-15*c_spread}
Cw_sb29 sb29 vss {wire_ff*1e-15*c_spread}
Cw_r28 r28 vss {wire_ff*1e-15*c_spread}
Cw_sb28 sb28 vss {wire_ff*1e-15*c_spread}
Cw_r27 r27 vss {wire_ff*1e-15*c_spread}
Cw_sb27 sb27 vss {wire_ff*1e-15*c_spread}
Cw_r26 r26 vss {wire_ff*1e-15*c_spread}
Cw_sb26 sb26 vss {wire_ff*1e-15*c_spread}
Cw_r25 r25 vss {wire_ff*1e-15*c_spread}
Cw_sb25 sb25 vss {wire_ff*1e-15*c_spread}
Cw_r24 r24 vss {wire_ff*1e-15*c_spread}
Cw_sb24 sb24 vss {wire_ff*1e-15*c_spread}
Cw_r23 r23 vss {wire_ff*1e-15*c_spread}
Cw_sb23 sb23 vss {wire_ff*1e-15*c_spread}
Cw_r22 r22 vss {wire_ff*1e-15*c_spread}
Cw_sb22 sb22 vss {wire_ff*1e-15*c_spread}
Cw_r21 r21 vss {wire_ff*1e-15*c_spread}
Cw_sb21 sb21 vss {wire_ff*1e-15*c_spread}
Cw_r20 r20 vss {wire_ff*1e-15*c_spread}
Cw_sb20 sb20 vss {wire_ff*1e-15*c_spread}
Cw_r19 r19 vss {wire_ff*1e-15*c_spread}
Cw_sb19 sb19 vss {wire_ff*1e-15*c_spread}
Cw_r18 r18 vss {wire_ff*1e-15*c_spread}
Cw_sb18 sb18 vss {wire_ff*1e-15*c_spread}
Cw_r17 r17 vss {wire_ff*1e-15*c_spread}
Cw_sb17 sb17 vss {wire_ff*1e-15*c_spread}
Cw_r16 r16 vss {wire_ff*1e-15*c_spread}
Cw_sb16 sb16 vss {wire_ff*1e-15*c_spread}
Cw_r15 r15 vss {wire_ff*1e-15*c_spread}
Cw_sb15 sb15 vss {wire_ff*1e-15*c_spread}
Cw_r14 r14 vss {wire_ff*1e-15*c_spread}
Cw_sb14 sb14 vss {wire_ff*1e-15*c_spread}
Cw_r13 r13 vss {wire_ff*1e-15*c_spread}
Cw_sb13 sb13 vss {wire_ff*1e-15*c_spread}
Cw_r12 r12 vss {wire_ff*1e-15*c_spread}
Cw_sb12 sb12 vss {wire_ff*1e-15*c_spread}
Cw_r11 r11 vss {wire_ff*1e-15*c_spread}
Cw_sb11 sb11 vss {wire_ff*1e-15*c_spread}
Cw_r10 r10 vss {wire_ff*1e-15*c_spread}
Cw_sb10 sb10 vss {wire_ff*1e-15*c_spread}
Cw_r9 r9 vss {wire_ff*1e-15*c_spread}
Cw_sb9 sb9 vss {wire_ff*1e-15*c_spread}
Cw_r8 r8 vss {wire_ff*1e-15*c_spread}
Cw_sb8 sb8 vss {wire_ff*1e-15*c_spread}
Cw_r7 r7 vss {wire_ff*1e-15*c_spread}
Cw_sb7 sb7 vss {wire_ff*1e-15*c_spread}
Cw_r6 r6 vss {wire_ff*1e-15*c_spread}
Cw_sb6 sb6 vss {wire_ff*1e-15*c_spread}
Cw_r5 r5 vss {wire_ff*1e-15*c_spread}
Cw_sb5 sb5 vss {wire_ff*1e-15*c_spread}
Cw_r4 r4 vss {wire_ff*1e-15*c_spread}
Cw_sb4 sb4 vss {wire_ff*1e-15*c_spread}
Cw_r3 r3 vss {wire_ff*1e-15*c_spread}
Cw_sb3 sb3 vss {wire_ff*1e-15*c_spread}
Cw_r2 r2 vss {wire_ff*1e-15*c_spread}
Cw_sb2 sb2 vss {wire_ff*1e-15*c_spread}
Cw_r1 r1 vss {wire_ff*1e-15*c_spread}
Cw_sb1 sb1 vss {wire_ff*1e-15*c_spread}
Cw_r0 r0 vss {wire_ff*1e-15*c_spread}
Cw_sb0 sb0 vss {wire_ff*1e-15*c_spread}
.model ld_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ld_nor d_nor(rise_delay={20e-12*behav_scale-3.5e-12} fall_delay={20e-12*behav_scale-3.5e-12})
.model ld_or d_or(rise_delay={20e-12*behav_scale-3.5e-12} fall_delay={20e-12*behav_scale-3.5e-12})
.model ld_buf d_buffer(rise_delay={20e-12*behav_scale-3.5e-12} fall_delay={20e-12*behav_scale-3.5e-12})
.model ld_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends ldrv
