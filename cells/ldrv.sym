v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=scode[31:0] dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=rst_dcdl dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=rcode[31:0] dir=out}
B 5 97.5 7.5 102.5 12.5 {name=scode_bar[31:0] dir=out}
B 5 -22.5 47.5 -17.5 52.5 {name=vdd dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {scode[31:0]} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {rst_dcdl} -75 4 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {rcode[31:0]} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {scode_bar[31:0]} 75 4 0 1 0.2 0.2 {}
L 4 -20 30 -20 50 {}
T {vdd} -17 14 0 0 0.2 0.2 {}
L 4 20 30 20 50 {}
T {vss} 23 14 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.25 0.25 {}
T {@name} -80 60 0 0 0.2 0.2 {}
