v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells/replica.sch: the delay of RX, OBUF, spine and decision edge} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -350 0 0 0 {name=p1 lab=in}
C {ipin.sym} -350 40 0 0 {name=p2 lab=trim[1:0]}
C {opin.sym} -350 80 0 0 {name=p3 lab=fb}
C {iopin.sym} -350 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -350 160 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Np_g_in model=pmos_lvt l=20n nfin=2 why="OBUF gate copy at 1/4 (8 -> 2 fins): sees dl_out's edge as OBUF does"}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 lab=vdd}
C {devices/pfet.sym} 260 0 0 0 {name=Np_g_en model=pmos_lvt l=20n nfin=1 why="OBUF gate copy, enable device held open (tied off)"}
C {lab_pin.sym} 280 30 0 1 {name=l_280_30 lab=g}
C {lab_pin.sym} 240 0 0 0 {name=l_240_0 lab=vdd}
C {lab_pin.sym} 280 -30 0 1 {name=l_280_-30 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l_280_0 lab=vdd}
C {devices/nfet.sym} 520 0 0 0 {name=Nn_g_in model=nmos_lvt l=20n nfin=5 why="OBUF gate copy at 1/4 (20 -> 5 fins), in next to the output as in OBUF"}
C {lab_pin.sym} 540 -30 0 1 {name=l_540_-30 lab=g}
C {lab_pin.sym} 500 0 0 0 {name=l_500_0 lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l_540_30 lab=gx}
C {lab_pin.sym} 540 0 0 1 {name=l_540_0 lab=vss}
C {devices/nfet.sym} 780 0 0 0 {name=Nn_g_en model=nmos_lvt l=20n nfin=7 why="OBUF gate copy at 1/4 (28 -> 7 fins), enable device on (tied to vdd)"}
C {lab_pin.sym} 800 -30 0 1 {name=l_800_-30 lab=gx}
C {lab_pin.sym} 760 0 0 0 {name=l_760_0 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l_800_30 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l_800_0 lab=vss}
C {devices/pfet.sym} 1040 0 0 0 {name=Np_drv model=pmos_lvt l=20n nfin=8 why="OBUF driver copy at 1/4 (32 -> 8 fins)"}
C {lab_pin.sym} 1060 30 0 1 {name=l_1060_30 lab=o}
C {lab_pin.sym} 1020 0 0 0 {name=l_1020_0 lab=g}
C {lab_pin.sym} 1060 -30 0 1 {name=l_1060_-30 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l_1060_0 lab=vdd}
C {devices/nfet.sym} 1300 0 0 0 {name=Nn_drv model=nmos_lvt l=20n nfin=8 why="OBUF driver copy at 1/4 (32 -> 8 fins)"}
C {lab_pin.sym} 1320 -30 0 1 {name=l_1320_-30 lab=o}
C {lab_pin.sym} 1280 0 0 0 {name=l_1280_0 lab=g}
C {lab_pin.sym} 1320 30 0 1 {name=l_1320_30 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l_1320_0 lab=vss}
C {capa.sym} 0 140 0 0 {name=Co m=1 value=\{0.5e-15*c_spread+wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 110 0 0 {name=l_0_110 lab=o}
C {lab_pin.sym} 0 170 0 0 {name=l_0_170 lab=vss}
C {devices/pfet.sym} 260 140 0 0 {name=Np_pre1 model=pmos_lvt l=20n nfin=2 why="spine repeater 1 pre-driver copy at 1/4 (9/8 -> 2/2)"}
C {lab_pin.sym} 280 170 0 1 {name=l_280_170 lab=a1}
C {lab_pin.sym} 240 140 0 0 {name=l_240_140 lab=o}
C {lab_pin.sym} 280 110 0 1 {name=l_280_110 lab=vdd}
C {lab_pin.sym} 280 140 0 1 {name=l_280_140 lab=vdd}
C {devices/nfet.sym} 520 140 0 0 {name=Nn_pre1 model=nmos_lvt l=20n nfin=2 why="spine repeater 1 pre-driver copy at 1/4 (9/8 -> 2/2)"}
C {lab_pin.sym} 540 110 0 1 {name=l_540_110 lab=a1}
C {lab_pin.sym} 500 140 0 0 {name=l_500_140 lab=o}
C {lab_pin.sym} 540 170 0 1 {name=l_540_170 lab=vss}
C {lab_pin.sym} 540 140 0 1 {name=l_540_140 lab=vss}
C {devices/pfet.sym} 780 140 0 0 {name=Np_drv1 model=pmos_lvt l=20n nfin=8 why="spine repeater 1 driver copy at 1/4 (32 -> 8)"}
C {lab_pin.sym} 800 170 0 1 {name=l_800_170 lab=b1}
C {lab_pin.sym} 760 140 0 0 {name=l_760_140 lab=a1}
C {lab_pin.sym} 800 110 0 1 {name=l_800_110 lab=vdd}
C {lab_pin.sym} 800 140 0 1 {name=l_800_140 lab=vdd}
C {devices/nfet.sym} 1040 140 0 0 {name=Nn_drv1 model=nmos_lvt l=20n nfin=8 why="spine repeater 1 driver copy at 1/4 (32 -> 8)"}
C {lab_pin.sym} 1060 110 0 1 {name=l_1060_110 lab=b1}
C {lab_pin.sym} 1020 140 0 0 {name=l_1020_140 lab=a1}
C {lab_pin.sym} 1060 170 0 1 {name=l_1060_170 lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l_1060_140 lab=vss}
C {devices/pfet.sym} 1300 140 0 0 {name=Np_pre2 model=pmos_lvt l=20n nfin=2 why="spine repeater 2 pre-driver copy at 1/4 (9/8 -> 2/2)"}
C {lab_pin.sym} 1320 170 0 1 {name=l_1320_170 lab=a2}
C {lab_pin.sym} 1280 140 0 0 {name=l_1280_140 lab=b1}
C {lab_pin.sym} 1320 110 0 1 {name=l_1320_110 lab=vdd}
C {lab_pin.sym} 1320 140 0 1 {name=l_1320_140 lab=vdd}
C {devices/nfet.sym} 0 280 0 0 {name=Nn_pre2 model=nmos_lvt l=20n nfin=2 why="spine repeater 2 pre-driver copy at 1/4 (9/8 -> 2/2)"}
C {lab_pin.sym} 20 250 0 1 {name=l_20_250 lab=a2}
C {lab_pin.sym} -20 280 0 0 {name=l_-20_280 lab=b1}
C {lab_pin.sym} 20 310 0 1 {name=l_20_310 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l_20_280 lab=vss}
C {devices/pfet.sym} 260 280 0 0 {name=Np_drv2 model=pmos_lvt l=20n nfin=8 why="spine repeater 2 driver copy at 1/4 (32 -> 8)"}
C {lab_pin.sym} 280 310 0 1 {name=l_280_310 lab=b2}
C {lab_pin.sym} 240 280 0 0 {name=l_240_280 lab=a2}
C {lab_pin.sym} 280 250 0 1 {name=l_280_250 lab=vdd}
C {lab_pin.sym} 280 280 0 1 {name=l_280_280 lab=vdd}
C {devices/nfet.sym} 520 280 0 0 {name=Nn_drv2 model=nmos_lvt l=20n nfin=8 why="spine repeater 2 driver copy at 1/4 (32 -> 8)"}
C {lab_pin.sym} 540 250 0 1 {name=l_540_250 lab=b2}
C {lab_pin.sym} 500 280 0 0 {name=l_500_280 lab=a2}
C {lab_pin.sym} 540 310 0 1 {name=l_540_310 lab=vss}
C {lab_pin.sym} 540 280 0 1 {name=l_540_280 lab=vss}
C {devices/pfet.sym} 780 280 0 0 {name=Np_pre3 model=pmos_lvt l=20n nfin=2 why="spine repeater 3 pre-driver copy at 1/4 (9/8 -> 2/2)"}
C {lab_pin.sym} 800 310 0 1 {name=l_800_310 lab=a3}
C {lab_pin.sym} 760 280 0 0 {name=l_760_280 lab=b2}
C {lab_pin.sym} 800 250 0 1 {name=l_800_250 lab=vdd}
C {lab_pin.sym} 800 280 0 1 {name=l_800_280 lab=vdd}
C {devices/nfet.sym} 1040 280 0 0 {name=Nn_pre3 model=nmos_lvt l=20n nfin=2 why="spine repeater 3 pre-driver copy at 1/4 (9/8 -> 2/2)"}
C {lab_pin.sym} 1060 250 0 1 {name=l_1060_250 lab=a3}
C {lab_pin.sym} 1020 280 0 0 {name=l_1020_280 lab=b2}
C {lab_pin.sym} 1060 310 0 1 {name=l_1060_310 lab=vss}
C {lab_pin.sym} 1060 280 0 1 {name=l_1060_280 lab=vss}
C {devices/pfet.sym} 1300 280 0 0 {name=Np_drv3 model=pmos_lvt l=20n nfin=8 why="spine repeater 3 driver copy at 1/4 (32 -> 8)"}
C {lab_pin.sym} 1320 310 0 1 {name=l_1320_310 lab=so}
C {lab_pin.sym} 1280 280 0 0 {name=l_1280_280 lab=a3}
C {lab_pin.sym} 1320 250 0 1 {name=l_1320_250 lab=vdd}
C {lab_pin.sym} 1320 280 0 1 {name=l_1320_280 lab=vdd}
C {devices/nfet.sym} 0 420 0 0 {name=Nn_drv3 model=nmos_lvt l=20n nfin=8 why="spine repeater 3 driver copy at 1/4 (32 -> 8)"}
C {lab_pin.sym} 20 390 0 1 {name=l_20_390 lab=so}
C {lab_pin.sym} -20 420 0 0 {name=l_-20_420 lab=a3}
C {lab_pin.sym} 20 450 0 1 {name=l_20_450 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l_20_420 lab=vss}
C {capa.sym} 260 420 0 0 {name=Cso m=1 value=\{0.35e-15*c_spread+wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 390 0 0 {name=l_260_390 lab=so}
C {lab_pin.sym} 260 450 0 0 {name=l_260_450 lab=vss}
C {res.sym} 520 420 0 0 {name=Rpad m=1 value=\{2000*r_spread\}}
C {lab_pin.sym} 520 390 0 0 {name=l_520_390 lab=so}
C {lab_pin.sym} 520 450 0 0 {name=l_520_450 lab=padr}
C {capa.sym} 780 420 0 0 {name=Cpad m=1 value=\{0.25e-15*c_spread+wire_ff*1e-15*c_spread\} why="pad C copy 0.25 fF, not 30 fF / 40: the RX copy's 8 / 10 fins add 0.8 fF; replica within -0.6 to +0.6 ps of the main path"}
C {lab_pin.sym} 780 390 0 0 {name=l_780_390 lab=padr}
C {lab_pin.sym} 780 450 0 0 {name=l_780_450 lab=vss}
C {devices/pfet.sym} 1040 420 0 0 {name=Np_rx1 model=pmos_lvt l=20n nfin=8 why="RX input stage copy at 1/2 (16 -> 8)"}
C {lab_pin.sym} 1060 450 0 1 {name=l_1060_450 lab=rn1}
C {lab_pin.sym} 1020 420 0 0 {name=l_1020_420 lab=padr}
C {lab_pin.sym} 1060 390 0 1 {name=l_1060_390 lab=vdd}
C {lab_pin.sym} 1060 420 0 1 {name=l_1060_420 lab=vdd}
C {devices/nfet.sym} 1300 420 0 0 {name=Nn_rx1 model=nmos_lvt l=20n nfin=10 why="RX input stage copy at 1/2 (20 -> 10)"}
C {lab_pin.sym} 1320 390 0 1 {name=l_1320_390 lab=rn1}
C {lab_pin.sym} 1280 420 0 0 {name=l_1280_420 lab=padr}
C {lab_pin.sym} 1320 450 0 1 {name=l_1320_450 lab=vss}
C {lab_pin.sym} 1320 420 0 1 {name=l_1320_420 lab=vss}
C {devices/pfet.sym} 0 560 0 0 {name=Np_rx2 model=pmos_lvt l=20n nfin=6 why="RX output stage copy at 1/2 (12 -> 6)"}
C {lab_pin.sym} 20 590 0 1 {name=l_20_590 lab=ckr}
C {lab_pin.sym} -20 560 0 0 {name=l_-20_560 lab=rn1}
C {lab_pin.sym} 20 530 0 1 {name=l_20_530 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l_20_560 lab=vdd}
C {devices/nfet.sym} 260 560 0 0 {name=Nn_rx2 model=nmos_lvt l=20n nfin=6 why="RX output stage copy at 1/2 (12 -> 6)"}
C {lab_pin.sym} 280 530 0 1 {name=l_280_530 lab=ckr}
C {lab_pin.sym} 240 560 0 0 {name=l_240_560 lab=rn1}
C {lab_pin.sym} 280 590 0 1 {name=l_280_590 lab=vss}
C {lab_pin.sym} 280 560 0 1 {name=l_280_560 lab=vss}
C {devices/pfet.sym} 520 560 0 0 {name=Np_ckd model=pmos_lvt l=20n nfin=5 why="dummy: the rest of TCTRL's ck load, halved, so the RX copy sees RX's fan-out"}
C {lab_pin.sym} 540 590 0 1 {name=l_540_590 lab=ckd}
C {lab_pin.sym} 500 560 0 0 {name=l_500_560 lab=ckr}
C {lab_pin.sym} 540 530 0 1 {name=l_540_530 lab=vdd}
C {lab_pin.sym} 540 560 0 1 {name=l_540_560 lab=vdd}
C {devices/nfet.sym} 780 560 0 0 {name=Nn_ckd model=nmos_lvt l=20n nfin=5 why="dummy: the rest of TCTRL's ck load, halved, so the RX copy sees RX's fan-out"}
C {lab_pin.sym} 800 530 0 1 {name=l_800_530 lab=ckd}
C {lab_pin.sym} 760 560 0 0 {name=l_760_560 lab=ckr}
C {lab_pin.sym} 800 590 0 1 {name=l_800_590 lab=vss}
C {lab_pin.sym} 800 560 0 1 {name=l_800_560 lab=vss}
C {devices/pfet.sym} 1040 560 0 0 {name=Np_ckc model=pmos_lvt l=20n nfin=3 why="copy of TCTRL's ckc inverter (3/3): ck's rising edge makes ckc fall"}
C {lab_pin.sym} 1060 590 0 1 {name=l_1060_590 lab=ckc}
C {lab_pin.sym} 1020 560 0 0 {name=l_1020_560 lab=ckr}
C {lab_pin.sym} 1060 530 0 1 {name=l_1060_530 lab=vdd}
C {lab_pin.sym} 1060 560 0 1 {name=l_1060_560 lab=vdd}
C {devices/nfet.sym} 1300 560 0 0 {name=Nn_ckc model=nmos_lvt l=20n nfin=3 why="copy of TCTRL's ckc inverter (3/3): ck's rising edge makes ckc fall"}
C {lab_pin.sym} 1320 530 0 1 {name=l_1320_530 lab=ckc}
C {lab_pin.sym} 1280 560 0 0 {name=l_1280_560 lab=ckr}
C {lab_pin.sym} 1320 590 0 1 {name=l_1320_590 lab=vss}
C {lab_pin.sym} 1320 560 0 1 {name=l_1320_560 lab=vss}
C {devices/nfet.sym} 0 700 0 0 {name=Nn_z_ckc model=nmos_lvt l=20n nfin=2 why="copy of TCTRL's z = NOR2(ckc, hs), ckc NMOS"}
C {lab_pin.sym} 20 670 0 1 {name=l_20_670 lab=z}
C {lab_pin.sym} -20 700 0 0 {name=l_-20_700 lab=ckc}
C {lab_pin.sym} 20 730 0 1 {name=l_20_730 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l_20_700 lab=vss}
C {devices/nfet.sym} 260 700 0 0 {name=Nn_z_hs model=nmos_lvt l=20n nfin=2 why="copy of z's hs NMOS, held off (hs low in the window)"}
C {lab_pin.sym} 280 670 0 1 {name=l_280_670 lab=z}
C {lab_pin.sym} 240 700 0 0 {name=l_240_700 lab=vss}
C {lab_pin.sym} 280 730 0 1 {name=l_280_730 lab=vss}
C {lab_pin.sym} 280 700 0 1 {name=l_280_700 lab=vss}
C {devices/pfet.sym} 520 700 0 0 {name=Np_z_ckc model=pmos_lvt l=20n nfin=6 why="copy of z's PMOS stack, ckc device next to z: z rises when ckc falls"}
C {lab_pin.sym} 540 730 0 1 {name=l_540_730 lab=z}
C {lab_pin.sym} 500 700 0 0 {name=l_500_700 lab=ckc}
C {lab_pin.sym} 540 670 0 1 {name=l_540_670 lab=zp}
C {lab_pin.sym} 540 700 0 1 {name=l_540_700 lab=vdd}
C {devices/pfet.sym} 780 700 0 0 {name=Np_z_hs model=pmos_lvt l=20n nfin=6 why="copy of z's PMOS stack, hs device held on"}
C {lab_pin.sym} 800 730 0 1 {name=l_800_730 lab=zp}
C {lab_pin.sym} 760 700 0 0 {name=l_760_700 lab=vss}
C {lab_pin.sym} 800 670 0 1 {name=l_800_670 lab=vdd}
C {lab_pin.sym} 800 700 0 1 {name=l_800_700 lab=vdd}
C {devices/nfet.sym} 1040 700 0 0 {name=Nn_sr_z model=nmos_lvt l=20n nfin=4 why="copy of TCTRL's sample_range = NOR2(z, c1bs): z's rise pulls it down (the decision edge)"}
C {lab_pin.sym} 1060 670 0 1 {name=l_1060_670 lab=srb}
C {lab_pin.sym} 1020 700 0 0 {name=l_1020_700 lab=z}
C {lab_pin.sym} 1060 730 0 1 {name=l_1060_730 lab=vss}
C {lab_pin.sym} 1060 700 0 1 {name=l_1060_700 lab=vss}
C {devices/nfet.sym} 1300 700 0 0 {name=Nn_sr_c1 model=nmos_lvt l=20n nfin=4 why="copy of sample_range's c1bs NMOS, held off"}
C {lab_pin.sym} 1320 670 0 1 {name=l_1320_670 lab=srb}
C {lab_pin.sym} 1280 700 0 0 {name=l_1280_700 lab=vss}
C {lab_pin.sym} 1320 730 0 1 {name=l_1320_730 lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l_1320_700 lab=vss}
C {devices/pfet.sym} 0 840 0 0 {name=Np_sr_z model=pmos_lvt l=20n nfin=6 why="copy of sample_range's PMOS stack, z device next to the output"}
C {lab_pin.sym} 20 870 0 1 {name=l_20_870 lab=srb}
C {lab_pin.sym} -20 840 0 0 {name=l_-20_840 lab=z}
C {lab_pin.sym} 20 810 0 1 {name=l_20_810 lab=srp}
C {lab_pin.sym} 20 840 0 1 {name=l_20_840 lab=vdd}
C {devices/pfet.sym} 260 840 0 0 {name=Np_sr_c1 model=pmos_lvt l=20n nfin=6 why="copy of sample_range's PMOS stack, c1bs device held on"}
C {lab_pin.sym} 280 870 0 1 {name=l_280_870 lab=srp}
C {lab_pin.sym} 240 840 0 0 {name=l_240_840 lab=vss}
C {lab_pin.sym} 280 810 0 1 {name=l_280_810 lab=vdd}
C {lab_pin.sym} 280 840 0 1 {name=l_280_840 lab=vdd}
C {devices/pfet.sym} 520 840 0 0 {name=Np_t1b model=pmos_lvt l=20n nfin=1 why="trim[1] inverted for the weight -2 switch; static, minimum"}
C {lab_pin.sym} 540 870 0 1 {name=l_540_870 lab=t1b}
C {lab_pin.sym} 500 840 0 0 {name=l_500_840 lab=trim[1]}
C {lab_pin.sym} 540 810 0 1 {name=l_540_810 lab=vdd}
C {lab_pin.sym} 540 840 0 1 {name=l_540_840 lab=vdd}
C {devices/nfet.sym} 780 840 0 0 {name=Nn_t1b model=nmos_lvt l=20n nfin=1 why="trim[1] inverted for the weight -2 switch; static, minimum"}
C {lab_pin.sym} 800 810 0 1 {name=l_800_810 lab=t1b}
C {lab_pin.sym} 760 840 0 0 {name=l_760_840 lab=trim[1]}
C {lab_pin.sym} 800 870 0 1 {name=l_800_870 lab=vss}
C {lab_pin.sym} 800 840 0 1 {name=l_800_840 lab=vss}
C {devices/nfet.sym} 1040 840 0 0 {name=Nt1 model=nmos_lvt l=20n nfin=4 why="trim weight -2: NMOS switch, on while trim[1] = 0 (reset): Ct1 loads fb's rising edge; off at 1"}
C {lab_pin.sym} 1060 810 0 1 {name=l_1060_810 lab=fb}
C {lab_pin.sym} 1020 840 0 0 {name=l_1020_840 lab=t1b}
C {lab_pin.sym} 1060 870 0 1 {name=l_1060_870 lab=m1}
C {lab_pin.sym} 1060 840 0 1 {name=l_1060_840 lab=vss}
C {capa.sym} 1300 840 0 0 {name=Ct1 m=1 value=\{1.4e-15*c_spread\}}
C {lab_pin.sym} 1300 810 0 0 {name=l_1300_810 lab=m1}
C {lab_pin.sym} 1300 870 0 0 {name=l_1300_870 lab=vss}
C {res.sym} 0 980 0 0 {name=Rt1 m=1 value=\{1e9*r_spread\}}
C {lab_pin.sym} 0 950 0 0 {name=l_0_950 lab=m1}
C {lab_pin.sym} 0 1010 0 0 {name=l_0_1010 lab=vss}
C {devices/nfet.sym} 260 980 0 0 {name=Nt0 model=nmos_lvt l=20n nfin=4 why="trim weight +1: NMOS switch, on only while trim[0] = 1: Ct0 loads fb"}
C {lab_pin.sym} 280 950 0 1 {name=l_280_950 lab=fb}
C {lab_pin.sym} 240 980 0 0 {name=l_240_980 lab=trim[0]}
C {lab_pin.sym} 280 1010 0 1 {name=l_280_1010 lab=m0}
C {lab_pin.sym} 280 980 0 1 {name=l_280_980 lab=vss}
C {capa.sym} 520 980 0 0 {name=Ct0 m=1 value=\{0.45e-15*c_spread\}}
C {lab_pin.sym} 520 950 0 0 {name=l_520_950 lab=m0}
C {lab_pin.sym} 520 1010 0 0 {name=l_520_1010 lab=vss}
C {res.sym} 780 980 0 0 {name=Rt0 m=1 value=\{1e9*r_spread\}}
C {lab_pin.sym} 780 950 0 0 {name=l_780_950 lab=m0}
C {lab_pin.sym} 780 1010 0 0 {name=l_780_1010 lab=vss}
C {devices/pfet.sym} 1040 980 0 0 {name=Np_fb model=pmos_lvt l=20n nfin=4 why="output inverter: fb rises when srb falls (SMP samples on fb's rising edge); the stage the main path has not, paid for by the lighter copies' loads"}
C {lab_pin.sym} 1060 1010 0 1 {name=l_1060_1010 lab=fb}
C {lab_pin.sym} 1020 980 0 0 {name=l_1020_980 lab=srb}
C {lab_pin.sym} 1060 950 0 1 {name=l_1060_950 lab=vdd}
C {lab_pin.sym} 1060 980 0 1 {name=l_1060_980 lab=vdd}
C {devices/nfet.sym} 1300 980 0 0 {name=Nn_fb model=nmos_lvt l=20n nfin=4 why="output inverter: fb rises when srb falls (SMP samples on fb's rising edge); the stage the main path has not, paid for by the lighter copies' loads"}
C {lab_pin.sym} 1320 950 0 1 {name=l_1320_950 lab=fb}
C {lab_pin.sym} 1280 980 0 0 {name=l_1280_980 lab=srb}
C {lab_pin.sym} 1320 1010 0 1 {name=l_1320_1010 lab=vss}
C {lab_pin.sym} 1320 980 0 1 {name=l_1320_980 lab=vss}
C {capa.sym} 0 1120 0 0 {name=Cw_g m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1090 0 0 {name=l_0_1090 lab=g}
C {lab_pin.sym} 0 1150 0 0 {name=l_0_1150 lab=vss}
C {capa.sym} 260 1120 0 0 {name=Cw_gx m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1090 0 0 {name=l_260_1090 lab=gx}
C {lab_pin.sym} 260 1150 0 0 {name=l_260_1150 lab=vss}
C {capa.sym} 520 1120 0 0 {name=Cw_a1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1090 0 0 {name=l_520_1090 lab=a1}
C {lab_pin.sym} 520 1150 0 0 {name=l_520_1150 lab=vss}
C {capa.sym} 780 1120 0 0 {name=Cw_b1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1090 0 0 {name=l_780_1090 lab=b1}
C {lab_pin.sym} 780 1150 0 0 {name=l_780_1150 lab=vss}
C {capa.sym} 1040 1120 0 0 {name=Cw_a2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1090 0 0 {name=l_1040_1090 lab=a2}
C {lab_pin.sym} 1040 1150 0 0 {name=l_1040_1150 lab=vss}
C {capa.sym} 1300 1120 0 0 {name=Cw_b2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1090 0 0 {name=l_1300_1090 lab=b2}
C {lab_pin.sym} 1300 1150 0 0 {name=l_1300_1150 lab=vss}
C {capa.sym} 0 1260 0 0 {name=Cw_a3 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1230 0 0 {name=l_0_1230 lab=a3}
C {lab_pin.sym} 0 1290 0 0 {name=l_0_1290 lab=vss}
C {capa.sym} 260 1260 0 0 {name=Cw_rn1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1230 0 0 {name=l_260_1230 lab=rn1}
C {lab_pin.sym} 260 1290 0 0 {name=l_260_1290 lab=vss}
C {capa.sym} 520 1260 0 0 {name=Cw_ckr m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1230 0 0 {name=l_520_1230 lab=ckr}
C {lab_pin.sym} 520 1290 0 0 {name=l_520_1290 lab=vss}
C {capa.sym} 780 1260 0 0 {name=Cw_ckd m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1230 0 0 {name=l_780_1230 lab=ckd}
C {lab_pin.sym} 780 1290 0 0 {name=l_780_1290 lab=vss}
C {capa.sym} 1040 1260 0 0 {name=Cw_ckc m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1230 0 0 {name=l_1040_1230 lab=ckc}
C {lab_pin.sym} 1040 1290 0 0 {name=l_1040_1290 lab=vss}
C {capa.sym} 1300 1260 0 0 {name=Cw_z m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1230 0 0 {name=l_1300_1230 lab=z}
C {lab_pin.sym} 1300 1290 0 0 {name=l_1300_1290 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_zp m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1370 0 0 {name=l_0_1370 lab=zp}
C {lab_pin.sym} 0 1430 0 0 {name=l_0_1430 lab=vss}
C {capa.sym} 260 1400 0 0 {name=Cw_srb m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1370 0 0 {name=l_260_1370 lab=srb}
C {lab_pin.sym} 260 1430 0 0 {name=l_260_1430 lab=vss}
C {capa.sym} 520 1400 0 0 {name=Cw_srp m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1370 0 0 {name=l_520_1370 lab=srp}
C {lab_pin.sym} 520 1430 0 0 {name=l_520_1430 lab=vss}
C {capa.sym} 780 1400 0 0 {name=Cw_fb m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1370 0 0 {name=l_780_1370 lab=fb}
C {lab_pin.sym} 780 1430 0 0 {name=l_780_1430 lab=vss}
C {capa.sym} 1040 1400 0 0 {name=Cw_m1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1370 0 0 {name=l_1040_1370 lab=m1}
C {lab_pin.sym} 1040 1430 0 0 {name=l_1040_1430 lab=vss}
C {capa.sym} 1300 1400 0 0 {name=Cw_m0 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1370 0 0 {name=l_1300_1370 lab=m0}
C {lab_pin.sym} 1300 1430 0 0 {name=l_1300_1430 lab=vss}
C {capa.sym} 0 1540 0 0 {name=Cw_t1b m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1510 0 0 {name=l_0_1510 lab=t1b}
C {lab_pin.sym} 0 1570 0 0 {name=l_0_1570 lab=vss}
