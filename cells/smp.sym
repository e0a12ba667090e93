v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 150 80 150 {}
L 4 -80 -10 -80 150 {}
L 4 80 -10 80 150 {}
B 5 -102.5 7.5 -97.5 12.5 {name=fb dir=in}
L 4 -100 10 -80 10 {}
T {fb} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=smp_en dir=in}
L 4 -100 30 -80 30 {}
T {smp_en} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=sample_range dir=in}
L 4 -100 50 -80 50 {}
T {sample_range} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=rst_dff dir=in}
L 4 -100 70 -80 70 {}
T {rst_dff} -75 65 0 0 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=early dir=out}
L 4 80 90 100 90 {}
T {early} 75 85 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=vdd dir=inout}
L 4 80 110 100 110 {}
T {vdd} 75 105 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=vss dir=inout}
L 4 80 130 100 130 {}
T {vss} 75 125 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 155 0 0 0.2 0.2 {}
