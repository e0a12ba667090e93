* ==================================================================================================
* spice/behav/dcdl.spice: behavioural delay line of 32 resettable cells
* ==================================================================================================
* The supplies are named vdd_l and vss_l because ngspice-45 reads a port past the 100th
* that matches a parameter name (.param vdd) as that parameter.
.subckt dcdl ce s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb31 sb30 sb29 sb28 sb27 sb26 sb25 sb24 sb23 sb22 sb21 sb20 sb19 sb18 sb17 sb16 sb15 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 r31 r30 r29 r28 r27 r26 r25 r24 r23 r22 r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 b0 b1 dl_out vdd_l vss_l

* one cell
.subckt dcdl_bcell ce din s sb r sel0 sel1 sel2 sel3 dout
Ae [ce s] e bc_and
Ap [din sb] p bc_and
Ax [e p] x bc_nor
Ay [x r] y bc_nor
Ad0 y y0 bc_d0
Ad1 y y1 bc_d1
Ad2 y y2 bc_d2
Ad3 y y3 bc_d3
Am0 [y0 sel0] m0 bc_and
Am1 [y1 sel1] m1 bc_and
Am2 [y2 sel2] m2 bc_and
Am3 [y3 sel3] m3 bc_and
Ao [m0 m1 m2 m3] dout bc_or
.model bc_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bc_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model bc_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bc_d0 d_buffer(rise_delay={(15.1e-12+0*12.33e-12)*behav_scale-5e-12} fall_delay={(15.1e-12+0*12.33e-12)*behav_scale-5e-12})
.model bc_d1 d_buffer(rise_delay={(15.1e-12+1*12.33e-12)*behav_scale-5e-12} fall_delay={(15.1e-12+1*12.33e-12)*behav_scale-5e-12})
.model bc_d2 d_buffer(rise_delay={(15.1e-12+2*12.33e-12)*behav_scale-5e-12} fall_delay={(15.1e-12+2*12.33e-12)*behav_scale-5e-12})
.model bc_d3 d_buffer(rise_delay={(15.1e-12+3*12.33e-12)*behav_scale-5e-12} fall_delay={(15.1e-12+3*12.33e-12)*behav_scale-5e-12})
.ends dcdl_bcell

