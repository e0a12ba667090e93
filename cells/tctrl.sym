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
L 4 -80 270 80 270 {}
L 4 -80 -10 -80 270 {}
L 4 80 -10 80 270 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ck dir=in}
L 4 -100 10 -80 10 {}
T {ck} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rstn dir=in}
L 4 -100 30 -80 30 {}
T {rstn} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=retune dir=in}
L 4 -100 50 -80 50 {}
T {retune} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=track dir=in}
L 4 -100 70 -80 70 {}
T {track} -75 65 0 0 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=clk_edge dir=out}
L 4 80 90 100 90 {}
T {clk_edge} 75 85 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=sample_range dir=out}
L 4 80 110 100 110 {}
T {sample_range} 75 105 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=smp_en dir=out}
L 4 80 130 100 130 {}
T {smp_en} 75 125 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=rst_dcdl dir=out}
L 4 80 150 100 150 {}
T {rst_dcdl} 75 145 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=rst_dff dir=out}
L 4 80 170 100 170 {}
T {rst_dff} 75 165 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=clk_sar dir=out}
L 4 80 190 100 190 {}
T {clk_sar} 75 185 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=restart dir=out}
L 4 80 210 100 210 {}
T {restart} 75 205 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=vdd dir=inout}
L 4 80 230 100 230 {}
T {vdd} 75 225 0 1 0.15 0.15 {}
B 5 97.5 247.5 102.5 252.5 {name=vss dir=inout}
L 4 80 250 100 250 {}
T {vss} 75 245 0 1 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 275 0 0 0.2 0.2 {}
