v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells/smp.sch: sampler of the replica's edge} -400 -600 0 0 0.35 0.35 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=fb}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=smp_en}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=sample_range}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=rst_dff}
C {opin.sym} -400 -40 0 0 {name=p5 lab=early}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {devices/nfet.sym} 0 0 0 0 {name=Nn_fbb model=nmos_lvt l=20n nfin=1 why="fb inverted: the clock-gate latch phase; minimum, keeps fb a light load for the replica"}
C {lab_pin.sym} 20 -30 0 1 {name=l20_-30 lab=fbb}
C {lab_pin.sym} -20 0 0 0 {name=l-20_0 lab=fb}
C {lab_pin.sym} 20 30 0 1 {name=l20_30 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20_0 lab=vss}
C {devices/pfet.sym} 260 0 0 0 {name=Np_fbb model=pmos_lvt l=20n nfin=1 why="fb inverted: the clock-gate latch phase; minimum, keeps fb a light load for the replica"}
C {lab_pin.sym} 280 30 0 1 {name=l280_30 lab=fbb}
C {lab_pin.sym} 240 0 0 0 {name=l240_0 lab=fb}
C {lab_pin.sym} 280 -30 0 1 {name=l280_-30 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l280_0 lab=vdd}
C {devices/nfet.sym} 520 0 0 0 {name=Ntn_gl model=nmos_lvt l=20n nfin=1 why="clock-gate latch gate: open while fb is low (smp_en may move while fb is high); minimum"}
C {lab_pin.sym} 540 -30 0 1 {name=l540_-30 lab=gl1}
C {lab_pin.sym} 500 0 0 0 {name=l500_0 lab=fbb}
C {lab_pin.sym} 540 30 0 1 {name=l540_30 lab=smp_en}
C {lab_pin.sym} 540 0 0 1 {name=l540_0 lab=vss}
C {devices/pfet.sym} 780 0 0 0 {name=Ntp_gl model=pmos_lvt l=20n nfin=1 why="clock-gate latch gate: open while fb is low (smp_en may move while fb is high); minimum"}
C {lab_pin.sym} 800 30 0 1 {name=l800_30 lab=gl1}
C {lab_pin.sym} 760 0 0 0 {name=l760_0 lab=fb}
C {lab_pin.sym} 800 -30 0 1 {name=l800_-30 lab=smp_en}
C {lab_pin.sym} 800 0 0 1 {name=l800_0 lab=vdd}
C {devices/nfet.sym} 1040 0 0 0 {name=Nn_gl model=nmos_lvt l=20n nfin=1 why="clock-gate latch inverter, minimum"}
C {lab_pin.sym} 1060 -30 0 1 {name=l1060_-30 lab=gl2}
C {lab_pin.sym} 1020 0 0 0 {name=l1020_0 lab=gl1}
C {lab_pin.sym} 1060 30 0 1 {name=l1060_30 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l1060_0 lab=vss}
C {devices/pfet.sym} 1300 0 0 0 {name=Np_gl model=pmos_lvt l=20n nfin=1 why="clock-gate latch inverter, minimum"}
C {lab_pin.sym} 1320 30 0 1 {name=l1320_30 lab=gl2}
C {lab_pin.sym} 1280 0 0 0 {name=l1280_0 lab=gl1}
C {lab_pin.sym} 1320 -30 0 1 {name=l1320_-30 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l1320_0 lab=vdd}
C {devices/nfet.sym} 1560 0 0 0 {name=Nn_glf model=nmos_lvt l=20n nfin=1 why="clock-gate latch keeper inverter, minimum: static latch"}
C {lab_pin.sym} 1580 -30 0 1 {name=l1580_-30 lab=glf}
C {lab_pin.sym} 1540 0 0 0 {name=l1540_0 lab=gl2}
C {lab_pin.sym} 1580 30 0 1 {name=l1580_30 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l1580_0 lab=vss}
C {devices/pfet.sym} 1820 0 0 0 {name=Np_glf model=pmos_lvt l=20n nfin=1 why="clock-gate latch keeper inverter, minimum: static latch"}
C {lab_pin.sym} 1840 30 0 1 {name=l1840_30 lab=glf}
C {lab_pin.sym} 1800 0 0 0 {name=l1800_0 lab=gl2}
C {lab_pin.sym} 1840 -30 0 1 {name=l1840_-30 lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l1840_0 lab=vdd}
C {devices/nfet.sym} 0 200 0 0 {name=Ntn_glf model=nmos_lvt l=20n nfin=1 why="clock-gate latch keeper gate, closed while fb is low; minimum"}
C {lab_pin.sym} 20 170 0 1 {name=l20_170 lab=gl1}
C {lab_pin.sym} -20 200 0 0 {name=l-20_200 lab=fb}
C {lab_pin.sym} 20 230 0 1 {name=l20_230 lab=glf}
C {lab_pin.sym} 20 200 0 1 {name=l20_200 lab=vss}
C {devices/pfet.sym} 260 200 0 0 {name=Ntp_glf model=pmos_lvt l=20n nfin=1 why="clock-gate latch keeper gate, closed while fb is low; minimum"}
C {lab_pin.sym} 280 230 0 1 {name=l280_230 lab=gl1}
C {lab_pin.sym} 240 200 0 0 {name=l240_200 lab=fbb}
C {lab_pin.sym} 280 170 0 1 {name=l280_170 lab=glf}
C {lab_pin.sym} 280 200 0 1 {name=l280_200 lab=vdd}
C {devices/nfet.sym} 520 200 0 0 {name=Nn_gcb_fb_1 model=nmos_lvt l=20n nfin=2 why="gated fb, inverted: closes the master one gate after fb; 2 fins for the flop gates"}
C {lab_pin.sym} 540 170 0 1 {name=l540_170 lab=gclkb}
C {lab_pin.sym} 500 200 0 0 {name=l500_200 lab=fb}
C {lab_pin.sym} 540 230 0 1 {name=l540_230 lab=gcb_n1_0}
C {lab_pin.sym} 540 200 0 1 {name=l540_200 lab=vss}
C {devices/nfet.sym} 780 200 0 0 {name=Nn_gcb_gl1_2 model=nmos_lvt l=20n nfin=2 why="gated fb, inverted: closes the master one gate after fb; 2 fins for the flop gates"}
C {lab_pin.sym} 800 170 0 1 {name=l800_170 lab=gcb_n1_0}
C {lab_pin.sym} 760 200 0 0 {name=l760_200 lab=gl1}
C {lab_pin.sym} 800 230 0 1 {name=l800_230 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l800_200 lab=vss}
C {devices/pfet.sym} 1040 200 0 0 {name=Np_gcb_fb_3 model=pmos_lvt l=20n nfin=2 why="gated fb, inverted: closes the master one gate after fb; 2 fins for the flop gates"}
C {lab_pin.sym} 1060 230 0 1 {name=l1060_230 lab=gclkb}
C {lab_pin.sym} 1020 200 0 0 {name=l1020_200 lab=fb}
C {lab_pin.sym} 1060 170 0 1 {name=l1060_170 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l1060_200 lab=vdd}
C {devices/pfet.sym} 1300 200 0 0 {name=Np_gcb_gl1_4 model=pmos_lvt l=20n nfin=2 why="gated fb, inverted: closes the master one gate after fb; 2 fins for the flop gates"}
C {lab_pin.sym} 1320 230 0 1 {name=l1320_230 lab=gclkb}
C {lab_pin.sym} 1280 200 0 0 {name=l1280_200 lab=gl1}
C {lab_pin.sym} 1320 170 0 1 {name=l1320_170 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l1320_200 lab=vdd}
C {devices/nfet.sym} 1560 200 0 0 {name=Nn_gc model=nmos_lvt l=20n nfin=2 why="gated fb: opens the slave; 2 fins drive the flop gates"}
C {lab_pin.sym} 1580 170 0 1 {name=l1580_170 lab=gclk}
C {lab_pin.sym} 1540 200 0 0 {name=l1540_200 lab=gclkb}
C {lab_pin.sym} 1580 230 0 1 {name=l1580_230 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l1580_200 lab=vss}
C {devices/pfet.sym} 1820 200 0 0 {name=Np_gc model=pmos_lvt l=20n nfin=2 why="gated fb: opens the slave; 2 fins drive the flop gates"}
C {lab_pin.sym} 1840 230 0 1 {name=l1840_230 lab=gclk}
C {lab_pin.sym} 1800 200 0 0 {name=l1800_200 lab=gclkb}
C {lab_pin.sym} 1840 170 0 1 {name=l1840_170 lab=vdd}
C {lab_pin.sym} 1840 200 0 1 {name=l1840_200 lab=vdd}
C {devices/nfet.sym} 0 400 0 0 {name=Nn_r1 model=nmos_lvt l=20n nfin=1 why="rst_dff inverted: closes the output latch; first of the reset delay; minimum"}
C {lab_pin.sym} 20 370 0 1 {name=l20_370 lab=rb1}
C {lab_pin.sym} -20 400 0 0 {name=l-20_400 lab=rst_dff}
C {lab_pin.sym} 20 430 0 1 {name=l20_430 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20_400 lab=vss}
C {devices/pfet.sym} 260 400 0 0 {name=Np_r1 model=pmos_lvt l=20n nfin=1 why="rst_dff inverted: closes the output latch; first of the reset delay; minimum"}
C {lab_pin.sym} 280 430 0 1 {name=l280_430 lab=rb1}
C {lab_pin.sym} 240 400 0 0 {name=l240_400 lab=rst_dff}
C {lab_pin.sym} 280 370 0 1 {name=l280_370 lab=vdd}
C {lab_pin.sym} 280 400 0 1 {name=l280_400 lab=vdd}
C {devices/nfet.sym} 520 400 0 0 {name=Nn_r2 model=nmos_lvt l=20n nfin=1 why="reset delay, minimum: the flop resets three gates after the output latch has closed"}
C {lab_pin.sym} 540 370 0 1 {name=l540_370 lab=r2}
C {lab_pin.sym} 500 400 0 0 {name=l500_400 lab=rb1}
C {lab_pin.sym} 540 430 0 1 {name=l540_430 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l540_400 lab=vss}
C {devices/pfet.sym} 780 400 0 0 {name=Np_r2 model=pmos_lvt l=20n nfin=1 why="reset delay, minimum: the flop resets three gates after the output latch has closed"}
C {lab_pin.sym} 800 430 0 1 {name=l800_430 lab=r2}
C {lab_pin.sym} 760 400 0 0 {name=l760_400 lab=rb1}
C {lab_pin.sym} 800 370 0 1 {name=l800_370 lab=vdd}
C {lab_pin.sym} 800 400 0 1 {name=l800_400 lab=vdd}
C {devices/nfet.sym} 1040 400 0 0 {name=Nn_r3 model=nmos_lvt l=20n nfin=1 why="reset delay, minimum: the flop resets three gates after the output latch has closed"}
C {lab_pin.sym} 1060 370 0 1 {name=l1060_370 lab=rb3}
C {lab_pin.sym} 1020 400 0 0 {name=l1020_400 lab=r2}
C {lab_pin.sym} 1060 430 0 1 {name=l1060_430 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l1060_400 lab=vss}
C {devices/pfet.sym} 1300 400 0 0 {name=Np_r3 model=pmos_lvt l=20n nfin=1 why="reset delay, minimum: the flop resets three gates after the output latch has closed"}
C {lab_pin.sym} 1320 430 0 1 {name=l1320_430 lab=rb3}
C {lab_pin.sym} 1280 400 0 0 {name=l1280_400 lab=r2}
C {lab_pin.sym} 1320 370 0 1 {name=l1320_370 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l1320_400 lab=vdd}
C {devices/nfet.sym} 1560 400 0 0 {name=Ntn_fm model=nmos_lvt l=20n nfin=2 why="master gate: N 2 fins, P 1, closing one NAND after fb for an aperture near 0"}
C {lab_pin.sym} 1580 370 0 1 {name=l1580_370 lab=m1}
C {lab_pin.sym} 1540 400 0 0 {name=l1540_400 lab=gclkb}
C {lab_pin.sym} 1580 430 0 1 {name=l1580_430 lab=sample_range}
C {lab_pin.sym} 1580 400 0 1 {name=l1580_400 lab=vss}
C {devices/pfet.sym} 1820 400 0 0 {name=Ntp_fm model=pmos_lvt l=20n nfin=1 why="master gate: N 2 fins, P 1, closing one NAND after fb for an aperture near 0"}
C {lab_pin.sym} 1840 430 0 1 {name=l1840_430 lab=m1}
C {lab_pin.sym} 1800 400 0 0 {name=l1800_400 lab=gclk}
C {lab_pin.sym} 1840 370 0 1 {name=l1840_370 lab=sample_range}
C {lab_pin.sym} 1840 400 0 1 {name=l1840_400 lab=vdd}
C {devices/nfet.sym} 0 600 0 0 {name=Nn_fmn_m1_6 model=nmos_lvt l=20n nfin=2 why="master NAND: 2 fins, so device capacitance outweighs wire in the regenerative loop"}
C {lab_pin.sym} 20 570 0 1 {name=l20_570 lab=m2}
C {lab_pin.sym} -20 600 0 0 {name=l-20_600 lab=m1}
C {lab_pin.sym} 20 630 0 1 {name=l20_630 lab=fmn_n1_5}
C {lab_pin.sym} 20 600 0 1 {name=l20_600 lab=vss}
C {devices/nfet.sym} 260 600 0 0 {name=Nn_fmn_rb3_7 model=nmos_lvt l=20n nfin=2 why="master NAND: 2 fins, so device capacitance outweighs wire in the regenerative loop"}
C {lab_pin.sym} 280 570 0 1 {name=l280_570 lab=fmn_n1_5}
C {lab_pin.sym} 240 600 0 0 {name=l240_600 lab=rb3}
C {lab_pin.sym} 280 630 0 1 {name=l280_630 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l280_600 lab=vss}
C {devices/pfet.sym} 520 600 0 0 {name=Np_fmn_m1_8 model=pmos_lvt l=20n nfin=2 why="master NAND: 2 fins, so device capacitance outweighs wire in the regenerative loop"}
C {lab_pin.sym} 540 630 0 1 {name=l540_630 lab=m2}
C {lab_pin.sym} 500 600 0 0 {name=l500_600 lab=m1}
C {lab_pin.sym} 540 570 0 1 {name=l540_570 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l540_600 lab=vdd}
C {devices/pfet.sym} 780 600 0 0 {name=Np_fmn_rb3_9 model=pmos_lvt l=20n nfin=2 why="master NAND: 2 fins, so device capacitance outweighs wire in the regenerative loop"}
C {lab_pin.sym} 800 630 0 1 {name=l800_630 lab=m2}
C {lab_pin.sym} 760 600 0 0 {name=l760_600 lab=rb3}
C {lab_pin.sym} 800 570 0 1 {name=l800_570 lab=vdd}
C {lab_pin.sym} 800 600 0 1 {name=l800_600 lab=vdd}
C {devices/nfet.sym} 1040 600 0 0 {name=Nn_fmf model=nmos_lvt l=20n nfin=2 why="master keeper inverter: the other half of the regenerative loop, 2 fins"}
C {lab_pin.sym} 1060 570 0 1 {name=l1060_570 lab=mf}
C {lab_pin.sym} 1020 600 0 0 {name=l1020_600 lab=m2}
C {lab_pin.sym} 1060 630 0 1 {name=l1060_630 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l1060_600 lab=vss}
C {devices/pfet.sym} 1300 600 0 0 {name=Np_fmf model=pmos_lvt l=20n nfin=2 why="master keeper inverter: the other half of the regenerative loop, 2 fins"}
C {lab_pin.sym} 1320 630 0 1 {name=l1320_630 lab=mf}
C {lab_pin.sym} 1280 600 0 0 {name=l1280_600 lab=m2}
C {lab_pin.sym} 1320 570 0 1 {name=l1320_570 lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l1320_600 lab=vdd}
C {devices/nfet.sym} 1560 600 0 0 {name=Ntn_fmf model=nmos_lvt l=20n nfin=2 why="master keeper gate, closed while gclk is low; 2 fins close the loop strongly"}
C {lab_pin.sym} 1580 570 0 1 {name=l1580_570 lab=m1}
C {lab_pin.sym} 1540 600 0 0 {name=l1540_600 lab=gclk}
C {lab_pin.sym} 1580 630 0 1 {name=l1580_630 lab=mf}
C {lab_pin.sym} 1580 600 0 1 {name=l1580_600 lab=vss}
C {devices/pfet.sym} 1820 600 0 0 {name=Ntp_fmf model=pmos_lvt l=20n nfin=2 why="master keeper gate, closed while gclk is low; 2 fins close the loop strongly"}
C {lab_pin.sym} 1840 630 0 1 {name=l1840_630 lab=m1}
C {lab_pin.sym} 1800 600 0 0 {name=l1800_600 lab=gclkb}
C {lab_pin.sym} 1840 570 0 1 {name=l1840_570 lab=mf}
C {lab_pin.sym} 1840 600 0 1 {name=l1840_600 lab=vdd}
C {devices/nfet.sym} 0 800 0 0 {name=Ntn_fs model=nmos_lvt l=20n nfin=2 why="slave gate, open while gclk is high; 2 fins: early within 100 ps of the decision edge"}
C {lab_pin.sym} 20 770 0 1 {name=l20_770 lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l-20_800 lab=gclk}
C {lab_pin.sym} 20 830 0 1 {name=l20_830 lab=m2}
C {lab_pin.sym} 20 800 0 1 {name=l20_800 lab=vss}
C {devices/pfet.sym} 260 800 0 0 {name=Ntp_fs model=pmos_lvt l=20n nfin=2 why="slave gate, open while gclk is high; 2 fins: early within 100 ps of the decision edge"}
C {lab_pin.sym} 280 830 0 1 {name=l280_830 lab=s1}
C {lab_pin.sym} 240 800 0 0 {name=l240_800 lab=gclkb}
C {lab_pin.sym} 280 770 0 1 {name=l280_770 lab=m2}
C {lab_pin.sym} 280 800 0 1 {name=l280_800 lab=vdd}
C {devices/nfet.sym} 520 800 0 0 {name=Nn_fs model=nmos_lvt l=20n nfin=2 why="slave inverter: q = sample_range at the rising gated fb; 2 fins into the output latch"}
C {lab_pin.sym} 540 770 0 1 {name=l540_770 lab=q}
C {lab_pin.sym} 500 800 0 0 {name=l500_800 lab=s1}
C {lab_pin.sym} 540 830 0 1 {name=l540_830 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l540_800 lab=vss}
C {devices/pfet.sym} 780 800 0 0 {name=Np_fs model=pmos_lvt l=20n nfin=2 why="slave inverter: q = sample_range at the rising gated fb; 2 fins into the output latch"}
C {lab_pin.sym} 800 830 0 1 {name=l800_830 lab=q}
C {lab_pin.sym} 760 800 0 0 {name=l760_800 lab=s1}
C {lab_pin.sym} 800 770 0 1 {name=l800_770 lab=vdd}
C {lab_pin.sym} 800 800 0 1 {name=l800_800 lab=vdd}
C {devices/nfet.sym} 1040 800 0 0 {name=Nn_fsf_q_11 model=nmos_lvt l=20n nfin=1 why="slave keeper NAND: forced high in reset (q = 0); minimum, it only holds"}
C {lab_pin.sym} 1060 770 0 1 {name=l1060_770 lab=sf}
C {lab_pin.sym} 1020 800 0 0 {name=l1020_800 lab=q}
C {lab_pin.sym} 1060 830 0 1 {name=l1060_830 lab=fsf_n1_10}
C {lab_pin.sym} 1060 800 0 1 {name=l1060_800 lab=vss}
C {devices/nfet.sym} 1300 800 0 0 {name=Nn_fsf_rb3_12 model=nmos_lvt l=20n nfin=1 why="slave keeper NAND: forced high in reset (q = 0); minimum, it only holds"}
C {lab_pin.sym} 1320 770 0 1 {name=l1320_770 lab=fsf_n1_10}
C {lab_pin.sym} 1280 800 0 0 {name=l1280_800 lab=rb3}
C {lab_pin.sym} 1320 830 0 1 {name=l1320_830 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l1320_800 lab=vss}
C {devices/pfet.sym} 1560 800 0 0 {name=Np_fsf_q_13 model=pmos_lvt l=20n nfin=1 why="slave keeper NAND: forced high in reset (q = 0); minimum, it only holds"}
C {lab_pin.sym} 1580 830 0 1 {name=l1580_830 lab=sf}
C {lab_pin.sym} 1540 800 0 0 {name=l1540_800 lab=q}
C {lab_pin.sym} 1580 770 0 1 {name=l1580_770 lab=vdd}
C {lab_pin.sym} 1580 800 0 1 {name=l1580_800 lab=vdd}
C {devices/pfet.sym} 1820 800 0 0 {name=Np_fsf_rb3_14 model=pmos_lvt l=20n nfin=1 why="slave keeper NAND: forced high in reset (q = 0); minimum, it only holds"}
C {lab_pin.sym} 1840 830 0 1 {name=l1840_830 lab=sf}
C {lab_pin.sym} 1800 800 0 0 {name=l1800_800 lab=rb3}
C {lab_pin.sym} 1840 770 0 1 {name=l1840_770 lab=vdd}
C {lab_pin.sym} 1840 800 0 1 {name=l1840_800 lab=vdd}
C {devices/nfet.sym} 0 1000 0 0 {name=Ntn_fsf model=nmos_lvt l=20n nfin=1 why="slave keeper gate, closed while gclk is high; minimum"}
C {lab_pin.sym} 20 970 0 1 {name=l20_970 lab=s1}
C {lab_pin.sym} -20 1000 0 0 {name=l-20_1000 lab=gclkb}
C {lab_pin.sym} 20 1030 0 1 {name=l20_1030 lab=sf}
C {lab_pin.sym} 20 1000 0 1 {name=l20_1000 lab=vss}
C {devices/pfet.sym} 260 1000 0 0 {name=Ntp_fsf model=pmos_lvt l=20n nfin=1 why="slave keeper gate, closed while gclk is high; minimum"}
C {lab_pin.sym} 280 1030 0 1 {name=l280_1030 lab=s1}
C {lab_pin.sym} 240 1000 0 0 {name=l240_1000 lab=gclk}
C {lab_pin.sym} 280 970 0 1 {name=l280_970 lab=sf}
C {lab_pin.sym} 280 1000 0 1 {name=l280_1000 lab=vdd}
C {devices/nfet.sym} 520 1000 0 0 {name=Ntn_ol model=nmos_lvt l=20n nfin=2 why="output latch gate: closes when rst_dff rises; 2 fins on the early path"}
C {lab_pin.sym} 540 970 0 1 {name=l540_970 lab=o1}
C {lab_pin.sym} 500 1000 0 0 {name=l500_1000 lab=rb1}
C {lab_pin.sym} 540 1030 0 1 {name=l540_1030 lab=q}
C {lab_pin.sym} 540 1000 0 1 {name=l540_1000 lab=vss}
C {devices/pfet.sym} 780 1000 0 0 {name=Ntp_ol model=pmos_lvt l=20n nfin=2 why="output latch gate: closes when rst_dff rises; 2 fins on the early path"}
C {lab_pin.sym} 800 1030 0 1 {name=l800_1030 lab=o1}
C {lab_pin.sym} 760 1000 0 0 {name=l760_1000 lab=rst_dff}
C {lab_pin.sym} 800 970 0 1 {name=l800_970 lab=q}
C {lab_pin.sym} 800 1000 0 1 {name=l800_1000 lab=vdd}
C {devices/nfet.sym} 1040 1000 0 0 {name=Nn_ol model=nmos_lvt l=20n nfin=2 why="output latch inverter, 2 fins on the early path"}
C {lab_pin.sym} 1060 970 0 1 {name=l1060_970 lab=o2}
C {lab_pin.sym} 1020 1000 0 0 {name=l1020_1000 lab=o1}
C {lab_pin.sym} 1060 1030 0 1 {name=l1060_1030 lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l1060_1000 lab=vss}
C {devices/pfet.sym} 1300 1000 0 0 {name=Np_ol model=pmos_lvt l=20n nfin=2 why="output latch inverter, 2 fins on the early path"}
C {lab_pin.sym} 1320 1030 0 1 {name=l1320_1030 lab=o2}
C {lab_pin.sym} 1280 1000 0 0 {name=l1280_1000 lab=o1}
C {lab_pin.sym} 1320 970 0 1 {name=l1320_970 lab=vdd}
C {lab_pin.sym} 1320 1000 0 1 {name=l1320_1000 lab=vdd}
C {devices/nfet.sym} 1560 1000 0 0 {name=Nn_olf model=nmos_lvt l=20n nfin=1 why="output latch keeper inverter, minimum"}
C {lab_pin.sym} 1580 970 0 1 {name=l1580_970 lab=olf}
C {lab_pin.sym} 1540 1000 0 0 {name=l1540_1000 lab=o2}
C {lab_pin.sym} 1580 1030 0 1 {name=l1580_1030 lab=vss}
C {lab_pin.sym} 1580 1000 0 1 {name=l1580_1000 lab=vss}
C {devices/pfet.sym} 1820 1000 0 0 {name=Np_olf model=pmos_lvt l=20n nfin=1 why="output latch keeper inverter, minimum"}
C {lab_pin.sym} 1840 1030 0 1 {name=l1840_1030 lab=olf}
C {lab_pin.sym} 1800 1000 0 0 {name=l1800_1000 lab=o2}
C {lab_pin.sym} 1840 970 0 1 {name=l1840_970 lab=vdd}
C {lab_pin.sym} 1840 1000 0 1 {name=l1840_1000 lab=vdd}
C {devices/nfet.sym} 0 1200 0 0 {name=Ntn_olf model=nmos_lvt l=20n nfin=1 why="output latch keeper gate, closed while rst_dff is low; minimum"}
C {lab_pin.sym} 20 1170 0 1 {name=l20_1170 lab=o1}
C {lab_pin.sym} -20 1200 0 0 {name=l-20_1200 lab=rst_dff}
C {lab_pin.sym} 20 1230 0 1 {name=l20_1230 lab=olf}
C {lab_pin.sym} 20 1200 0 1 {name=l20_1200 lab=vss}
C {devices/pfet.sym} 260 1200 0 0 {name=Ntp_olf model=pmos_lvt l=20n nfin=1 why="output latch keeper gate, closed while rst_dff is low; minimum"}
C {lab_pin.sym} 280 1230 0 1 {name=l280_1230 lab=o1}
C {lab_pin.sym} 240 1200 0 0 {name=l240_1200 lab=rb1}
C {lab_pin.sym} 280 1170 0 1 {name=l280_1170 lab=olf}
C {lab_pin.sym} 280 1200 0 1 {name=l280_1200 lab=vdd}
C {devices/nfet.sym} 520 1200 0 0 {name=Nn_eo model=nmos_lvt l=20n nfin=2 why="early driver: the logic input (bridge) and its wire; 2 fins"}
C {lab_pin.sym} 540 1170 0 1 {name=l540_1170 lab=early}
C {lab_pin.sym} 500 1200 0 0 {name=l500_1200 lab=o2}
C {lab_pin.sym} 540 1230 0 1 {name=l540_1230 lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l540_1200 lab=vss}
C {devices/pfet.sym} 780 1200 0 0 {name=Np_eo model=pmos_lvt l=20n nfin=2 why="early driver: the logic input (bridge) and its wire; 2 fins"}
C {lab_pin.sym} 800 1230 0 1 {name=l800_1230 lab=early}
C {lab_pin.sym} 760 1200 0 0 {name=l760_1200 lab=o2}
C {lab_pin.sym} 800 1170 0 1 {name=l800_1170 lab=vdd}
C {lab_pin.sym} 800 1200 0 1 {name=l800_1200 lab=vdd}
C {capa.sym} 1040 1200 0 0 {name=Cw_early m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1170 0 0 {name=l1040_1170 lab=early}
C {lab_pin.sym} 1040 1230 0 0 {name=l1040_1230 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=Cw_fbb m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1170 0 0 {name=l1300_1170 lab=fbb}
C {lab_pin.sym} 1300 1230 0 0 {name=l1300_1230 lab=vss}
C {capa.sym} 1560 1200 0 0 {name=Cw_fmn_n1_5 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1560 1170 0 0 {name=l1560_1170 lab=fmn_n1_5}
C {lab_pin.sym} 1560 1230 0 0 {name=l1560_1230 lab=vss}
C {capa.sym} 1820 1200 0 0 {name=Cw_fsf_n1_10 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1820 1170 0 0 {name=l1820_1170 lab=fsf_n1_10}
C {lab_pin.sym} 1820 1230 0 0 {name=l1820_1230 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_gcb_n1_0 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1370 0 0 {name=l0_1370 lab=gcb_n1_0}
C {lab_pin.sym} 0 1430 0 0 {name=l0_1430 lab=vss}
C {capa.sym} 260 1400 0 0 {name=Cw_gclk m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1370 0 0 {name=l260_1370 lab=gclk}
C {lab_pin.sym} 260 1430 0 0 {name=l260_1430 lab=vss}
C {capa.sym} 520 1400 0 0 {name=Cw_gclkb m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1370 0 0 {name=l520_1370 lab=gclkb}
C {lab_pin.sym} 520 1430 0 0 {name=l520_1430 lab=vss}
C {capa.sym} 780 1400 0 0 {name=Cw_gl1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1370 0 0 {name=l780_1370 lab=gl1}
C {lab_pin.sym} 780 1430 0 0 {name=l780_1430 lab=vss}
C {capa.sym} 1040 1400 0 0 {name=Cw_gl2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1370 0 0 {name=l1040_1370 lab=gl2}
C {lab_pin.sym} 1040 1430 0 0 {name=l1040_1430 lab=vss}
C {capa.sym} 1300 1400 0 0 {name=Cw_glf m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1370 0 0 {name=l1300_1370 lab=glf}
C {lab_pin.sym} 1300 1430 0 0 {name=l1300_1430 lab=vss}
C {capa.sym} 1560 1400 0 0 {name=Cw_m1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1560 1370 0 0 {name=l1560_1370 lab=m1}
C {lab_pin.sym} 1560 1430 0 0 {name=l1560_1430 lab=vss}
C {capa.sym} 1820 1400 0 0 {name=Cw_m2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1820 1370 0 0 {name=l1820_1370 lab=m2}
C {lab_pin.sym} 1820 1430 0 0 {name=l1820_1430 lab=vss}
C {capa.sym} 0 1600 0 0 {name=Cw_mf m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1570 0 0 {name=l0_1570 lab=mf}
C {lab_pin.sym} 0 1630 0 0 {name=l0_1630 lab=vss}
C {capa.sym} 260 1600 0 0 {name=Cw_o1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1570 0 0 {name=l260_1570 lab=o1}
C {lab_pin.sym} 260 1630 0 0 {name=l260_1630 lab=vss}
C {capa.sym} 520 1600 0 0 {name=Cw_o2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 1570 0 0 {name=l520_1570 lab=o2}
C {lab_pin.sym} 520 1630 0 0 {name=l520_1630 lab=vss}
C {capa.sym} 780 1600 0 0 {name=Cw_olf m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 1570 0 0 {name=l780_1570 lab=olf}
C {lab_pin.sym} 780 1630 0 0 {name=l780_1630 lab=vss}
C {capa.sym} 1040 1600 0 0 {name=Cw_q m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 1570 0 0 {name=l1040_1570 lab=q}
C {lab_pin.sym} 1040 1630 0 0 {name=l1040_1630 lab=vss}
C {capa.sym} 1300 1600 0 0 {name=Cw_r2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 1570 0 0 {name=l1300_1570 lab=r2}
C {lab_pin.sym} 1300 1630 0 0 {name=l1300_1630 lab=vss}
C {capa.sym} 1560 1600 0 0 {name=Cw_rb1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1560 1570 0 0 {name=l1560_1570 lab=rb1}
C {lab_pin.sym} 1560 1630 0 0 {name=l1560_1630 lab=vss}
C {capa.sym} 1820 1600 0 0 {name=Cw_rb3 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1820 1570 0 0 {name=l1820_1570 lab=rb3}
C {lab_pin.sym} 1820 1630 0 0 {name=l1820_1630 lab=vss}
C {capa.sym} 0 1800 0 0 {name=Cw_s1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 1770 0 0 {name=l0_1770 lab=s1}
C {lab_pin.sym} 0 1830 0 0 {name=l0_1830 lab=vss}
C {capa.sym} 260 1800 0 0 {name=Cw_sf m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 1770 0 0 {name=l260_1770 lab=sf}
C {lab_pin.sym} 260 1830 0 0 {name=l260_1830 lab=vss}
