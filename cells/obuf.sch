v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells/obuf.sch: output buffer with retimed enable} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -350 0 0 0 {name=p1 lab=in}
C {ipin.sym} -350 40 0 0 {name=p2 lab=oe}
C {ipin.sym} -350 80 0 0 {name=p3 lab=oe_clr}
C {opin.sym} -350 120 0 0 {name=p4 lab=out}
C {iopin.sym} -350 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -350 200 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Np_cb model=pmos_lvt l=20n nfin=2 why="flop clock, inverted: small, so in (dl_out) carries 0.25 fF of it"}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 lab=cb}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 lab=vdd}
C {devices/nfet.sym} 260 0 0 0 {name=Nn_cb model=nmos_lvt l=20n nfin=2 why="flop clock, inverted: small, so in (dl_out) carries 0.25 fF of it"}
C {lab_pin.sym} 280 -30 0 1 {name=l_280_-30 lab=cb}
C {lab_pin.sym} 240 0 0 0 {name=l_240_0 lab=in}
C {lab_pin.sym} 280 30 0 1 {name=l_280_30 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l_280_0 lab=vss}
C {devices/pfet.sym} 520 0 0 0 {name=Np_c model=pmos_lvt l=20n nfin=2 why="flop clock, true: drives 8 fins of TG and clocked-inverter gates"}
C {lab_pin.sym} 540 30 0 1 {name=l_540_30 lab=c}
C {lab_pin.sym} 500 0 0 0 {name=l_500_0 lab=cb}
C {lab_pin.sym} 540 -30 0 1 {name=l_540_-30 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l_540_0 lab=vdd}
C {devices/nfet.sym} 780 0 0 0 {name=Nn_c model=nmos_lvt l=20n nfin=2 why="flop clock, true: drives 8 fins of TG and clocked-inverter gates"}
C {lab_pin.sym} 800 -30 0 1 {name=l_800_-30 lab=c}
C {lab_pin.sym} 760 0 0 0 {name=l_760_0 lab=cb}
C {lab_pin.sym} 800 30 0 1 {name=l_800_30 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l_800_0 lab=vss}
C {devices/pfet.sym} 1040 0 0 0 {name=Np_clrb model=pmos_lvt l=20n nfin=1 why="oe_clr inverted for the masters' NANDs; static, minimum size"}
C {lab_pin.sym} 1060 30 0 1 {name=l_1060_30 lab=clrb}
C {lab_pin.sym} 1020 0 0 0 {name=l_1020_0 lab=oe_clr}
C {lab_pin.sym} 1060 -30 0 1 {name=l_1060_-30 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l_1060_0 lab=vdd}
C {devices/nfet.sym} 1300 0 0 0 {name=Nn_clrb model=nmos_lvt l=20n nfin=1 why="oe_clr inverted for the masters' NANDs; static, minimum size"}
C {lab_pin.sym} 1320 -30 0 1 {name=l_1320_-30 lab=clrb}
C {lab_pin.sym} 1280 0 0 0 {name=l_1280_0 lab=oe_clr}
C {lab_pin.sym} 1320 30 0 1 {name=l_1320_30 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l_1320_0 lab=vss}
C {devices/nfet.sym} 0 140 0 0 {name=Nt1n_1 model=nmos_lvt l=20n nfin=1 why="master input gate, open while in is high; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 20 110 0 1 {name=l_20_110 lab=m1}
C {lab_pin.sym} -20 140 0 0 {name=l_-20_140 lab=c}
C {lab_pin.sym} 20 170 0 1 {name=l_20_170 lab=oe}
C {lab_pin.sym} 20 140 0 1 {name=l_20_140 lab=vss}
C {devices/pfet.sym} 260 140 0 0 {name=Nt1p_1 model=pmos_lvt l=20n nfin=1 why="master input gate, PMOS half; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 280 170 0 1 {name=l_280_170 lab=m1}
C {lab_pin.sym} 240 140 0 0 {name=l_240_140 lab=cb}
C {lab_pin.sym} 280 110 0 1 {name=l_280_110 lab=oe}
C {lab_pin.sym} 280 140 0 1 {name=l_280_140 lab=vdd}
C {devices/pfet.sym} 520 140 0 0 {name=Nma_1 model=pmos_lvt l=20n nfin=1 why="master NAND(m, clrb): oe_clr forces mb high (stored 0)"}
C {lab_pin.sym} 540 170 0 1 {name=l_540_170 lab=mb1}
C {lab_pin.sym} 500 140 0 0 {name=l_500_140 lab=m1}
C {lab_pin.sym} 540 110 0 1 {name=l_540_110 lab=vdd}
C {lab_pin.sym} 540 140 0 1 {name=l_540_140 lab=vdd}
C {devices/pfet.sym} 780 140 0 0 {name=Nmb_1 model=pmos_lvt l=20n nfin=1 why="master NAND, clear input"}
C {lab_pin.sym} 800 170 0 1 {name=l_800_170 lab=mb1}
C {lab_pin.sym} 760 140 0 0 {name=l_760_140 lab=clrb}
C {lab_pin.sym} 800 110 0 1 {name=l_800_110 lab=vdd}
C {lab_pin.sym} 800 140 0 1 {name=l_800_140 lab=vdd}
C {devices/nfet.sym} 1040 140 0 0 {name=Nmc_1 model=nmos_lvt l=20n nfin=1 why="master NAND, NMOS stack; minimum"}
C {lab_pin.sym} 1060 110 0 1 {name=l_1060_110 lab=mb1}
C {lab_pin.sym} 1020 140 0 0 {name=l_1020_140 lab=m1}
C {lab_pin.sym} 1060 170 0 1 {name=l_1060_170 lab=x1}
C {lab_pin.sym} 1060 140 0 1 {name=l_1060_140 lab=vss}
C {devices/nfet.sym} 1300 140 0 0 {name=Nmd_1 model=nmos_lvt l=20n nfin=1 why="master NAND, NMOS stack, clear input"}
C {lab_pin.sym} 1320 110 0 1 {name=l_1320_110 lab=x1}
C {lab_pin.sym} 1280 140 0 0 {name=l_1280_140 lab=clrb}
C {lab_pin.sym} 1320 170 0 1 {name=l_1320_170 lab=vss}
C {lab_pin.sym} 1320 140 0 1 {name=l_1320_140 lab=vss}
C {devices/pfet.sym} 0 280 0 0 {name=Nfa_1 model=pmos_lvt l=20n nfin=1 why="master keeper (clocked inverter, on while in is low); minimum"}
C {lab_pin.sym} 20 310 0 1 {name=l_20_310 lab=fp1}
C {lab_pin.sym} -20 280 0 0 {name=l_-20_280 lab=mb1}
C {lab_pin.sym} 20 250 0 1 {name=l_20_250 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l_20_280 lab=vdd}
C {devices/pfet.sym} 260 280 0 0 {name=Nfb_1 model=pmos_lvt l=20n nfin=1 why="master keeper clock gate"}
C {lab_pin.sym} 280 310 0 1 {name=l_280_310 lab=m1}
C {lab_pin.sym} 240 280 0 0 {name=l_240_280 lab=c}
C {lab_pin.sym} 280 250 0 1 {name=l_280_250 lab=fp1}
C {lab_pin.sym} 280 280 0 1 {name=l_280_280 lab=vdd}
C {devices/nfet.sym} 520 280 0 0 {name=Nfc_1 model=nmos_lvt l=20n nfin=1 why="master keeper clock gate"}
C {lab_pin.sym} 540 250 0 1 {name=l_540_250 lab=m1}
C {lab_pin.sym} 500 280 0 0 {name=l_500_280 lab=cb}
C {lab_pin.sym} 540 310 0 1 {name=l_540_310 lab=fn1}
C {lab_pin.sym} 540 280 0 1 {name=l_540_280 lab=vss}
C {devices/nfet.sym} 780 280 0 0 {name=Nfd_1 model=nmos_lvt l=20n nfin=1 why="master keeper; minimum"}
C {lab_pin.sym} 800 250 0 1 {name=l_800_250 lab=fn1}
C {lab_pin.sym} 760 280 0 0 {name=l_760_280 lab=mb1}
C {lab_pin.sym} 800 310 0 1 {name=l_800_310 lab=vss}
C {lab_pin.sym} 800 280 0 1 {name=l_800_280 lab=vss}
C {devices/nfet.sym} 1040 280 0 0 {name=Nt2n_1 model=nmos_lvt l=20n nfin=1 why="slave input gate, open while in is low; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 1060 250 0 1 {name=l_1060_250 lab=s1}
C {lab_pin.sym} 1020 280 0 0 {name=l_1020_280 lab=cb}
C {lab_pin.sym} 1060 310 0 1 {name=l_1060_310 lab=mb1}
C {lab_pin.sym} 1060 280 0 1 {name=l_1060_280 lab=vss}
C {devices/pfet.sym} 1300 280 0 0 {name=Nt2p_1 model=pmos_lvt l=20n nfin=1 why="slave input gate, PMOS half; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 1320 310 0 1 {name=l_1320_310 lab=s1}
C {lab_pin.sym} 1280 280 0 0 {name=l_1280_280 lab=c}
C {lab_pin.sym} 1320 250 0 1 {name=l_1320_250 lab=mb1}
C {lab_pin.sym} 1320 280 0 1 {name=l_1320_280 lab=vdd}
C {devices/pfet.sym} 0 420 0 0 {name=Nqa_1 model=pmos_lvt l=20n nfin=1 why="slave NOR(s, oe_clr): oe_clr forces q low at once"}
C {lab_pin.sym} 20 450 0 1 {name=l_20_450 lab=pq1}
C {lab_pin.sym} -20 420 0 0 {name=l_-20_420 lab=s1}
C {lab_pin.sym} 20 390 0 1 {name=l_20_390 lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l_20_420 lab=vdd}
C {devices/pfet.sym} 260 420 0 0 {name=Nqb_1 model=pmos_lvt l=20n nfin=1 why="slave NOR, clear input"}
C {lab_pin.sym} 280 450 0 1 {name=l_280_450 lab=q1}
C {lab_pin.sym} 240 420 0 0 {name=l_240_420 lab=oe_clr}
C {lab_pin.sym} 280 390 0 1 {name=l_280_390 lab=pq1}
C {lab_pin.sym} 280 420 0 1 {name=l_280_420 lab=vdd}
C {devices/nfet.sym} 520 420 0 0 {name=Nqc_1 model=nmos_lvt l=20n nfin=1 why="slave NOR pull-down; minimum"}
C {lab_pin.sym} 540 390 0 1 {name=l_540_390 lab=q1}
C {lab_pin.sym} 500 420 0 0 {name=l_500_420 lab=s1}
C {lab_pin.sym} 540 450 0 1 {name=l_540_450 lab=vss}
C {lab_pin.sym} 540 420 0 1 {name=l_540_420 lab=vss}
C {devices/nfet.sym} 780 420 0 0 {name=Nqd_1 model=nmos_lvt l=20n nfin=1 why="slave NOR, clear pull-down"}
C {lab_pin.sym} 800 390 0 1 {name=l_800_390 lab=q1}
C {lab_pin.sym} 760 420 0 0 {name=l_760_420 lab=oe_clr}
C {lab_pin.sym} 800 450 0 1 {name=l_800_450 lab=vss}
C {lab_pin.sym} 800 420 0 1 {name=l_800_420 lab=vss}
C {devices/pfet.sym} 1040 420 0 0 {name=Nga_1 model=pmos_lvt l=20n nfin=1 why="slave keeper (clocked inverter, on while in is high); minimum"}
C {lab_pin.sym} 1060 450 0 1 {name=l_1060_450 lab=gp1}
C {lab_pin.sym} 1020 420 0 0 {name=l_1020_420 lab=q1}
C {lab_pin.sym} 1060 390 0 1 {name=l_1060_390 lab=vdd}
C {lab_pin.sym} 1060 420 0 1 {name=l_1060_420 lab=vdd}
C {devices/pfet.sym} 1300 420 0 0 {name=Ngb_1 model=pmos_lvt l=20n nfin=1 why="slave keeper clock gate"}
C {lab_pin.sym} 1320 450 0 1 {name=l_1320_450 lab=s1}
C {lab_pin.sym} 1280 420 0 0 {name=l_1280_420 lab=cb}
C {lab_pin.sym} 1320 390 0 1 {name=l_1320_390 lab=gp1}
C {lab_pin.sym} 1320 420 0 1 {name=l_1320_420 lab=vdd}
C {devices/nfet.sym} 0 560 0 0 {name=Ngc_1 model=nmos_lvt l=20n nfin=1 why="slave keeper clock gate"}
C {lab_pin.sym} 20 530 0 1 {name=l_20_530 lab=s1}
C {lab_pin.sym} -20 560 0 0 {name=l_-20_560 lab=c}
C {lab_pin.sym} 20 590 0 1 {name=l_20_590 lab=gn1}
C {lab_pin.sym} 20 560 0 1 {name=l_20_560 lab=vss}
C {devices/nfet.sym} 260 560 0 0 {name=Ngd_1 model=nmos_lvt l=20n nfin=1 why="slave keeper; minimum"}
C {lab_pin.sym} 280 530 0 1 {name=l_280_530 lab=gn1}
C {lab_pin.sym} 240 560 0 0 {name=l_240_560 lab=q1}
C {lab_pin.sym} 280 590 0 1 {name=l_280_590 lab=vss}
C {lab_pin.sym} 280 560 0 1 {name=l_280_560 lab=vss}
C {capa.sym} 520 560 0 0 {name=Cw_m1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 530 0 0 {name=l_520_530 lab=m1}
C {lab_pin.sym} 520 590 0 0 {name=l_520_590 lab=vss}
C {capa.sym} 780 560 0 0 {name=Cw_mb1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 530 0 0 {name=l_780_530 lab=mb1}
C {lab_pin.sym} 780 590 0 0 {name=l_780_590 lab=vss}
C {capa.sym} 1040 560 0 0 {name=Cw_x1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 530 0 0 {name=l_1040_530 lab=x1}
C {lab_pin.sym} 1040 590 0 0 {name=l_1040_590 lab=vss}
C {capa.sym} 1300 560 0 0 {name=Cw_fp1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 530 0 0 {name=l_1300_530 lab=fp1}
C {lab_pin.sym} 1300 590 0 0 {name=l_1300_590 lab=vss}
C {capa.sym} 0 700 0 0 {name=Cw_fn1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 670 0 0 {name=l_0_670 lab=fn1}
C {lab_pin.sym} 0 730 0 0 {name=l_0_730 lab=vss}
C {capa.sym} 260 700 0 0 {name=Cw_s1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 670 0 0 {name=l_260_670 lab=s1}
C {lab_pin.sym} 260 730 0 0 {name=l_260_730 lab=vss}
C {capa.sym} 520 700 0 0 {name=Cw_pq1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 670 0 0 {name=l_520_670 lab=pq1}
C {lab_pin.sym} 520 730 0 0 {name=l_520_730 lab=vss}
C {capa.sym} 780 700 0 0 {name=Cw_gp1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 670 0 0 {name=l_780_670 lab=gp1}
C {lab_pin.sym} 780 730 0 0 {name=l_780_730 lab=vss}
C {capa.sym} 1040 700 0 0 {name=Cw_gn1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 670 0 0 {name=l_1040_670 lab=gn1}
C {lab_pin.sym} 1040 730 0 0 {name=l_1040_730 lab=vss}
C {devices/nfet.sym} 1300 700 0 0 {name=Nt1n_2 model=nmos_lvt l=20n nfin=1 why="master input gate, open while in is high; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 1320 670 0 1 {name=l_1320_670 lab=m2}
C {lab_pin.sym} 1280 700 0 0 {name=l_1280_700 lab=c}
C {lab_pin.sym} 1320 730 0 1 {name=l_1320_730 lab=q1}
C {lab_pin.sym} 1320 700 0 1 {name=l_1320_700 lab=vss}
C {devices/pfet.sym} 0 840 0 0 {name=Nt1p_2 model=pmos_lvt l=20n nfin=1 why="master input gate, PMOS half; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 20 870 0 1 {name=l_20_870 lab=m2}
C {lab_pin.sym} -20 840 0 0 {name=l_-20_840 lab=cb}
C {lab_pin.sym} 20 810 0 1 {name=l_20_810 lab=q1}
C {lab_pin.sym} 20 840 0 1 {name=l_20_840 lab=vdd}
C {devices/pfet.sym} 260 840 0 0 {name=Nma_2 model=pmos_lvt l=20n nfin=1 why="master NAND(m, clrb): oe_clr forces mb high (stored 0)"}
C {lab_pin.sym} 280 870 0 1 {name=l_280_870 lab=mb2}
C {lab_pin.sym} 240 840 0 0 {name=l_240_840 lab=m2}
C {lab_pin.sym} 280 810 0 1 {name=l_280_810 lab=vdd}
C {lab_pin.sym} 280 840 0 1 {name=l_280_840 lab=vdd}
C {devices/pfet.sym} 520 840 0 0 {name=Nmb_2 model=pmos_lvt l=20n nfin=1 why="master NAND, clear input"}
C {lab_pin.sym} 540 870 0 1 {name=l_540_870 lab=mb2}
C {lab_pin.sym} 500 840 0 0 {name=l_500_840 lab=clrb}
C {lab_pin.sym} 540 810 0 1 {name=l_540_810 lab=vdd}
C {lab_pin.sym} 540 840 0 1 {name=l_540_840 lab=vdd}
C {devices/nfet.sym} 780 840 0 0 {name=Nmc_2 model=nmos_lvt l=20n nfin=1 why="master NAND, NMOS stack; minimum"}
C {lab_pin.sym} 800 810 0 1 {name=l_800_810 lab=mb2}
C {lab_pin.sym} 760 840 0 0 {name=l_760_840 lab=m2}
C {lab_pin.sym} 800 870 0 1 {name=l_800_870 lab=x2}
C {lab_pin.sym} 800 840 0 1 {name=l_800_840 lab=vss}
C {devices/nfet.sym} 1040 840 0 0 {name=Nmd_2 model=nmos_lvt l=20n nfin=1 why="master NAND, NMOS stack, clear input"}
C {lab_pin.sym} 1060 810 0 1 {name=l_1060_810 lab=x2}
C {lab_pin.sym} 1020 840 0 0 {name=l_1020_840 lab=clrb}
C {lab_pin.sym} 1060 870 0 1 {name=l_1060_870 lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l_1060_840 lab=vss}
C {devices/pfet.sym} 1300 840 0 0 {name=Nfa_2 model=pmos_lvt l=20n nfin=1 why="master keeper (clocked inverter, on while in is low); minimum"}
C {lab_pin.sym} 1320 870 0 1 {name=l_1320_870 lab=fp2}
C {lab_pin.sym} 1280 840 0 0 {name=l_1280_840 lab=mb2}
C {lab_pin.sym} 1320 810 0 1 {name=l_1320_810 lab=vdd}
C {lab_pin.sym} 1320 840 0 1 {name=l_1320_840 lab=vdd}
C {devices/pfet.sym} 0 980 0 0 {name=Nfb_2 model=pmos_lvt l=20n nfin=1 why="master keeper clock gate"}
C {lab_pin.sym} 20 1010 0 1 {name=l_20_1010 lab=m2}
C {lab_pin.sym} -20 980 0 0 {name=l_-20_980 lab=c}
C {lab_pin.sym} 20 950 0 1 {name=l_20_950 lab=fp2}
C {lab_pin.sym} 20 980 0 1 {name=l_20_980 lab=vdd}
C {devices/nfet.sym} 260 980 0 0 {name=Nfc_2 model=nmos_lvt l=20n nfin=1 why="master keeper clock gate"}
C {lab_pin.sym} 280 950 0 1 {name=l_280_950 lab=m2}
C {lab_pin.sym} 240 980 0 0 {name=l_240_980 lab=cb}
C {lab_pin.sym} 280 1010 0 1 {name=l_280_1010 lab=fn2}
C {lab_pin.sym} 280 980 0 1 {name=l_280_980 lab=vss}
C {devices/nfet.sym} 520 980 0 0 {name=Nfd_2 model=nmos_lvt l=20n nfin=1 why="master keeper; minimum"}
C {lab_pin.sym} 540 950 0 1 {name=l_540_950 lab=fn2}
C {lab_pin.sym} 500 980 0 0 {name=l_500_980 lab=mb2}
C {lab_pin.sym} 540 1010 0 1 {name=l_540_1010 lab=vss}
C {lab_pin.sym} 540 980 0 1 {name=l_540_980 lab=vss}
C {devices/nfet.sym} 780 980 0 0 {name=Nt2n_2 model=nmos_lvt l=20n nfin=1 why="slave input gate, open while in is low; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 800 950 0 1 {name=l_800_950 lab=s2}
C {lab_pin.sym} 760 980 0 0 {name=l_760_980 lab=cb}
C {lab_pin.sym} 800 1010 0 1 {name=l_800_1010 lab=mb2}
C {lab_pin.sym} 800 980 0 1 {name=l_800_980 lab=vss}
C {devices/pfet.sym} 1040 980 0 0 {name=Nt2p_2 model=pmos_lvt l=20n nfin=1 why="slave input gate, PMOS half; minimum: retiming has half a period to settle"}
C {lab_pin.sym} 1060 1010 0 1 {name=l_1060_1010 lab=s2}
C {lab_pin.sym} 1020 980 0 0 {name=l_1020_980 lab=c}
C {lab_pin.sym} 1060 950 0 1 {name=l_1060_950 lab=mb2}
C {lab_pin.sym} 1060 980 0 1 {name=l_1060_980 lab=vdd}
C {devices/pfet.sym} 1300 980 0 0 {name=Nqa_2 model=pmos_lvt l=20n nfin=2 why="slave NOR pull-up: drives en's 32 fins, half a period to rise"}
C {lab_pin.sym} 1320 1010 0 1 {name=l_1320_1010 lab=pq2}
C {lab_pin.sym} 1280 980 0 0 {name=l_1280_980 lab=s2}
C {lab_pin.sym} 1320 950 0 1 {name=l_1320_950 lab=vdd}
C {lab_pin.sym} 1320 980 0 1 {name=l_1320_980 lab=vdd}
C {devices/pfet.sym} 0 1120 0 0 {name=Nqb_2 model=pmos_lvt l=20n nfin=2 why="slave NOR, clear input"}
C {lab_pin.sym} 20 1150 0 1 {name=l_20_1150 lab=en}
C {lab_pin.sym} -20 1120 0 0 {name=l_-20_1120 lab=oe_clr}
C {lab_pin.sym} 20 1090 0 1 {name=l_20_1090 lab=pq2}
C {lab_pin.sym} 20 1120 0 1 {name=l_20_1120 lab=vdd}
C {devices/nfet.sym} 260 1120 0 0 {name=Nqc_2 model=nmos_lvt l=20n nfin=4 why="slave NOR pull-down: pulls en low, driving the gate's 32 fins"}
C {lab_pin.sym} 280 1090 0 1 {name=l_280_1090 lab=en}
C {lab_pin.sym} 240 1120 0 0 {name=l_240_1120 lab=s2}
C {lab_pin.sym} 280 1150 0 1 {name=l_280_1150 lab=vss}
C {lab_pin.sym} 280 1120 0 1 {name=l_280_1120 lab=vss}
C {devices/nfet.sym} 520 1120 0 0 {name=Nqd_2 model=nmos_lvt l=20n nfin=6 why="slave NOR, clear pull-down: 6 fins shut the gate within 60 ps of oe_clr at ss"}
C {lab_pin.sym} 540 1090 0 1 {name=l_540_1090 lab=en}
C {lab_pin.sym} 500 1120 0 0 {name=l_500_1120 lab=oe_clr}
C {lab_pin.sym} 540 1150 0 1 {name=l_540_1150 lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l_540_1120 lab=vss}
C {devices/pfet.sym} 780 1120 0 0 {name=Nga_2 model=pmos_lvt l=20n nfin=1 why="slave keeper (clocked inverter, on while in is high); minimum"}
C {lab_pin.sym} 800 1150 0 1 {name=l_800_1150 lab=gp2}
C {lab_pin.sym} 760 1120 0 0 {name=l_760_1120 lab=en}
C {lab_pin.sym} 800 1090 0 1 {name=l_800_1090 lab=vdd}
C {lab_pin.sym} 800 1120 0 1 {name=l_800_1120 lab=vdd}
C {devices/pfet.sym} 1040 1120 0 0 {name=Ngb_2 model=pmos_lvt l=20n nfin=1 why="slave keeper clock gate"}
C {lab_pin.sym} 1060 1150 0 1 {name=l_1060_1150 lab=s2}
C {lab_pin.sym} 1020 1120 0 0 {name=l_1020_1120 lab=cb}
C {lab_pin.sym} 1060 1090 0 1 {name=l_1060_1090 lab=gp2}
C {lab_pin.sym} 1060 1120 0 1 {name=l_1060_1120 lab=vdd}
C {devices/nfet.sym} 1300 1120 0 0 {name=Ngc_2 model=nmos_lvt l=20n nfin=1 why="slave keeper clock gate"}
C {lab_pin.sym} 1320 1090 0 1 {name=l_1320_1090 lab=s2}
C {lab_pin.sym} 1280 1120 0 0 {name=l_1280_1120 lab=c}
C {lab_pin.sym} 1320 1150 0 1 {name=l_1320_1150 lab=gn2}
C {lab_pin.sym} 1320 1120 0 1 {name=l_1320_1120 lab=vss}
C {devices/nfet.sym} 0 1260 0 0 {name=Ngd_2 model=nmos_lvt l=20n nfin=1 why="slave keeper; minimum"}
C {lab_pin.sym} 20 1230 0 1 {name=l_20_1230 lab=gn2}
C {lab_pin.sym} -20 1260 0 0 {name=l_-20_1260 lab=en}
C {lab_pin.sym} 20 1290 0 1 {name=l_20_1290 lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l_20_1260 lab=vss}
C {capa.sym} 260 1260 0 0 {name=Cw_m2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1230 0 0 {name=l_260_1230 lab=m2}
C {lab_pin.sym} 260 1290 0 0 {name=l_260_1290 lab=vss}
C {capa.sym} 520 1260 0 0 {name=Cw_mb2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1230 0 0 {name=l_520_1230 lab=mb2}
C {lab_pin.sym} 520 1290 0 0 {name=l_520_1290 lab=vss}
C {capa.sym} 780 1260 0 0 {name=Cw_x2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1230 0 0 {name=l_780_1230 lab=x2}
C {lab_pin.sym} 780 1290 0 0 {name=l_780_1290 lab=vss}
C {capa.sym} 1040 1260 0 0 {name=Cw_fp2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1230 0 0 {name=l_1040_1230 lab=fp2}
C {lab_pin.sym} 1040 1290 0 0 {name=l_1040_1290 lab=vss}
C {capa.sym} 1300 1260 0 0 {name=Cw_fn2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1230 0 0 {name=l_1300_1230 lab=fn2}
C {lab_pin.sym} 1300 1290 0 0 {name=l_1300_1290 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_s2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1370 0 0 {name=l_0_1370 lab=s2}
C {lab_pin.sym} 0 1430 0 0 {name=l_0_1430 lab=vss}
C {capa.sym} 260 1400 0 0 {name=Cw_pq2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1370 0 0 {name=l_260_1370 lab=pq2}
C {lab_pin.sym} 260 1430 0 0 {name=l_260_1430 lab=vss}
C {capa.sym} 520 1400 0 0 {name=Cw_gp2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1370 0 0 {name=l_520_1370 lab=gp2}
C {lab_pin.sym} 520 1430 0 0 {name=l_520_1430 lab=vss}
C {capa.sym} 780 1400 0 0 {name=Cw_gn2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1370 0 0 {name=l_780_1370 lab=gn2}
C {lab_pin.sym} 780 1430 0 0 {name=l_780_1430 lab=vss}
C {devices/pfet.sym} 1040 1400 0 0 {name=Nga_in model=pmos_lvt l=20n nfin=8 why="gate NAND pull-up: 8 fins, so out's fall nearly matches its rise (duty within 48 to 52 %)"}
C {lab_pin.sym} 1060 1430 0 1 {name=l_1060_1430 lab=g}
C {lab_pin.sym} 1020 1400 0 0 {name=l_1020_1400 lab=in}
C {lab_pin.sym} 1060 1370 0 1 {name=l_1060_1370 lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l_1060_1400 lab=vdd}
C {devices/pfet.sym} 1300 1400 0 0 {name=Nga_en model=pmos_lvt l=20n nfin=6 why="gate NAND, en pull-up: 6 fins lift g at oe_clr against the 28-fin en device"}
C {lab_pin.sym} 1320 1430 0 1 {name=l_1320_1430 lab=g}
C {lab_pin.sym} 1280 1400 0 0 {name=l_1280_1400 lab=en}
C {lab_pin.sym} 1320 1370 0 1 {name=l_1320_1370 lab=vdd}
C {lab_pin.sym} 1320 1400 0 1 {name=l_1320_1400 lab=vdd}
C {devices/nfet.sym} 0 1540 0 0 {name=Ngn_in model=nmos_lvt l=20n nfin=20 why="gate NAND, in next to the output: 20 fins keep the threshold low for dl_out's slow rising edge"}
C {lab_pin.sym} 20 1510 0 1 {name=l_20_1510 lab=g}
C {lab_pin.sym} -20 1540 0 0 {name=l_-20_1540 lab=in}
C {lab_pin.sym} 20 1570 0 1 {name=l_20_1570 lab=gx}
C {lab_pin.sym} 20 1540 0 1 {name=l_20_1540 lab=vss}
C {devices/nfet.sym} 260 1540 0 0 {name=Ngn_en model=nmos_lvt l=20n nfin=28 why="gate NAND, en at the foot: 28 fins lower the stack at no cost on dl_out"}
C {lab_pin.sym} 280 1510 0 1 {name=l_280_1510 lab=gx}
C {lab_pin.sym} 240 1540 0 0 {name=l_240_1540 lab=en}
C {lab_pin.sym} 280 1570 0 1 {name=l_280_1570 lab=vss}
C {lab_pin.sym} 280 1540 0 1 {name=l_280_1540 lab=vss}
C {devices/pfet.sym} 1560 1540 0 0 {name=Ntgx model=pmos_lvt l=20n nfin=1 why="tie: keeps gx from floating while the gate is shut; minimum"}
C {lab_pin.sym} 1580 1570 0 1 {name=l_1580_1570 lab=gx}
C {lab_pin.sym} 1540 1540 0 0 {name=l_1540_1540 lab=en}
C {lab_pin.sym} 1580 1510 0 1 {name=l_1580_1510 lab=vdd}
C {lab_pin.sym} 1580 1540 0 1 {name=l_1580_1540 lab=vdd}
C {devices/pfet.sym} 520 1540 0 0 {name=Np_drv model=pmos_lvt l=20n nfin=32 why="driver into 20 fF plus the spine: fan-out about 6 from 64 fins; equal P/N for equal edges"}
C {lab_pin.sym} 540 1570 0 1 {name=l_540_1570 lab=out}
C {lab_pin.sym} 500 1540 0 0 {name=l_500_1540 lab=g}
C {lab_pin.sym} 540 1510 0 1 {name=l_540_1510 lab=vdd}
C {lab_pin.sym} 540 1540 0 1 {name=l_540_1540 lab=vdd}
C {devices/nfet.sym} 780 1540 0 0 {name=Nn_drv model=nmos_lvt l=20n nfin=32 why="driver into 20 fF plus the spine: fan-out about 6 from 64 fins; equal P/N for equal edges"}
C {lab_pin.sym} 800 1510 0 1 {name=l_800_1510 lab=out}
C {lab_pin.sym} 760 1540 0 0 {name=l_760_1540 lab=g}
C {lab_pin.sym} 800 1570 0 1 {name=l_800_1570 lab=vss}
C {lab_pin.sym} 800 1540 0 1 {name=l_800_1540 lab=vss}
C {capa.sym} 1040 1540 0 0 {name=Cw_cb m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1510 0 0 {name=l_1040_1510 lab=cb}
C {lab_pin.sym} 1040 1570 0 0 {name=l_1040_1570 lab=vss}
C {capa.sym} 1300 1540 0 0 {name=Cw_c m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1510 0 0 {name=l_1300_1510 lab=c}
C {lab_pin.sym} 1300 1570 0 0 {name=l_1300_1570 lab=vss}
C {capa.sym} 0 1680 0 0 {name=Cw_clrb m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1650 0 0 {name=l_0_1650 lab=clrb}
C {lab_pin.sym} 0 1710 0 0 {name=l_0_1710 lab=vss}
C {capa.sym} 260 1680 0 0 {name=Cw_q1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1650 0 0 {name=l_260_1650 lab=q1}
C {lab_pin.sym} 260 1710 0 0 {name=l_260_1710 lab=vss}
C {capa.sym} 520 1680 0 0 {name=Cw_en m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1650 0 0 {name=l_520_1650 lab=en}
C {lab_pin.sym} 520 1710 0 0 {name=l_520_1710 lab=vss}
C {capa.sym} 780 1680 0 0 {name=Cw_g m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1650 0 0 {name=l_780_1650 lab=g}
C {lab_pin.sym} 780 1710 0 0 {name=l_780_1710 lab=vss}
C {capa.sym} 1040 1680 0 0 {name=Cw_gx m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1650 0 0 {name=l_1040_1650 lab=gx}
C {lab_pin.sym} 1040 1710 0 0 {name=l_1040_1710 lab=vss}
C {capa.sym} 1300 1680 0 0 {name=Cw_out m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1650 0 0 {name=l_1300_1650 lab=out}
C {lab_pin.sym} 1300 1710 0 0 {name=l_1300_1710 lab=vss}
