v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cells/dcdl_cell.sch: one cell of the resettable delay line} -40 -520 0 0 0.3 0.3 {}
C {ipin.sym} -40 -380 0 0 {name=p1 lab=clk_edge}
C {ipin.sym} 90 -380 0 0 {name=p2 lab=din}
C {ipin.sym} 220 -380 0 0 {name=p3 lab=scode}
C {ipin.sym} 350 -380 0 0 {name=p4 lab=scode_bar}
C {ipin.sym} 480 -380 0 0 {name=p5 lab=rcode}
C {ipin.sym} 610 -380 0 0 {name=p6 lab=b0}
C {ipin.sym} 740 -380 0 0 {name=p7 lab=b1}
C {opin.sym} 870 -380 0 0 {name=p8 lab=dout}
C {iopin.sym} 1000 -380 0 0 {name=p9 lab=vdd}
C {iopin.sym} 1130 -380 0 0 {name=p10 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=Npe1 model=pmos_lvt l=20n nfin=2 why="entry pull-up: minimum, so a running clock barely moves a pass cell"}
N 20 -230 20 -250 {lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -170 20 -150 {lab=pm}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=pm}
N -20 -200 -40 -200 {lab=clk_edge}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=clk_edge}
N 20 -200 40 -200 {lab=vdd}
C {lab_pin.sym} 40 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 220 -200 0 0 {name=Npe2 model=pmos_lvt l=20n nfin=5 why="holds pm at vdd in pass cells (scode low): larger than Npp1, the top of the pass pull-up stack"}
N 240 -230 240 -250 {lab=vdd}
C {lab_pin.sym} 240 -250 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 240 -170 240 -150 {lab=pm}
C {lab_pin.sym} 240 -150 0 1 {name=l6 sig_type=std_logic lab=pm}
N 200 -200 180 -200 {lab=scode}
C {lab_pin.sym} 180 -200 0 0 {name=l7 sig_type=std_logic lab=scode}
N 240 -200 260 -200 {lab=vdd}
C {lab_pin.sym} 260 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 0 -60 0 0 {name=Npp1 model=pmos_lvt l=20n nfin=3 why="pass pull-up: 1.5x the logic minimum for noise, slow enough for band 0"}
N 20 -90 20 -110 {lab=pm}
C {lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=pm}
N 20 -30 20 -10 {lab=x}
C {lab_pin.sym} 20 -10 0 1 {name=l10 sig_type=std_logic lab=x}
N -20 -60 -40 -60 {lab=din}
C {lab_pin.sym} -40 -60 0 0 {name=l11 sig_type=std_logic lab=din}
N 20 -60 40 -60 {lab=vdd}
C {lab_pin.sym} 40 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 220 -60 0 0 {name=Npp2 model=pmos_lvt l=20n nfin=2 why="entry pull-up with Npe1: used once a line, minimum"}
N 240 -90 240 -110 {lab=pm}
C {lab_pin.sym} 240 -110 0 1 {name=l13 sig_type=std_logic lab=pm}
N 240 -30 240 -10 {lab=x}
C {lab_pin.sym} 240 -10 0 1 {name=l14 sig_type=std_logic lab=x}
N 200 -60 180 -60 {lab=scode_bar}
C {lab_pin.sym} 180 -60 0 0 {name=l15 sig_type=std_logic lab=scode_bar}
N 240 -60 260 -60 {lab=vdd}
C {lab_pin.sym} 260 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 100 0 0 {name=Nnp1 model=nmos_lvt l=20n nfin=3 why="pass pull-down: with the band switches, band 0 at 18 ps at ss (LSB <= 20 ps)"}
N 20 70 20 50 {lab=x}
C {lab_pin.sym} 20 50 0 1 {name=l17 sig_type=std_logic lab=x}
N 20 130 20 150 {lab=np}
C {lab_pin.sym} 20 150 0 1 {name=l18 sig_type=std_logic lab=np}
N -20 100 -40 100 {lab=din}
C {lab_pin.sym} -40 100 0 0 {name=l19 sig_type=std_logic lab=din}
N 20 100 40 100 {lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 240 0 0 {name=Nnp2 model=nmos_lvt l=20n nfin=3 why="series with Nnp1, same size: the pass stack"}
N 20 210 20 190 {lab=np}
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=np}
N 20 270 20 290 {lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=vss}
N -20 240 -40 240 {lab=scode_bar}
C {lab_pin.sym} -40 240 0 0 {name=l23 sig_type=std_logic lab=scode_bar}
N 20 240 40 240 {lab=vss}
C {lab_pin.sym} 40 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 220 100 0 0 {name=Nne2 model=nmos_lvt l=20n nfin=2 why="entry pull-down, scode next to x: off in pass cells, it keeps the running clock's device off x"}
N 240 70 240 50 {lab=x}
C {lab_pin.sym} 240 50 0 1 {name=l25 sig_type=std_logic lab=x}
N 240 130 240 150 {lab=ne}
C {lab_pin.sym} 240 150 0 1 {name=l26 sig_type=std_logic lab=ne}
N 200 100 180 100 {lab=scode}
C {lab_pin.sym} 180 100 0 0 {name=l27 sig_type=std_logic lab=scode}
N 240 100 260 100 {lab=vss}
C {lab_pin.sym} 260 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 220 240 0 0 {name=Nne1 model=nmos_lvt l=20n nfin=2 why="entry pull-down, clk_edge at the foot: minimum, small load on clk_edge (32 cells)"}
N 240 210 240 190 {lab=ne}
C {lab_pin.sym} 240 190 0 1 {name=l29 sig_type=std_logic lab=ne}
N 240 270 240 290 {lab=vss}
C {lab_pin.sym} 240 290 0 1 {name=l30 sig_type=std_logic lab=vss}
N 200 240 180 240 {lab=clk_edge}
C {lab_pin.sym} 180 240 0 0 {name=l31 sig_type=std_logic lab=clk_edge}
N 240 240 260 240 {lab=vss}
C {lab_pin.sym} 260 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 520 -200 0 0 {name=Npr model=pmos_lvt l=20n nfin=6 why="top of dout's pull-up stack (static rcode): 2x Nnx so rise and fall match into the band load"}
N 540 -230 540 -250 {lab=vdd}
C {lab_pin.sym} 540 -250 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 540 -170 540 -150 {lab=pr}
C {lab_pin.sym} 540 -150 0 1 {name=l34 sig_type=std_logic lab=pr}
N 500 -200 480 -200 {lab=rcode}
C {lab_pin.sym} 480 -200 0 0 {name=l35 sig_type=std_logic lab=rcode}
N 540 -200 560 -200 {lab=vdd}
C {lab_pin.sym} 560 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 520 -60 0 0 {name=Npx model=pmos_lvt l=20n nfin=6 why="dout rises on a rising edge: with Npr, 2x Nnx for equal rise and fall delays in every band"}
N 540 -90 540 -110 {lab=pr}
C {lab_pin.sym} 540 -110 0 1 {name=l37 sig_type=std_logic lab=pr}
N 540 -30 540 -10 {lab=dout}
C {lab_pin.sym} 540 -10 0 1 {name=l38 sig_type=std_logic lab=dout}
N 500 -60 480 -60 {lab=x}
C {lab_pin.sym} 480 -60 0 0 {name=l39 sig_type=std_logic lab=x}
N 540 -60 560 -60 {lab=vdd}
C {lab_pin.sym} 560 -60 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 520 100 0 0 {name=Nnx model=nmos_lvt l=20n nfin=3 why="dout falls on a falling edge: rise and fall within 3 ps a cell in every band and corner"}
N 540 70 540 50 {lab=dout}
C {lab_pin.sym} 540 50 0 1 {name=l41 sig_type=std_logic lab=dout}
N 540 130 540 150 {lab=vss}
C {lab_pin.sym} 540 150 0 1 {name=l42 sig_type=std_logic lab=vss}
N 500 100 480 100 {lab=x}
C {lab_pin.sym} 480 100 0 0 {name=l43 sig_type=std_logic lab=x}
N 540 100 560 100 {lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 740 100 0 0 {name=Nnr model=nmos_lvt l=20n nfin=2 why="holds dout low in reset and in the unused cells above the entry: static, minimum"}
N 760 70 760 50 {lab=dout}
C {lab_pin.sym} 760 50 0 1 {name=l45 sig_type=std_logic lab=dout}
N 760 130 760 150 {lab=vss}
C {lab_pin.sym} 760 150 0 1 {name=l46 sig_type=std_logic lab=vss}
N 720 100 700 100 {lab=rcode}
C {lab_pin.sym} 700 100 0 0 {name=l47 sig_type=std_logic lab=rcode}
N 760 100 780 100 {lab=vss}
C {lab_pin.sym} 780 100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1000 -60 0 0 {name=Ns1 model=nmos_lvt l=20n nfin=20 why="band switch, weight 1: 1/5 of its capacitor; its open drain is part of band 0's load"}
N 1020 -90 1020 -110 {lab=m1}
C {lab_pin.sym} 1020 -110 0 1 {name=l49 sig_type=std_logic lab=m1}
N 1020 -30 1020 -10 {lab=dout}
C {lab_pin.sym} 1020 -10 0 1 {name=l50 sig_type=std_logic lab=dout}
N 980 -60 960 -60 {lab=b0}
C {lab_pin.sym} 960 -60 0 0 {name=l51 sig_type=std_logic lab=b0}
N 1020 -60 1040 -60 {lab=vss}
C {lab_pin.sym} 1040 -60 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1000 100 0 0 {name=Nc1 model=nmos_lvt l=20n nfin=92 why="band capacitor, weight 1: 20 ps a cell at ss, so band 1 reaches 1 GHz at ss"}
N 1020 70 1020 50 {lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1020 130 1020 150 {lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l54 sig_type=std_logic lab=vss}
N 980 100 960 100 {lab=m1}
C {lab_pin.sym} 960 100 0 0 {name=l55 sig_type=std_logic lab=m1}
N 1020 100 1040 100 {lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1260 -60 0 0 {name=Ns2 model=nmos_lvt l=20n nfin=40 why="band switch, weight 2: twice Ns1"}
N 1280 -90 1280 -110 {lab=m2}
C {lab_pin.sym} 1280 -110 0 1 {name=l57 sig_type=std_logic lab=m2}
N 1280 -30 1280 -10 {lab=dout}
C {lab_pin.sym} 1280 -10 0 1 {name=l58 sig_type=std_logic lab=dout}
N 1240 -60 1220 -60 {lab=b1}
C {lab_pin.sym} 1220 -60 0 0 {name=l59 sig_type=std_logic lab=b1}
N 1280 -60 1300 -60 {lab=vss}
C {lab_pin.sym} 1300 -60 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1260 100 0 0 {name=Nc2 model=nmos_lvt l=20n nfin=184 why="band capacitor, weight 2: twice Nc1"}
N 1280 70 1280 50 {lab=vss}
C {lab_pin.sym} 1280 50 0 1 {name=l61 sig_type=std_logic lab=vss}
N 1280 130 1280 150 {lab=vss}
C {lab_pin.sym} 1280 150 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1240 100 1220 100 {lab=m2}
C {lab_pin.sym} 1220 100 0 0 {name=l63 sig_type=std_logic lab=m2}
N 1280 100 1300 100 {lab=vss}
C {lab_pin.sym} 1300 100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {res.sym} 1520 -60 0 0 {name=R1 m=1 value='1e9*r_spread' footprint=1206 device=resistor}
N 1520 -90 1520 -110 {lab=m1}
C {lab_pin.sym} 1520 -110 0 1 {name=l65 sig_type=std_logic lab=m1}
N 1520 -30 1520 -10 {lab=vss}
C {lab_pin.sym} 1520 -10 0 1 {name=l66 sig_type=std_logic lab=vss}
C {res.sym} 1640 -60 0 0 {name=R2 m=1 value='1e9*r_spread' footprint=1206 device=resistor}
N 1640 -90 1640 -110 {lab=m2}
C {lab_pin.sym} 1640 -110 0 1 {name=l67 sig_type=std_logic lab=m2}
N 1640 -30 1640 -10 {lab=vss}
C {lab_pin.sym} 1640 -10 0 1 {name=l68 sig_type=std_logic lab=vss}
T {R1, R2: bleed, 1 Gohm: park the open m at vss (where dout idles,} 1480 10 0 0 0.2 0.2 {}
T {so a band change injects no charge) and give the operating point} 1480 30 0 0 0.2 0.2 {}
T {a DC path; <= 0.7 nA, a 1 us time constant against ps edges.} 1480 50 0 0 0.2 0.2 {}
C {capa.sym} -40 420 0 0 {name=Cw1 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N -40 390 -40 370 {lab=x}
C {lab_pin.sym} -40 370 0 1 {name=l69 sig_type=std_logic lab=x}
N -40 450 -40 470 {lab=vss}
C {lab_pin.sym} -40 470 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 80 420 0 0 {name=Cw2 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 80 390 80 370 {lab=dout}
C {lab_pin.sym} 80 370 0 1 {name=l71 sig_type=std_logic lab=dout}
N 80 450 80 470 {lab=vss}
C {lab_pin.sym} 80 470 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 200 420 0 0 {name=Cw3 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 200 390 200 370 {lab=pm}
C {lab_pin.sym} 200 370 0 1 {name=l73 sig_type=std_logic lab=pm}
N 200 450 200 470 {lab=vss}
C {lab_pin.sym} 200 470 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 320 420 0 0 {name=Cw4 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 320 390 320 370 {lab=np}
C {lab_pin.sym} 320 370 0 1 {name=l75 sig_type=std_logic lab=np}
N 320 450 320 470 {lab=vss}
C {lab_pin.sym} 320 470 0 1 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 440 420 0 0 {name=Cw5 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 440 390 440 370 {lab=ne}
C {lab_pin.sym} 440 370 0 1 {name=l77 sig_type=std_logic lab=ne}
N 440 450 440 470 {lab=vss}
C {lab_pin.sym} 440 470 0 1 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 560 420 0 0 {name=Cw6 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 560 390 560 370 {lab=pr}
C {lab_pin.sym} 560 370 0 1 {name=l79 sig_type=std_logic lab=pr}
N 560 450 560 470 {lab=vss}
C {lab_pin.sym} 560 470 0 1 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 680 420 0 0 {name=Cw7 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 680 390 680 370 {lab=m1}
C {lab_pin.sym} 680 370 0 1 {name=l81 sig_type=std_logic lab=m1}
N 680 450 680 470 {lab=vss}
C {lab_pin.sym} 680 470 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 800 420 0 0 {name=Cw8 m=1 value='wire_ff*1e-15*c_spread' footprint=1206 device="wire load"}
N 800 390 800 370 {lab=m2}
C {lab_pin.sym} 800 370 0 1 {name=l83 sig_type=std_logic lab=m2}
N 800 450 800 470 {lab=vss}
C {lab_pin.sym} 800 470 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Cw1..Cw8: the wire load of every net the cell drives, wire_ff * c_spread.} -40 500 0 0 0.25 0.25 {}