Ain [ce s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb31 sb30 sb29 sb28 sb27 sb26 sb25 sb24 sb23 sb22 sb21 sb20 sb19 sb18 sb17 sb16 sb15 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 r31 r30 r29 r28 r27 r26 r25 r24 r23 r22 r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 b0 b1 vss_l] [d_ce d_s31 d_s30 d_s29 d_s28 d_s27 d_s26 d_s25 d_s24 d_s23 d_s22 d_s21 d_s20 d_s19 d_s18 d_s17 d_s16 d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_sb31 d_sb30 d_sb29 d_sb28 d_sb27 d_sb26 d_sb25 d_sb24 d_sb23 d_sb22 d_sb21 d_sb20 d_sb19 d_sb18 d_sb17 d_sb16 d_sb15 d_sb14 d_sb13 d_sb12 d_sb11 d_sb10 d_sb9 d_sb8 d_sb7 d_sb6 d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0 d_r31 d_r30 d_r29 d_r28 d_r27 d_r26 d_r25 d_r24 d_r23 d_r22 d_r21 d_r20 d_r19 d_r18 d_r17 d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_b0 d_b1 d_zero] dl_in
* band decode
Asel0 [~d_b1 ~d_b0] d_sel0 dl_and
Asel1 [~d_b1 d_b0] d_sel1 dl_and
Asel2 [d_b1 ~d_b0] d_sel2 dl_and
Asel3 [d_b1 d_b0] d_sel3 dl_and
* cell 31 to cell 0
X31 d_ce d_zero d_s31 d_sb31 d_r31 d_sel0 d_sel1 d_sel2 d_sel3 d_o31 dcdl_bcell
X30 d_ce d_o31 d_s30 d_sb30 d_r30 d_sel0 d_sel1 d_sel2 d_sel3 d_o30 dcdl_bcell
X29 d_ce d_o30 d_s29 d_sb29 d_r29 d_sel0 d_sel1 d_sel2 d_sel3 d_o29 dcdl_bcell
X28 d_ce d_o29 d_s28 d_sb28 d_r28 d_sel0 d_sel1 d_sel2 d_sel3 d_o28 dcdl_bcell
X27 d_ce d_o28 d_s27 d_sb27 d_r27 d_sel0 d_sel1 d_sel2 d_sel3 d_o27 dcdl_bcell
X26 d_ce d_o27 d_s26 d_sb26 d_r26 d_sel0 d_sel1 d_sel2 d_sel3 d_o26 dcdl_bcell
X25 d_ce d_o26 d_s25 d_sb25 d_r25 d_sel0 d_sel1 d_sel2 d_sel3 d_o25 dcdl_bcell
X24 d_ce d_o25 d_s24 d_sb24 d_r24 d_sel0 d_sel1 d_sel2 d_sel3 d_o24 dcdl_bcell
X23 d_ce d_o24 d_s23 d_sb23 d_r23 d_sel0 d_sel1 d_sel2 d_sel3 d_o23 dcdl_bcell
X22 d_ce d_o23 d_s22 d_sb22 d_r22 d_sel0 d_sel1 d_sel2 d_sel3 d_o22 dcdl_bcell
X21 d_ce d_o22 d_s21 d_sb21 d_r21 d_sel0 d_sel1 d_sel2 d_sel3 d_o21 dcdl_bcell
X20 d_ce d_o21 d_s20 d_sb20 d_r20 d_sel0 d_sel1 d_sel2 d_sel3 d_o20 dcdl_bcell
X19 d_ce d_o20 d_s19 d_sb19 d_r19 d_sel0 d_sel1 d_sel2 d_sel3 d_o19 dcdl_bcell
X18 d_ce d_o19 d_s18 d_sb18 d_r18 d_sel0 d_sel1 d_sel2 d_sel3 d_o18 dcdl_bcell
X17 d_ce d_o18 d_s17 d_sb17 d_r17 d_sel0 d_sel1 d_sel2 d_sel3 d_o17 dcdl_bcell
X16 d_ce d_o17 d_s16 d_sb16 d_r16 d_sel0 d_sel1 d_sel2 d_sel3 d_o16 dcdl_bcell
X15 d_ce d_o16 d_s15 d_sb15 d_r15 d_sel0 d_sel1 d_sel2 d_sel3 d_o15 dcdl_bcell
X14 d_ce d_o15 d_s14 d_sb14 d_r14 d_sel0 d_sel1 d_sel2 d_sel3 d_o14 dcdl_bcell
X13 d_ce d_o14 d_s13 d_sb13 d_r13 d_sel0 d_sel1 d_sel2 d_sel3 d_o13 dcdl_bcell
X12 d_ce d_o13 d_s12 d_sb12 d_r12 d_sel0 d_sel1 d_sel2 d_sel3 d_o12 dcdl_bcell
X11 d_ce d_o12 d_s11 d_sb11 d_r11 d_sel0 d_sel1 d_sel2 d_sel3 d_o11 dcdl_bcell
X10 d_ce d_o11 d_s10 d_sb10 d_r10 d_sel0 d_sel1 d_sel2 d_sel3 d_o10 dcdl_bcell
X9 d_ce d_o10 d_s9 d_sb9 d_r9 d_sel0 d_sel1 d_sel2 d_sel3 d_o9 dcdl_bcell
X8 d_ce d_o9 d_s8 d_sb8 d_r8 d_sel0 d_sel1 d_sel2 d_sel3 d_o8 dcdl_bcell
X7 d_ce d_o8 d_s7 d_sb7 d_r7 d_sel0 d_sel1 d_sel2 d_sel3 d_o7 dcdl_bcell
X6 d_ce d_o7 d_s6 d_sb6 d_r6 d_sel0 d_sel1 d_sel2 d_sel3 d_o6 dcdl_bcell
X5 d_ce d_o6 d_s5 d_sb5 d_r5 d_sel0 d_sel1 d_sel2 d_sel3 d_o5 dcdl_bcell
X4 d_ce d_o5 d_s4 d_sb4 d_r4 d_sel0 d_sel1 d_sel2 d_sel3 d_o4 dcdl_bcell
X3 d_ce d_o4 d_s3 d_sb3 d_r3 d_sel0 d_sel1 d_sel2 d_sel3 d_o3 dcdl_bcell
X2 d_ce d_o3 d_s2 d_sb2 d_r2 d_sel0 d_sel1 d_sel2 d_sel3 d_o2 dcdl_bcell
X1 d_ce d_o2 d_s1 d_sb1 d_r1 d_sel0 d_sel1 d_sel2 d_sel3 d_o1 dcdl_bcell
X0 d_ce d_o1 d_s0 d_sb0 d_r0 d_sel0 d_sel1 d_sel2 d_sel3 d_o0 dcdl_bcell
* output
Aout [d_o0] [dl_out] dl_dac
Cw_out dl_out vss_l {wire_ff*1e-15*c_spread}
.model dl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dl_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends dcdl
