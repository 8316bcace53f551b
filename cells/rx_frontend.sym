v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 97.5 -52.5 102.5 -47.5 {name=coil_p dir=inout}
L 4 80 -50 100 -50 {}
T {coil_p} 75 -54 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=coil_n dir=inout}
L 4 80 -30 100 -30 {}
T {coil_n} 75 -34 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=mid_p dir=inout}
L 4 -100 -10 -80 -10 {}
T {mid_p} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=mid_n dir=inout}
L 4 -100 10 -80 10 {}
T {mid_n} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rxen dir=in}
L 4 -100 -50 -80 -50 {}
T {rxen} -75 -54 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=inp dir=out}
L 4 80 -10 100 -10 {}
T {inp} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=inn dir=out}
L 4 80 10 100 10 {}
T {inn} 75 6 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
L 4 80 30 100 30 {}
T {vdd} 75 26 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
L 4 80 50 100 50 {}
T {vss} 75 46 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.2 0.2 {}
