v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim[3:0] dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -75 -26 0 0 0.2 0.2 {}
T {trim[3:0]} -75 -6 0 0 0.2 0.2 {}
T {out} 75 -26 0 1 0.2 0.2 {}
T {vdd} 5 -56 0 0 0.2 0.2 {}
T {vss} 5 66 0 0 0.2 0.2 {}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} 40 -56 0 0 0.2 0.2 {}
