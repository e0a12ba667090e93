v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells/ldrv.sch: reset gating of the line's code} -40 -520 0 0 0.3 0.3 {}
C {ipin.sym} -40 -380 0 0 {name=p1 lab=scode[31:0]}
C {ipin.sym} 130 -380 0 0 {name=p2 lab=rst_dcdl}
C {opin.sym} 300 -380 0 0 {name=p3 lab=rcode[31:0]}
C {opin.sym} 470 -380 0 0 {name=p4 lab=scode_bar[31:0]}
C {iopin.sym} 640 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} 810 -380 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=Npr[31:0] model=pmos_lvt l=20n nfin=4 why="top of the NOR's pull-up stack (rst_dcdl, moves only in acquisition); 2x the NMOS for the stack"}
N 20 -230 20 -250 {lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -170 20 -150 {lab=nm[31:0]}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=nm[31:0]}
N -20 -200 -40 -200 {lab=rst_dcdl}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=rst_dcdl}
N 20 -200 40 -200 {lab=vdd}
C {lab_pin.sym} 40 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 0 -60 0 0 {name=Nps[31:0] model=pmos_lvt l=20n nfin=4 why="scode next to the output: the tracking step's edge; 2x the NMOS for the stack"}
N 20 -90 20 -110 {lab=nm[31:0]}
C {lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=nm[31:0]}
N 20 -30 20 -10 {lab=scode_bar[31:0]}
C {lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=scode_bar[31:0]}
N -20 -60 -40 -60 {lab=scode[31:0]}
C {lab_pin.sym} -40 -60 0 0 {name=l7 sig_type=std_logic lab=scode[31:0]}
N 20 -60 40 -60 {lab=vdd}
C {lab_pin.sym} 40 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 100 0 0 {name=Nns[31:0] model=nmos_lvt l=20n nfin=2 why="pull-down for scode: minimum; settles scode_bar in < 40 ps at ss into ~0.6 fF"}
N 20 70 20 50 {lab=scode_bar[31:0]}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=scode_bar[31:0]}
N 20 130 20 150 {lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l10 sig_type=std_logic lab=vss}
N -20 100 -40 100 {lab=scode[31:0]}
C {lab_pin.sym} -40 100 0 0 {name=l11 sig_type=std_logic lab=scode[31:0]}
N 20 100 40 100 {lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 100 0 0 {name=Nnr[31:0] model=nmos_lvt l=20n nfin=2 why="pull-down for rst_dcdl: minimum"}
N 280 70 280 50 {lab=scode_bar[31:0]}
C {lab_pin.sym} 280 50 0 1 {name=l13 sig_type=std_logic lab=scode_bar[31:0]}
N 280 130 280 150 {lab=vss}
C {lab_pin.sym} 280 150 0 1 {name=l14 sig_type=std_logic lab=vss}
N 240 100 220 100 {lab=rst_dcdl}
C {lab_pin.sym} 220 100 0 0 {name=l15 sig_type=std_logic lab=rst_dcdl}
N 280 100 300 100 {lab=vss}
C {lab_pin.sym} 300 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 600 -60 0 0 {name=Npi[31:1] model=pmos_lvt l=20n nfin=4 why="rcode[i] = ~scode_bar[i-1]: drives the cell's rcode pair (10 fins); PMOS 2x for the rise"}
N 620 -90 620 -110 {lab=vdd}
C {lab_pin.sym} 620 -110 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 620 -30 620 -10 {lab=rcode[31:1]}
C {lab_pin.sym} 620 -10 0 1 {name=l18 sig_type=std_logic lab=rcode[31:1]}
N 580 -60 560 -60 {lab=scode_bar[30:0]}
C {lab_pin.sym} 560 -60 0 0 {name=l19 sig_type=std_logic lab=scode_bar[30:0]}
N 620 -60 640 -60 {lab=vdd}
C {lab_pin.sym} 640 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 600 100 0 0 {name=Nni[31:1] model=nmos_lvt l=20n nfin=2 why="rcode fall: minimum"}
N 620 70 620 50 {lab=rcode[31:1]}
C {lab_pin.sym} 620 50 0 1 {name=l21 sig_type=std_logic lab=rcode[31:1]}
N 620 130 620 150 {lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l22 sig_type=std_logic lab=vss}
N 580 100 560 100 {lab=scode_bar[30:0]}
C {lab_pin.sym} 560 100 0 0 {name=l23 sig_type=std_logic lab=scode_bar[30:0]}
N 620 100 640 100 {lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1000 -60 0 0 {name=Nptg model=pmos_lvt l=20n nfin=4 why="always-on transmission gate, PMOS half: passes rst_dcdl's high fully"}
N 1020 -90 1020 -110 {lab=rst_dcdl}
C {lab_pin.sym} 1020 -110 0 1 {name=l25 sig_type=std_logic lab=rst_dcdl}
N 1020 -30 1020 -10 {lab=rcode[0]}
C {lab_pin.sym} 1020 -10 0 1 {name=l26 sig_type=std_logic lab=rcode[0]}
N 980 -60 960 -60 {lab=vss}
C {lab_pin.sym} 960 -60 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1020 -60 1040 -60 {lab=vdd}
C {lab_pin.sym} 1040 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1000 100 0 0 {name=Nntg model=nmos_lvt l=20n nfin=4 why="always-on transmission gate, NMOS half: passes the low"}
N 1020 70 1020 50 {lab=rcode[0]}
C {lab_pin.sym} 1020 50 0 1 {name=l29 sig_type=std_logic lab=rcode[0]}
N 1020 130 1020 150 {lab=rst_dcdl}
C {lab_pin.sym} 1020 150 0 1 {name=l30 sig_type=std_logic lab=rst_dcdl}
N 980 100 960 100 {lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 1020 100 1040 100 {lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} -40 380 0 0 {name=Cwsb[31:0] m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N -40 350 -40 330 {lab=scode_bar[31:0]}
C {lab_pin.sym} -40 330 0 1 {name=l33 sig_type=std_logic lab=scode_bar[31:0]}
N -40 410 -40 430 {lab=vss}
C {lab_pin.sym} -40 430 0 1 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 160 380 0 0 {name=Cwrc[31:0] m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 160 350 160 330 {lab=rcode[31:0]}
C {lab_pin.sym} 160 330 0 1 {name=l35 sig_type=std_logic lab=rcode[31:0]}
N 160 410 160 430 {lab=vss}
C {lab_pin.sym} 160 430 0 1 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 360 380 0 0 {name=Cwnm[31:0] m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 360 350 360 330 {lab=nm[31:0]}
C {lab_pin.sym} 360 330 0 1 {name=l37 sig_type=std_logic lab=nm[31:0]}
N 360 410 360 430 {lab=vss}
C {lab_pin.sym} 360 430 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Cwsb, Cwrc, Cwnm: the wire load of every net LDRV drives, wire_ff * c_spread.} -40 460 0 0 0.25 0.25 {}
