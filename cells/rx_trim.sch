v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=trim[5:0]}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=trim_p}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=trim_n}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -200 0 0 {name=Minv_p5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=trim[5]}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=trim5_b}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {static, two gates} 60 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -50 0 0 {name=Minv_n5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=trim5_b}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=trim[5]}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=vss}
C {res.sym} 300 -50 0 0 {name=Rbit0 value="\{280k*res_scale\}"}
C {lab_pin.sym} 300 -80 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -20 0 1 {name=l10 lab=leg0}
T {binary legs into the reference} 320 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 150 0 0 {name=Mbit0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 120 0 1 {name=l11 lab=leg0}
C {lab_pin.sym} 280 150 0 0 {name=l12 lab=trim[0]}
C {lab_pin.sym} 320 180 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 320 150 0 1 {name=l14 lab=vss}
T {fins follow the weight, a fifteenth of each leg} 360 140 0 0 0.2 0.2 {}
C {res.sym} 600 -50 0 0 {name=Rbit1 value="\{140k*res_scale\}"}
C {lab_pin.sym} 600 -80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 600 -20 0 1 {name=l16 lab=leg1}
C {asap7/nfet.sym} 600 150 0 0 {name=Mbit1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 120 0 1 {name=l17 lab=leg1}
C {lab_pin.sym} 580 150 0 0 {name=l18 lab=trim[1]}
C {lab_pin.sym} 620 180 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 620 150 0 1 {name=l20 lab=vss}
C {res.sym} 900 -50 0 0 {name=Rbit2 value="\{70k*res_scale\}"}
C {lab_pin.sym} 900 -80 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 900 -20 0 1 {name=l22 lab=leg2}
C {asap7/nfet.sym} 900 150 0 0 {name=Mbit2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 920 120 0 1 {name=l23 lab=leg2}
C {lab_pin.sym} 880 150 0 0 {name=l24 lab=trim[2]}
C {lab_pin.sym} 920 180 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 920 150 0 1 {name=l26 lab=vss}
C {res.sym} 1200 -50 0 0 {name=Rbit3 value="\{35k*res_scale\}"}
C {lab_pin.sym} 1200 -80 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1200 -20 0 1 {name=l28 lab=leg3}
C {asap7/nfet.sym} 1200 150 0 0 {name=Mbit3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 120 0 1 {name=l29 lab=leg3}
C {lab_pin.sym} 1180 150 0 0 {name=l30 lab=trim[3]}
C {lab_pin.sym} 1220 180 0 1 {name=l31 lab=gate}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=vss}
C {res.sym} 1500 -50 0 0 {name=Rbit4 value="\{17.5k*res_scale\}"}
C {lab_pin.sym} 1500 -80 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1500 -20 0 1 {name=l34 lab=leg4}
C {asap7/nfet.sym} 1500 150 0 0 {name=Mbit4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1520 120 0 1 {name=l35 lab=leg4}
C {lab_pin.sym} 1480 150 0 0 {name=l36 lab=trim[4]}
C {lab_pin.sym} 1520 180 0 1 {name=l37 lab=gate}
C {lab_pin.sym} 1520 150 0 1 {name=l38 lab=vss}
C {res.sym} 1800 330 0 0 {name=Rhalf value="\{600k*res_scale\}"}
C {lab_pin.sym} 1800 300 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1800 360 0 1 {name=l40 lab=gate}
T {half an LSB, always on} 1820 320 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Mdiode model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=gate}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
T {reference, mirrored 1:1} 60 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 600 0 0 {name=Mpass_pos model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 570 0 1 {name=l45 lab=gate_pos}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=trim[5]}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=gate}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=vss}
T {passes the gate voltage, no DC} 360 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 600 0 0 {name=Mpass_neg model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=gate_neg}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=trim5_b}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=gate}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 300 800 0 0 {name=Moff_pos model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 770 0 1 {name=l53 lab=gate_pos}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=trim5_b}
C {lab_pin.sym} 320 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l56 lab=vss}
T {holds the unused sink off} 360 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 800 0 0 {name=Moff_neg model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 770 0 1 {name=l57 lab=gate_neg}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=trim[5]}
C {lab_pin.sym} 620 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l60 lab=vss}
C {asap7/nfet.sym} 900 600 0 0 {name=Msink_pos model=nmos_lvt nfin=3}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=trim_n}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=gate_pos}
C {lab_pin.sym} 920 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=vss}
T {positive codes speed trim_n} 960 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=Msink_neg model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=trim_p}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=gate_neg}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=vss}
C {capa.sym} 2000 600 0 0 {name=Cw_trim5_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2000 570 0 1 {name=l69 lab=trim5_b}
C {lab_pin.sym} 2000 630 0 1 {name=l70 lab=vss}
C {capa.sym} 2080 600 0 0 {name=Cw_gate value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2080 570 0 1 {name=l71 lab=gate}
C {lab_pin.sym} 2080 630 0 1 {name=l72 lab=vss}
C {capa.sym} 2160 600 0 0 {name=Cw_gate_pos value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2160 570 0 1 {name=l73 lab=gate_pos}
C {lab_pin.sym} 2160 630 0 1 {name=l74 lab=vss}
C {capa.sym} 2240 600 0 0 {name=Cw_gate_neg value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2240 570 0 1 {name=l75 lab=gate_neg}
C {lab_pin.sym} 2240 630 0 1 {name=l76 lab=vss}
C {capa.sym} 2320 600 0 0 {name=Cw_leg0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2320 570 0 1 {name=l77 lab=leg0}
C {lab_pin.sym} 2320 630 0 1 {name=l78 lab=vss}
C {capa.sym} 2400 600 0 0 {name=Cw_leg1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2400 570 0 1 {name=l79 lab=leg1}
C {lab_pin.sym} 2400 630 0 1 {name=l80 lab=vss}
C {capa.sym} 2480 600 0 0 {name=Cw_leg2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2480 570 0 1 {name=l81 lab=leg2}
C {lab_pin.sym} 2480 630 0 1 {name=l82 lab=vss}
C {capa.sym} 2560 600 0 0 {name=Cw_leg3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2560 570 0 1 {name=l83 lab=leg3}
C {lab_pin.sym} 2560 630 0 1 {name=l84 lab=vss}
C {capa.sym} 2640 600 0 0 {name=Cw_leg4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2640 570 0 1 {name=l85 lab=leg4}
C {lab_pin.sym} 2640 630 0 1 {name=l86 lab=vss}
T {Positive codes sink current from trim_n, so the n side discharges first and the trip point} 0 1000 0 0 0.2 0.2 {}
T {moves up. The sink also flows during reset and lowers that node's precharge, which adds to} 0 1020 0 0 0.2 0.2 {}
T {the same shift. Rhalf keeps the reference alive at magnitude 0, so +0 and -0 sit half an LSB} 0 1040 0 0 0.2 0.2 {}
T {either side of zero and the 64 codes are evenly spaced. Code 31 draws about 65 uA.} 0 1060 0 0 0.2 0.2 {}
