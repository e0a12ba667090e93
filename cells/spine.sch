v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells/spine.sch: bench stand-in of the clock spine} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -350 0 0 0 {name=p1 lab=in}
C {opin.sym} -350 40 0 0 {name=p2 lab=out}
C {iopin.sym} -350 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -350 120 0 0 {name=p4 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Np_pre1 model=pmos_lvt l=20n nfin=9 why="repeater 1 pre-driver: 9 P fins against 8 N for equal rise and fall at tt"}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 lab=vdd}
C {devices/nfet.sym} 260 0 0 0 {name=Nn_pre1 model=nmos_lvt l=20n nfin=8 why="repeater 1 pre-driver: 8 N fins, the 9 P fins balance it"}
C {lab_pin.sym} 280 -30 0 1 {name=l_280_-30 lab=a1}
C {lab_pin.sym} 240 0 0 0 {name=l_240_0 lab=in}
C {lab_pin.sym} 280 30 0 1 {name=l_280_30 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l_280_0 lab=vss}
C {devices/pfet.sym} 520 0 0 0 {name=Np_drv1 model=pmos_lvt l=20n nfin=32 why="repeater 1 driver: a copy of OBUF's driver"}
C {lab_pin.sym} 540 30 0 1 {name=l_540_30 lab=b1}
C {lab_pin.sym} 500 0 0 0 {name=l_500_0 lab=a1}
C {lab_pin.sym} 540 -30 0 1 {name=l_540_-30 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l_540_0 lab=vdd}
C {devices/nfet.sym} 780 0 0 0 {name=Nn_drv1 model=nmos_lvt l=20n nfin=32 why="repeater 1 driver: a copy of OBUF's driver"}
C {lab_pin.sym} 800 -30 0 1 {name=l_800_-30 lab=b1}
C {lab_pin.sym} 760 0 0 0 {name=l_760_0 lab=a1}
C {lab_pin.sym} 800 30 0 1 {name=l_800_30 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l_800_0 lab=vss}
C {devices/pfet.sym} 1040 0 0 0 {name=Np_pre2 model=pmos_lvt l=20n nfin=9 why="repeater 2 pre-driver: 9 P fins against 8 N for equal rise and fall at tt"}
C {lab_pin.sym} 1060 30 0 1 {name=l_1060_30 lab=a2}
C {lab_pin.sym} 1020 0 0 0 {name=l_1020_0 lab=b1}
C {lab_pin.sym} 1060 -30 0 1 {name=l_1060_-30 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l_1060_0 lab=vdd}
C {devices/nfet.sym} 1300 0 0 0 {name=Nn_pre2 model=nmos_lvt l=20n nfin=8 why="repeater 2 pre-driver: 8 N fins, the 9 P fins balance it"}
C {lab_pin.sym} 1320 -30 0 1 {name=l_1320_-30 lab=a2}
C {lab_pin.sym} 1280 0 0 0 {name=l_1280_0 lab=b1}
C {lab_pin.sym} 1320 30 0 1 {name=l_1320_30 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l_1320_0 lab=vss}
C {devices/pfet.sym} 0 140 0 0 {name=Np_drv2 model=pmos_lvt l=20n nfin=32 why="repeater 2 driver: a copy of OBUF's driver"}
C {lab_pin.sym} 20 170 0 1 {name=l_20_170 lab=b2}
C {lab_pin.sym} -20 140 0 0 {name=l_-20_140 lab=a2}
C {lab_pin.sym} 20 110 0 1 {name=l_20_110 lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l_20_140 lab=vdd}
C {devices/nfet.sym} 260 140 0 0 {name=Nn_drv2 model=nmos_lvt l=20n nfin=32 why="repeater 2 driver: a copy of OBUF's driver"}
C {lab_pin.sym} 280 110 0 1 {name=l_280_110 lab=b2}
C {lab_pin.sym} 240 140 0 0 {name=l_240_140 lab=a2}
C {lab_pin.sym} 280 170 0 1 {name=l_280_170 lab=vss}
C {lab_pin.sym} 280 140 0 1 {name=l_280_140 lab=vss}
C {devices/pfet.sym} 520 140 0 0 {name=Np_pre3 model=pmos_lvt l=20n nfin=9 why="repeater 3 pre-driver: 9 P fins against 8 N for equal rise and fall at tt"}
C {lab_pin.sym} 540 170 0 1 {name=l_540_170 lab=a3}
C {lab_pin.sym} 500 140 0 0 {name=l_500_140 lab=b2}
C {lab_pin.sym} 540 110 0 1 {name=l_540_110 lab=vdd}
C {lab_pin.sym} 540 140 0 1 {name=l_540_140 lab=vdd}
C {devices/nfet.sym} 780 140 0 0 {name=Nn_pre3 model=nmos_lvt l=20n nfin=8 why="repeater 3 pre-driver: 8 N fins, the 9 P fins balance it"}
C {lab_pin.sym} 800 110 0 1 {name=l_800_110 lab=a3}
C {lab_pin.sym} 760 140 0 0 {name=l_760_140 lab=b2}
C {lab_pin.sym} 800 170 0 1 {name=l_800_170 lab=vss}
C {lab_pin.sym} 800 140 0 1 {name=l_800_140 lab=vss}
C {devices/pfet.sym} 1040 140 0 0 {name=Np_drv3 model=pmos_lvt l=20n nfin=32 why="repeater 3 driver: a copy of OBUF's driver"}
C {lab_pin.sym} 1060 170 0 1 {name=l_1060_170 lab=out}
C {lab_pin.sym} 1020 140 0 0 {name=l_1020_140 lab=a3}
C {lab_pin.sym} 1060 110 0 1 {name=l_1060_110 lab=vdd}
C {lab_pin.sym} 1060 140 0 1 {name=l_1060_140 lab=vdd}
C {devices/nfet.sym} 1300 140 0 0 {name=Nn_drv3 model=nmos_lvt l=20n nfin=32 why="repeater 3 driver: a copy of OBUF's driver"}
C {lab_pin.sym} 1320 110 0 1 {name=l_1320_110 lab=out}
C {lab_pin.sym} 1280 140 0 0 {name=l_1280_140 lab=a3}
C {lab_pin.sym} 1320 170 0 1 {name=l_1320_170 lab=vss}
C {lab_pin.sym} 1320 140 0 1 {name=l_1320_140 lab=vss}
C {capa.sym} 0 280 0 0 {name=Cw_a1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 0 250 0 0 {name=l_0_250 lab=a1}
C {lab_pin.sym} 0 310 0 0 {name=l_0_310 lab=vss}
C {capa.sym} 260 280 0 0 {name=Cw_b1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 260 250 0 0 {name=l_260_250 lab=b1}
C {lab_pin.sym} 260 310 0 0 {name=l_260_310 lab=vss}
C {capa.sym} 520 280 0 0 {name=Cw_a2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 520 250 0 0 {name=l_520_250 lab=a2}
C {lab_pin.sym} 520 310 0 0 {name=l_520_310 lab=vss}
C {capa.sym} 780 280 0 0 {name=Cw_b2 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 780 250 0 0 {name=l_780_250 lab=b2}
C {lab_pin.sym} 780 310 0 0 {name=l_780_310 lab=vss}
C {capa.sym} 1040 280 0 0 {name=Cw_a3 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 250 0 0 {name=l_1040_250 lab=a3}
C {lab_pin.sym} 1040 310 0 0 {name=l_1040_310 lab=vss}
C {capa.sym} 1300 280 0 0 {name=Cload m=1 value=\{5e-15*c_spread+wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 250 0 0 {name=l_1300_250 lab=out}
C {lab_pin.sym} 1300 310 0 0 {name=l_1300_310 lab=vss}
