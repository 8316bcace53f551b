v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 80 -50 80 70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=d_even dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=d_odd dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=txen dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=tau[1:0] dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=up dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=dn dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {d_even} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {d_odd} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {clk} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {txen} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {tau[1:0]} -75 44 0 0 0.2 0.2 {}
L 4 100 -30 80 -30 {}
T {up} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
T {dn} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
T {vdd} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
T {vss} 75 24 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
