v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells/rx.sch: pad clock receiver} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -350 0 0 0 {name=p1 lab=pad}
C {opin.sym} -350 40 0 0 {name=p2 lab=ck}
C {iopin.sym} -350 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -350 120 0 0 {name=p4 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Np_in model=pmos_lvt l=20n nfin=16 why="input stage: a 60 ps pad edge moves the rising delay 2.4 ps at ss and ck's duty 0.9 %; 2.1 fF on the 30 fF pad"}
C {lab_pin.sym} 20 30 0 1 {name=l_20_30 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=pad}
C {lab_pin.sym} 20 -30 0 1 {name=l_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_20_0 lab=vdd}
C {devices/nfet.sym} 260 0 0 0 {name=Nn_in model=nmos_lvt l=20n nfin=20 why="input stage: a 60 ps pad edge moves the rising delay 2.4 ps at ss and ck's duty 0.9 %; 2.1 fF on the 30 fF pad"}
C {lab_pin.sym} 280 -30 0 1 {name=l_280_-30 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l_240_0 lab=pad}
C {lab_pin.sym} 280 30 0 1 {name=l_280_30 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l_280_0 lab=vss}
C {devices/pfet.sym} 520 0 0 0 {name=Np_out model=pmos_lvt l=20n nfin=12 why="drives TCTRL's ck input (2.4 fF) at a fan-out near 4; equal P/N keeps rise and fall delays equal (duty)"}
C {lab_pin.sym} 540 30 0 1 {name=l_540_30 lab=ck}
C {lab_pin.sym} 500 0 0 0 {name=l_500_0 lab=n1}
C {lab_pin.sym} 540 -30 0 1 {name=l_540_-30 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l_540_0 lab=vdd}
C {devices/nfet.sym} 780 0 0 0 {name=Nn_out model=nmos_lvt l=20n nfin=12 why="drives TCTRL's ck input (2.4 fF) at a fan-out near 4; equal P/N keeps rise and fall delays equal (duty)"}
C {lab_pin.sym} 800 -30 0 1 {name=l_800_-30 lab=ck}
C {lab_pin.sym} 760 0 0 0 {name=l_760_0 lab=n1}
C {lab_pin.sym} 800 30 0 1 {name=l_800_30 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l_800_0 lab=vss}
C {capa.sym} 1040 0 0 0 {name=Cw_n1 m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1040 -30 0 0 {name=l_1040_-30 lab=n1}
C {lab_pin.sym} 1040 30 0 0 {name=l_1040_30 lab=vss}
C {capa.sym} 1300 0 0 0 {name=Cw_ck m=1 value=\{wire_ff*1e-15*c_spread\}}
C {lab_pin.sym} 1300 -30 0 0 {name=l_1300_-30 lab=ck}
C {lab_pin.sym} 1300 30 0 0 {name=l_1300_30 lab=vss}
