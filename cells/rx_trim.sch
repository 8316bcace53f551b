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
C {res.sym} 2000 150 0 0 {name=Rn_half value="\{1000k*res_scale\}"}
C {lab_pin.sym} 2000 120 0 1 {name=l9 lab=trim_n}
C {lab_pin.sym} 2000 180 0 1 {name=l10 lab=foot_n}
T {half an LSB while the side is on} 2020 140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 400 0 0 {name=Msign_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 2020 370 0 1 {name=l11 lab=foot_n}
C {lab_pin.sym} 1980 400 0 0 {name=l12 lab=trim[5]}
C {lab_pin.sym} 2020 430 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l14 lab=vss}
T {positive codes draw on trim_n} 2060 390 0 0 0.2 0.2 {}
C {res.sym} 0 150 0 0 {name=Rn0 value="\{500k*res_scale\}"}
C {lab_pin.sym} 0 120 0 1 {name=l15 lab=trim_n}
C {lab_pin.sym} 0 180 0 1 {name=l16 lab=legn0}
T {binary legs, ideal resistors} 20 140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Mbit_n0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=legn0}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=trim[0]}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=foot_n}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {fins follow the weight} 60 390 0 0 0.2 0.2 {}
C {res.sym} 300 150 0 0 {name=Rn1 value="\{250k*res_scale\}"}
C {lab_pin.sym} 300 120 0 1 {name=l21 lab=trim_n}
C {lab_pin.sym} 300 180 0 1 {name=l22 lab=legn1}
C {asap7/nfet.sym} 300 400 0 0 {name=Mbit_n1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=legn1}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=trim[1]}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=foot_n}
C {lab_pin.sym} 320 400 0 1 {name=l26 lab=vss}
C {res.sym} 600 150 0 0 {name=Rn2 value="\{125k*res_scale\}"}
C {lab_pin.sym} 600 120 0 1 {name=l27 lab=trim_n}
C {lab_pin.sym} 600 180 0 1 {name=l28 lab=legn2}
C {asap7/nfet.sym} 600 400 0 0 {name=Mbit_n2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=legn2}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=trim[2]}
C {lab_pin.sym} 620 430 0 1 {name=l31 lab=foot_n}
C {lab_pin.sym} 620 400 0 1 {name=l32 lab=vss}
C {res.sym} 900 150 0 0 {name=Rn3 value="\{62.5k*res_scale\}"}
C {lab_pin.sym} 900 120 0 1 {name=l33 lab=trim_n}
C {lab_pin.sym} 900 180 0 1 {name=l34 lab=legn3}
C {asap7/nfet.sym} 900 400 0 0 {name=Mbit_n3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 920 370 0 1 {name=l35 lab=legn3}
C {lab_pin.sym} 880 400 0 0 {name=l36 lab=trim[3]}
C {lab_pin.sym} 920 430 0 1 {name=l37 lab=foot_n}
C {lab_pin.sym} 920 400 0 1 {name=l38 lab=vss}
C {res.sym} 1200 150 0 0 {name=Rn4 value="\{31.25k*res_scale\}"}
C {lab_pin.sym} 1200 120 0 1 {name=l39 lab=trim_n}
C {lab_pin.sym} 1200 180 0 1 {name=l40 lab=legn4}
C {asap7/nfet.sym} 1200 400 0 0 {name=Mbit_n4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1220 370 0 1 {name=l41 lab=legn4}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=trim[4]}
C {lab_pin.sym} 1220 430 0 1 {name=l43 lab=foot_n}
C {lab_pin.sym} 1220 400 0 1 {name=l44 lab=vss}
C {res.sym} 2000 850 0 0 {name=Rp_half value="\{1000k*res_scale\}"}
C {lab_pin.sym} 2000 820 0 1 {name=l45 lab=trim_p}
C {lab_pin.sym} 2000 880 0 1 {name=l46 lab=foot_p}
C {asap7/nfet.sym} 2000 1100 0 0 {name=Msign_p model=nmos_lvt nfin=8}
C {lab_pin.sym} 2020 1070 0 1 {name=l47 lab=foot_p}
C {lab_pin.sym} 1980 1100 0 0 {name=l48 lab=trim5_b}
C {lab_pin.sym} 2020 1130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 1100 0 1 {name=l50 lab=vss}
T {negative codes draw on trim_p} 2060 1090 0 0 0.2 0.2 {}
C {res.sym} 0 850 0 0 {name=Rp0 value="\{500k*res_scale\}"}
C {lab_pin.sym} 0 820 0 1 {name=l51 lab=trim_p}
C {lab_pin.sym} 0 880 0 1 {name=l52 lab=legp0}
C {asap7/nfet.sym} 0 1100 0 0 {name=Mbit_p0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l53 lab=legp0}
C {lab_pin.sym} -20 1100 0 0 {name=l54 lab=trim[0]}
C {lab_pin.sym} 20 1130 0 1 {name=l55 lab=foot_p}
C {lab_pin.sym} 20 1100 0 1 {name=l56 lab=vss}
C {res.sym} 300 850 0 0 {name=Rp1 value="\{250k*res_scale\}"}
C {lab_pin.sym} 300 820 0 1 {name=l57 lab=trim_p}
C {lab_pin.sym} 300 880 0 1 {name=l58 lab=legp1}
C {asap7/nfet.sym} 300 1100 0 0 {name=Mbit_p1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 1070 0 1 {name=l59 lab=legp1}
C {lab_pin.sym} 280 1100 0 0 {name=l60 lab=trim[1]}
C {lab_pin.sym} 320 1130 0 1 {name=l61 lab=foot_p}
C {lab_pin.sym} 320 1100 0 1 {name=l62 lab=vss}
C {res.sym} 600 850 0 0 {name=Rp2 value="\{125k*res_scale\}"}
C {lab_pin.sym} 600 820 0 1 {name=l63 lab=trim_p}
C {lab_pin.sym} 600 880 0 1 {name=l64 lab=legp2}
C {asap7/nfet.sym} 600 1100 0 0 {name=Mbit_p2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 1070 0 1 {name=l65 lab=legp2}
C {lab_pin.sym} 580 1100 0 0 {name=l66 lab=trim[2]}
C {lab_pin.sym} 620 1130 0 1 {name=l67 lab=foot_p}
C {lab_pin.sym} 620 1100 0 1 {name=l68 lab=vss}
C {res.sym} 900 850 0 0 {name=Rp3 value="\{62.5k*res_scale\}"}
C {lab_pin.sym} 900 820 0 1 {name=l69 lab=trim_p}
C {lab_pin.sym} 900 880 0 1 {name=l70 lab=legp3}
C {asap7/nfet.sym} 900 1100 0 0 {name=Mbit_p3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 920 1070 0 1 {name=l71 lab=legp3}
C {lab_pin.sym} 880 1100 0 0 {name=l72 lab=trim[3]}
C {lab_pin.sym} 920 1130 0 1 {name=l73 lab=foot_p}
C {lab_pin.sym} 920 1100 0 1 {name=l74 lab=vss}
C {res.sym} 1200 850 0 0 {name=Rp4 value="\{31.25k*res_scale\}"}
C {lab_pin.sym} 1200 820 0 1 {name=l75 lab=trim_p}
C {lab_pin.sym} 1200 880 0 1 {name=l76 lab=legp4}
C {asap7/nfet.sym} 1200 1100 0 0 {name=Mbit_p4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1220 1070 0 1 {name=l77 lab=legp4}
C {lab_pin.sym} 1180 1100 0 0 {name=l78 lab=trim[4]}
C {lab_pin.sym} 1220 1130 0 1 {name=l79 lab=foot_p}
C {lab_pin.sym} 1220 1100 0 1 {name=l80 lab=vss}
C {capa.sym} 2400 1600 0 0 {name=Cw_trim5_b value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2400 1570 0 1 {name=l81 lab=trim5_b}
C {lab_pin.sym} 2400 1630 0 1 {name=l82 lab=vss}
C {capa.sym} 2480 1600 0 0 {name=Cw_foot_n value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2480 1570 0 1 {name=l83 lab=foot_n}
C {lab_pin.sym} 2480 1630 0 1 {name=l84 lab=vss}
C {capa.sym} 2560 1600 0 0 {name=Cw_foot_p value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2560 1570 0 1 {name=l85 lab=foot_p}
C {lab_pin.sym} 2560 1630 0 1 {name=l86 lab=vss}
C {capa.sym} 2640 1600 0 0 {name=Cw_legn0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2640 1570 0 1 {name=l87 lab=legn0}
C {lab_pin.sym} 2640 1630 0 1 {name=l88 lab=vss}
C {capa.sym} 2720 1600 0 0 {name=Cw_legn1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2720 1570 0 1 {name=l89 lab=legn1}
C {lab_pin.sym} 2720 1630 0 1 {name=l90 lab=vss}
C {capa.sym} 2800 1600 0 0 {name=Cw_legn2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2800 1570 0 1 {name=l91 lab=legn2}
C {lab_pin.sym} 2800 1630 0 1 {name=l92 lab=vss}
C {capa.sym} 2880 1600 0 0 {name=Cw_legn3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2880 1570 0 1 {name=l93 lab=legn3}
C {lab_pin.sym} 2880 1630 0 1 {name=l94 lab=vss}
C {capa.sym} 2960 1600 0 0 {name=Cw_legn4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2960 1570 0 1 {name=l95 lab=legn4}
C {lab_pin.sym} 2960 1630 0 1 {name=l96 lab=vss}
C {capa.sym} 3040 1600 0 0 {name=Cw_legp0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3040 1570 0 1 {name=l97 lab=legp0}
C {lab_pin.sym} 3040 1630 0 1 {name=l98 lab=vss}
C {capa.sym} 3120 1600 0 0 {name=Cw_legp1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3120 1570 0 1 {name=l99 lab=legp1}
C {lab_pin.sym} 3120 1630 0 1 {name=l100 lab=vss}
C {capa.sym} 3200 1600 0 0 {name=Cw_legp2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3200 1570 0 1 {name=l101 lab=legp2}
C {lab_pin.sym} 3200 1630 0 1 {name=l102 lab=vss}
C {capa.sym} 3280 1600 0 0 {name=Cw_legp3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3280 1570 0 1 {name=l103 lab=legp3}
C {lab_pin.sym} 3280 1630 0 1 {name=l104 lab=vss}
C {capa.sym} 3360 1600 0 0 {name=Cw_legp4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3360 1570 0 1 {name=l105 lab=legp4}
C {lab_pin.sym} 3360 1630 0 1 {name=l106 lab=vss}
T {Positive codes draw current from trim_n through its legs, so the n side discharges first and} 0 1900 0 0 0.2 0.2 {}
T {the trip point moves up. The legs also draw during reset and lower that node's precharge, which} 0 1920 0 0 0.2 0.2 {}
T {adds to the same shift. Ideal resistors set the current, not a mirror: a 15 mV threshold offset} 0 1940 0 0 0.2 0.2 {}
T {on a weak-inversion sink changed a step by up to three times. Each side has its own legs, so} 0 1960 0 0 0.2 0.2 {}
T {both integrating nodes carry the same switch capacitance whatever the sign. The half legs put} 0 1980 0 0 0.2 0.2 {}
T {+0 and -0 half an LSB either side of zero, so the 64 codes are evenly spaced.} 0 2000 0 0 0.2 0.2 {}
