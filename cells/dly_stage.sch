v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=en[5:0]}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -100 0 0 {name=M1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {4 fins set the code step, about 4 ps at slow with 32 nodes} 40 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=M2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 600 -100 0 0 {name=M3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 -70 0 1 {name=l9 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 620 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vdd}
T {the same as the first, so each edge sees one rise and one fall here} 640 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 0 0 0 {name=M4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {capa.sym} 300 -50 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 300 -80 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 300 -20 0 1 {name=l18 lab=vss}
C {capa.sym} 900 -50 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 900 -80 0 1 {name=l19 lab=out}
C {lab_pin.sym} 900 -20 0 1 {name=l20 lab=vss}
T {Gate loads. The PMOS gate sits on the node and its channel on en[k]. With en[k] high the channel inverts over the lower part of the swing, with en[k] low only the fringe to en[k] is left. Bit k has 2^k fins on mid and 2^k on out, so the switched fins of every node equal the code and no code step takes load off a node.} 0 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=M5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=en[0]}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=en[0]}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
T {1 fin on mid for bit 0} 40 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 500 0 0 {name=M6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=en[0]}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=out}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=en[0]}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=vdd}
T {the same on out} 40 530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 300 0 0 {name=M7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 330 0 1 {name=l29 lab=en[1]}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=mid}
C {lab_pin.sym} 220 270 0 1 {name=l31 lab=en[1]}
C {lab_pin.sym} 220 300 0 1 {name=l32 lab=vdd}
T {2 fins on mid for bit 1} 240 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 500 0 0 {name=M8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 530 0 1 {name=l33 lab=en[1]}
C {lab_pin.sym} 180 500 0 0 {name=l34 lab=out}
C {lab_pin.sym} 220 470 0 1 {name=l35 lab=en[1]}
C {lab_pin.sym} 220 500 0 1 {name=l36 lab=vdd}
T {the same on out} 240 530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 300 0 0 {name=M9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 330 0 1 {name=l37 lab=en[2]}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=mid}
C {lab_pin.sym} 420 270 0 1 {name=l39 lab=en[2]}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vdd}
T {4 fins on mid for bit 2} 440 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 500 0 0 {name=M10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 530 0 1 {name=l41 lab=en[2]}
C {lab_pin.sym} 380 500 0 0 {name=l42 lab=out}
C {lab_pin.sym} 420 470 0 1 {name=l43 lab=en[2]}
C {lab_pin.sym} 420 500 0 1 {name=l44 lab=vdd}
T {the same on out} 440 530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 300 0 0 {name=M11 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 330 0 1 {name=l45 lab=en[3]}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=mid}
C {lab_pin.sym} 620 270 0 1 {name=l47 lab=en[3]}
C {lab_pin.sym} 620 300 0 1 {name=l48 lab=vdd}
T {8 fins on mid for bit 3} 640 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 500 0 0 {name=M12 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 530 0 1 {name=l49 lab=en[3]}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=out}
C {lab_pin.sym} 620 470 0 1 {name=l51 lab=en[3]}
C {lab_pin.sym} 620 500 0 1 {name=l52 lab=vdd}
T {the same on out} 640 530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 300 0 0 {name=M13 model=pmos_lvt nfin=16}
C {lab_pin.sym} 820 330 0 1 {name=l53 lab=en[4]}
C {lab_pin.sym} 780 300 0 0 {name=l54 lab=mid}
C {lab_pin.sym} 820 270 0 1 {name=l55 lab=en[4]}
C {lab_pin.sym} 820 300 0 1 {name=l56 lab=vdd}
T {16 fins on mid for bit 4} 840 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 500 0 0 {name=M14 model=pmos_lvt nfin=16}
C {lab_pin.sym} 820 530 0 1 {name=l57 lab=en[4]}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=out}
C {lab_pin.sym} 820 470 0 1 {name=l59 lab=en[4]}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=vdd}
T {the same on out} 840 530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 300 0 0 {name=M15 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1020 330 0 1 {name=l61 lab=en[5]}
C {lab_pin.sym} 980 300 0 0 {name=l62 lab=mid}
C {lab_pin.sym} 1020 270 0 1 {name=l63 lab=en[5]}
C {lab_pin.sym} 1020 300 0 1 {name=l64 lab=vdd}
T {32 fins on mid for bit 5} 1040 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 500 0 0 {name=M16 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1020 530 0 1 {name=l65 lab=en[5]}
C {lab_pin.sym} 980 500 0 0 {name=l66 lab=out}
C {lab_pin.sym} 1020 470 0 1 {name=l67 lab=en[5]}
C {lab_pin.sym} 1020 500 0 1 {name=l68 lab=vdd}
T {the same on out} 1040 530 0 0 0.2 0.2 {}
