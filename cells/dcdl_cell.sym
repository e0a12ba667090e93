v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk_edge dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=din dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=scode dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=scode_bar dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=rcode dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=b0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=b1 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=dout dir=out}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {clk_edge} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {din} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {scode} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {scode_bar} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {rcode} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {b0} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {b1} -75 54 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {dout} 75 -66 0 1 0.2 0.2 {}
L 4 -20 80 -20 100 {}
T {vdd} -17 64 0 0 0.2 0.2 {}
L 4 20 80 20 100 {}
T {vss} 23 64 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 110 0 0 0.2 0.2 {}
