v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=oe dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=oe_clr dir=in}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
T {in} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {oe} -55 25 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {oe_clr} -55 45 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {out} 55 5 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {vdd} 55 25 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {vss} 55 45 0 1 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
