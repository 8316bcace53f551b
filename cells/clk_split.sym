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
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=in dir=in}
L 4 -100 -30 -80 -30 {}
T {in} -75 -34 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=clk_e dir=out}
L 4 80 -30 100 -30 {}
T {clk_e} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=clk_o dir=out}
L 4 80 -10 100 -10 {}
T {clk_o} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
L 4 80 10 100 10 {}
T {vdd} 75 6 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 4 80 30 100 30 {}
T {vss} 75 26 0 1 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}
