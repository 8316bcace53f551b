v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 100 0 120 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=rst dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=tau[1:0] dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trimmed_hi dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=trimmed_lo dir=in}
B 5 97.5 37.5 102.5 42.5 {name=fire_hi dir=out}
B 5 97.5 57.5 102.5 62.5 {name=fire_lo dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=pulse dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=clk dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=clkb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {inp} -75 -46 0 0 0.2 0.2 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {rst} -75 14 0 0 0.2 0.2 {}
T {tau[1:0]} -75 34 0 0 0.2 0.2 {}
T {trimmed_hi} -75 54 0 0 0.2 0.2 {}
T {trimmed_lo} -75 74 0 0 0.2 0.2 {}
T {fire_hi} 75 34 0 1 0.2 0.2 {}
T {fire_lo} 75 54 0 1 0.2 0.2 {}
T {pulse} 75 -46 0 1 0.2 0.2 {}
T {clk} 75 -26 0 1 0.2 0.2 {}
T {clkb} 75 -6 0 1 0.2 0.2 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
T {vss} 5 106 0 0 0.2 0.2 {}
T {@symname} -40 70 0 0 0.2 0.2 {}
T {@name} 40 -76 0 0 0.2 0.2 {}
