v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=trim[3:0]}
C {opin.sym} -300 -140 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
T {inverter chain} 0 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=Mchain1_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=m1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {4 fins, rises as fast as the 3 fins below fall} 40 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Mchain1_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=m1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {3 fins: a light load on the comparator's fire gate} 40 30 0 0 0.2 0.2 {}
T {chain1} -20 -200 0 0 0.2 0.2 {}
C {capa.sym} 300 -50 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 300 -80 0 1 {name=l9 lab=m1}
C {lab_pin.sym} 300 -20 0 1 {name=l10 lab=vss}
C {asap7/pfet.sym} 600 -100 0 0 {name=Mchain2_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=m2}
C {lab_pin.sym} 580 -100 0 0 {name=l12 lab=m1}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l14 lab=vdd}
T {4 fins, rises as fast as the 3 fins below fall} 640 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 0 0 0 {name=Mchain2_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=m2}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=m1}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=vss}
T {3 fins, as chain1} 640 30 0 0 0.2 0.2 {}
T {chain2} 580 -200 0 0 0.2 0.2 {}
C {capa.sym} 900 -50 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 900 -80 0 1 {name=l19 lab=m2}
C {lab_pin.sym} 900 -20 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 1200 -100 0 0 {name=Mchain3_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 -70 0 1 {name=l21 lab=m3}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 lab=m2}
C {lab_pin.sym} 1220 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l24 lab=vdd}
T {4 fins, rises as fast as the 3 fins below fall} 1240 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=Mchain3_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=m3}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=m2}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {3 fins, as chain1} 1240 30 0 0 0.2 0.2 {}
T {chain3} 1180 -200 0 0 0.2 0.2 {}
C {capa.sym} 1500 -50 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 -80 0 1 {name=l29 lab=m3}
C {lab_pin.sym} 1500 -20 0 1 {name=l30 lab=vss}
C {asap7/pfet.sym} 1800 -100 0 0 {name=Mchain4_p model=pmos_lvt nfin=7}
C {lab_pin.sym} 1820 -70 0 1 {name=l31 lab=m4}
C {lab_pin.sym} 1780 -100 0 0 {name=l32 lab=m3}
C {lab_pin.sym} 1820 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1820 -100 0 1 {name=l34 lab=vdd}
T {7 fins, rises as fast as the 5 fins below fall} 1840 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=Mchain4_n model=nmos_lvt nfin=5}
C {lab_pin.sym} 1820 -30 0 1 {name=l35 lab=m4}
C {lab_pin.sym} 1780 0 0 0 {name=l36 lab=m3}
C {lab_pin.sym} 1820 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l38 lab=vss}
T {5 fins: eases m4's two units a code, so the step stays near 1.3 ps at slow} 1840 30 0 0 0.2 0.2 {}
T {chain4} 1780 -200 0 0 0.2 0.2 {}
C {capa.sym} 2100 -50 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 -80 0 1 {name=l39 lab=m4}
C {lab_pin.sym} 2100 -20 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 2400 -100 0 0 {name=Mchain5_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 2420 -70 0 1 {name=l41 lab=m5}
C {lab_pin.sym} 2380 -100 0 0 {name=l42 lab=m4}
C {lab_pin.sym} 2420 -130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 -100 0 1 {name=l44 lab=vdd}
T {4 fins, rises as fast as the 3 fins below fall} 2440 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=Mchain5_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 -30 0 1 {name=l45 lab=m5}
C {lab_pin.sym} 2380 0 0 0 {name=l46 lab=m4}
C {lab_pin.sym} 2420 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l48 lab=vss}
T {3 fins, as chain1; m5 is untrimmed so the output stage sees a sharp edge} 2440 30 0 0 0.2 0.2 {}
T {chain5} 2380 -200 0 0 0.2 0.2 {}
C {capa.sym} 2700 -50 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2700 -80 0 1 {name=l49 lab=m5}
C {lab_pin.sym} 2700 -20 0 1 {name=l50 lab=vss}
C {asap7/pfet.sym} 3000 -100 0 0 {name=Mchain6_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 -70 0 1 {name=l51 lab=out}
C {lab_pin.sym} 2980 -100 0 0 {name=l52 lab=m5}
C {lab_pin.sym} 3020 -130 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 3020 -100 0 1 {name=l54 lab=vdd}
T {4 fins, rises as fast as the 3 fins below fall} 3040 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 0 0 0 {name=Mchain6_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 3020 -30 0 1 {name=l55 lab=out}
C {lab_pin.sym} 2980 0 0 0 {name=l56 lab=m5}
C {lab_pin.sym} 3020 30 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l58 lab=vss}
T {3 fins: one input of the comparator's merge gate, 12 fins} 3040 30 0 0 0.2 0.2 {}
T {chain6} 2980 -200 0 0 0.2 0.2 {}
C {capa.sym} 3300 -50 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3300 -80 0 1 {name=l59 lab=out}
C {lab_pin.sym} 3300 -20 0 1 {name=l60 lab=vss}
T {Trim loads. Bit k puts 2^k units on m1 and m3 and twice that on m2 and m4. A unit is an NMOS gate on en_b[k] beside a PMOS gate on en[k]. With the bit set they invert over the upper and the lower half of the swing, so a rising and a falling edge see nearly the same load, and with it clear only their overlap is left. One node carrying the whole range could not finish its swing within a 45 ps shot, so the range is spread over four nodes.} 0 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=Mload_m1_0_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 330 0 1 {name=l61 lab=en[0]}
C {lab_pin.sym} -20 300 0 0 {name=l62 lab=m1}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=en[0]}
C {lab_pin.sym} 20 300 0 1 {name=l64 lab=vdd}
T {1 fin: a unit, about 0.2 ps at typical} 40 330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 350 300 0 0 {name=Mload_m1_0_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 370 270 0 1 {name=l65 lab=en_b[0]}
C {lab_pin.sym} 330 300 0 0 {name=l66 lab=m1}
C {lab_pin.sym} 370 330 0 1 {name=l67 lab=en_b[0]}
C {lab_pin.sym} 370 300 0 1 {name=l68 lab=vss}
T {as the PMOS beside it} 390 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 300 0 0 {name=Mload_m1_1_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 720 330 0 1 {name=l69 lab=en[1]}
C {lab_pin.sym} 680 300 0 0 {name=l70 lab=m1}
C {lab_pin.sym} 720 270 0 1 {name=l71 lab=en[1]}
C {lab_pin.sym} 720 300 0 1 {name=l72 lab=vdd}
T {2 fins, bit 1 on m1} 740 330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1050 300 0 0 {name=Mload_m1_1_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1070 270 0 1 {name=l73 lab=en_b[1]}
C {lab_pin.sym} 1030 300 0 0 {name=l74 lab=m1}
C {lab_pin.sym} 1070 330 0 1 {name=l75 lab=en_b[1]}
C {lab_pin.sym} 1070 300 0 1 {name=l76 lab=vss}
T {as the PMOS beside it} 1090 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 300 0 0 {name=Mload_m1_2_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 330 0 1 {name=l77 lab=en[2]}
C {lab_pin.sym} 1380 300 0 0 {name=l78 lab=m1}
C {lab_pin.sym} 1420 270 0 1 {name=l79 lab=en[2]}
C {lab_pin.sym} 1420 300 0 1 {name=l80 lab=vdd}
T {4 fins, bit 2 on m1} 1440 330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1750 300 0 0 {name=Mload_m1_2_n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1770 270 0 1 {name=l81 lab=en_b[2]}
C {lab_pin.sym} 1730 300 0 0 {name=l82 lab=m1}
C {lab_pin.sym} 1770 330 0 1 {name=l83 lab=en_b[2]}
C {lab_pin.sym} 1770 300 0 1 {name=l84 lab=vss}
T {as the PMOS beside it} 1790 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 300 0 0 {name=Mload_m1_3_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 2120 330 0 1 {name=l85 lab=en[3]}
C {lab_pin.sym} 2080 300 0 0 {name=l86 lab=m1}
C {lab_pin.sym} 2120 270 0 1 {name=l87 lab=en[3]}
C {lab_pin.sym} 2120 300 0 1 {name=l88 lab=vdd}
T {8 fins, bit 3 on m1} 2140 330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2450 300 0 0 {name=Mload_m1_3_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 2470 270 0 1 {name=l89 lab=en_b[3]}
C {lab_pin.sym} 2430 300 0 0 {name=l90 lab=m1}
C {lab_pin.sym} 2470 330 0 1 {name=l91 lab=en_b[3]}
C {lab_pin.sym} 2470 300 0 1 {name=l92 lab=vss}
T {as the PMOS beside it} 2490 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 520 0 0 {name=Mload_m2_0_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 550 0 1 {name=l93 lab=en[0]}
C {lab_pin.sym} -20 520 0 0 {name=l94 lab=m2}
C {lab_pin.sym} 20 490 0 1 {name=l95 lab=en[0]}
C {lab_pin.sym} 20 520 0 1 {name=l96 lab=vdd}
T {2 fins: two units} 40 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 350 520 0 0 {name=Mload_m2_0_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 370 490 0 1 {name=l97 lab=en_b[0]}
C {lab_pin.sym} 330 520 0 0 {name=l98 lab=m2}
C {lab_pin.sym} 370 550 0 1 {name=l99 lab=en_b[0]}
C {lab_pin.sym} 370 520 0 1 {name=l100 lab=vss}
T {as the PMOS beside it} 390 550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 520 0 0 {name=Mload_m2_1_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 720 550 0 1 {name=l101 lab=en[1]}
C {lab_pin.sym} 680 520 0 0 {name=l102 lab=m2}
C {lab_pin.sym} 720 490 0 1 {name=l103 lab=en[1]}
C {lab_pin.sym} 720 520 0 1 {name=l104 lab=vdd}
T {4 fins, bit 1 on m2} 740 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1050 520 0 0 {name=Mload_m2_1_n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1070 490 0 1 {name=l105 lab=en_b[1]}
C {lab_pin.sym} 1030 520 0 0 {name=l106 lab=m2}
C {lab_pin.sym} 1070 550 0 1 {name=l107 lab=en_b[1]}
C {lab_pin.sym} 1070 520 0 1 {name=l108 lab=vss}
T {as the PMOS beside it} 1090 550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 520 0 0 {name=Mload_m2_2_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1420 550 0 1 {name=l109 lab=en[2]}
C {lab_pin.sym} 1380 520 0 0 {name=l110 lab=m2}
C {lab_pin.sym} 1420 490 0 1 {name=l111 lab=en[2]}
C {lab_pin.sym} 1420 520 0 1 {name=l112 lab=vdd}
T {8 fins, bit 2 on m2} 1440 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1750 520 0 0 {name=Mload_m2_2_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 1770 490 0 1 {name=l113 lab=en_b[2]}
C {lab_pin.sym} 1730 520 0 0 {name=l114 lab=m2}
C {lab_pin.sym} 1770 550 0 1 {name=l115 lab=en_b[2]}
C {lab_pin.sym} 1770 520 0 1 {name=l116 lab=vss}
T {as the PMOS beside it} 1790 550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 520 0 0 {name=Mload_m2_3_p model=pmos_lvt nfin=16}
C {lab_pin.sym} 2120 550 0 1 {name=l117 lab=en[3]}
C {lab_pin.sym} 2080 520 0 0 {name=l118 lab=m2}
C {lab_pin.sym} 2120 490 0 1 {name=l119 lab=en[3]}
C {lab_pin.sym} 2120 520 0 1 {name=l120 lab=vdd}
T {16 fins, bit 3 on m2} 2140 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2450 520 0 0 {name=Mload_m2_3_n model=nmos_lvt nfin=16}
C {lab_pin.sym} 2470 490 0 1 {name=l121 lab=en_b[3]}
C {lab_pin.sym} 2430 520 0 0 {name=l122 lab=m2}
C {lab_pin.sym} 2470 550 0 1 {name=l123 lab=en_b[3]}
C {lab_pin.sym} 2470 520 0 1 {name=l124 lab=vss}
T {as the PMOS beside it} 2490 550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 740 0 0 {name=Mload_m3_0_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l125 lab=en[0]}
C {lab_pin.sym} -20 740 0 0 {name=l126 lab=m3}
C {lab_pin.sym} 20 710 0 1 {name=l127 lab=en[0]}
C {lab_pin.sym} 20 740 0 1 {name=l128 lab=vdd}
T {as on m1} 40 770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 350 740 0 0 {name=Mload_m3_0_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 370 710 0 1 {name=l129 lab=en_b[0]}
C {lab_pin.sym} 330 740 0 0 {name=l130 lab=m3}
C {lab_pin.sym} 370 770 0 1 {name=l131 lab=en_b[0]}
C {lab_pin.sym} 370 740 0 1 {name=l132 lab=vss}
T {as the PMOS beside it} 390 770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 740 0 0 {name=Mload_m3_1_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 720 770 0 1 {name=l133 lab=en[1]}
C {lab_pin.sym} 680 740 0 0 {name=l134 lab=m3}
C {lab_pin.sym} 720 710 0 1 {name=l135 lab=en[1]}
C {lab_pin.sym} 720 740 0 1 {name=l136 lab=vdd}
T {as on m1} 740 770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1050 740 0 0 {name=Mload_m3_1_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1070 710 0 1 {name=l137 lab=en_b[1]}
C {lab_pin.sym} 1030 740 0 0 {name=l138 lab=m3}
C {lab_pin.sym} 1070 770 0 1 {name=l139 lab=en_b[1]}
C {lab_pin.sym} 1070 740 0 1 {name=l140 lab=vss}
T {as the PMOS beside it} 1090 770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 740 0 0 {name=Mload_m3_2_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 770 0 1 {name=l141 lab=en[2]}
C {lab_pin.sym} 1380 740 0 0 {name=l142 lab=m3}
C {lab_pin.sym} 1420 710 0 1 {name=l143 lab=en[2]}
C {lab_pin.sym} 1420 740 0 1 {name=l144 lab=vdd}
T {as on m1} 1440 770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1750 740 0 0 {name=Mload_m3_2_n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1770 710 0 1 {name=l145 lab=en_b[2]}
C {lab_pin.sym} 1730 740 0 0 {name=l146 lab=m3}
C {lab_pin.sym} 1770 770 0 1 {name=l147 lab=en_b[2]}
C {lab_pin.sym} 1770 740 0 1 {name=l148 lab=vss}
T {as the PMOS beside it} 1790 770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 740 0 0 {name=Mload_m3_3_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 2120 770 0 1 {name=l149 lab=en[3]}
C {lab_pin.sym} 2080 740 0 0 {name=l150 lab=m3}
C {lab_pin.sym} 2120 710 0 1 {name=l151 lab=en[3]}
C {lab_pin.sym} 2120 740 0 1 {name=l152 lab=vdd}
T {as on m1} 2140 770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2450 740 0 0 {name=Mload_m3_3_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 2470 710 0 1 {name=l153 lab=en_b[3]}
C {lab_pin.sym} 2430 740 0 0 {name=l154 lab=m3}
C {lab_pin.sym} 2470 770 0 1 {name=l155 lab=en_b[3]}
C {lab_pin.sym} 2470 740 0 1 {name=l156 lab=vss}
T {as the PMOS beside it} 2490 770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 960 0 0 {name=Mload_m4_0_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 990 0 1 {name=l157 lab=en[0]}
C {lab_pin.sym} -20 960 0 0 {name=l158 lab=m4}
C {lab_pin.sym} 20 930 0 1 {name=l159 lab=en[0]}
C {lab_pin.sym} 20 960 0 1 {name=l160 lab=vdd}
T {as on m2} 40 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 350 960 0 0 {name=Mload_m4_0_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 370 930 0 1 {name=l161 lab=en_b[0]}
C {lab_pin.sym} 330 960 0 0 {name=l162 lab=m4}
C {lab_pin.sym} 370 990 0 1 {name=l163 lab=en_b[0]}
C {lab_pin.sym} 370 960 0 1 {name=l164 lab=vss}
T {as the PMOS beside it} 390 990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 960 0 0 {name=Mload_m4_1_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 720 990 0 1 {name=l165 lab=en[1]}
C {lab_pin.sym} 680 960 0 0 {name=l166 lab=m4}
C {lab_pin.sym} 720 930 0 1 {name=l167 lab=en[1]}
C {lab_pin.sym} 720 960 0 1 {name=l168 lab=vdd}
T {as on m2} 740 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1050 960 0 0 {name=Mload_m4_1_n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1070 930 0 1 {name=l169 lab=en_b[1]}
C {lab_pin.sym} 1030 960 0 0 {name=l170 lab=m4}
C {lab_pin.sym} 1070 990 0 1 {name=l171 lab=en_b[1]}
C {lab_pin.sym} 1070 960 0 1 {name=l172 lab=vss}
T {as the PMOS beside it} 1090 990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 960 0 0 {name=Mload_m4_2_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1420 990 0 1 {name=l173 lab=en[2]}
C {lab_pin.sym} 1380 960 0 0 {name=l174 lab=m4}
C {lab_pin.sym} 1420 930 0 1 {name=l175 lab=en[2]}
C {lab_pin.sym} 1420 960 0 1 {name=l176 lab=vdd}
T {as on m2} 1440 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1750 960 0 0 {name=Mload_m4_2_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 1770 930 0 1 {name=l177 lab=en_b[2]}
C {lab_pin.sym} 1730 960 0 0 {name=l178 lab=m4}
C {lab_pin.sym} 1770 990 0 1 {name=l179 lab=en_b[2]}
C {lab_pin.sym} 1770 960 0 1 {name=l180 lab=vss}
T {as the PMOS beside it} 1790 990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 960 0 0 {name=Mload_m4_3_p model=pmos_lvt nfin=16}
C {lab_pin.sym} 2120 990 0 1 {name=l181 lab=en[3]}
C {lab_pin.sym} 2080 960 0 0 {name=l182 lab=m4}
C {lab_pin.sym} 2120 930 0 1 {name=l183 lab=en[3]}
C {lab_pin.sym} 2120 960 0 1 {name=l184 lab=vdd}
T {as on m2} 2140 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2450 960 0 0 {name=Mload_m4_3_n model=nmos_lvt nfin=16}
C {lab_pin.sym} 2470 930 0 1 {name=l185 lab=en_b[3]}
C {lab_pin.sym} 2430 960 0 0 {name=l186 lab=m4}
C {lab_pin.sym} 2470 990 0 1 {name=l187 lab=en_b[3]}
C {lab_pin.sym} 2470 960 0 1 {name=l188 lab=vss}
T {as the PMOS beside it} 2490 990 0 0 0.2 0.2 {}
T {Code drivers. The loads' channels kick the code lines on every edge, so each line is driven inside the cell rather than from the register.} 0 1230 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1330 0 0 {name=Mbar0_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1360 0 1 {name=l189 lab=en_b[0]}
C {lab_pin.sym} -20 1330 0 0 {name=l190 lab=trim[0]}
C {lab_pin.sym} 20 1300 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l192 lab=vdd}
T {1 fin: the kick from this bit's loads settles in a few ps} 40 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1430 0 0 {name=Mbar0_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1400 0 1 {name=l193 lab=en_b[0]}
C {lab_pin.sym} -20 1430 0 0 {name=l194 lab=trim[0]}
C {lab_pin.sym} 20 1460 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 1430 0 1 {name=l196 lab=vss}
T {as the PMOS above} 40 1460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 350 1330 0 0 {name=Men0_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 370 1360 0 1 {name=l197 lab=en[0]}
C {lab_pin.sym} 330 1330 0 0 {name=l198 lab=en_b[0]}
C {lab_pin.sym} 370 1300 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 370 1330 0 1 {name=l200 lab=vdd}
T {as above} 390 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 350 1430 0 0 {name=Men0_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 370 1400 0 1 {name=l201 lab=en[0]}
C {lab_pin.sym} 330 1430 0 0 {name=l202 lab=en_b[0]}
C {lab_pin.sym} 370 1460 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 370 1430 0 1 {name=l204 lab=vss}
T {as above} 390 1460 0 0 0.2 0.2 {}
C {capa.sym} 600 1330 0 0 {name=Cen0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 1300 0 1 {name=l205 lab=en[0]}
C {lab_pin.sym} 600 1360 0 1 {name=l206 lab=vss}
C {capa.sym} 600 1430 0 0 {name=Cen_b0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 1400 0 1 {name=l207 lab=en_b[0]}
C {lab_pin.sym} 600 1460 0 1 {name=l208 lab=vss}
C {asap7/pfet.sym} 700 1330 0 0 {name=Mbar1_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 1360 0 1 {name=l209 lab=en_b[1]}
C {lab_pin.sym} 680 1330 0 0 {name=l210 lab=trim[1]}
C {lab_pin.sym} 720 1300 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 720 1330 0 1 {name=l212 lab=vdd}
T {1 fin: the kick from this bit's loads settles in a few ps} 740 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1430 0 0 {name=Mbar1_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 1400 0 1 {name=l213 lab=en_b[1]}
C {lab_pin.sym} 680 1430 0 0 {name=l214 lab=trim[1]}
C {lab_pin.sym} 720 1460 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 720 1430 0 1 {name=l216 lab=vss}
T {as the PMOS above} 740 1460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1050 1330 0 0 {name=Men1_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1070 1360 0 1 {name=l217 lab=en[1]}
C {lab_pin.sym} 1030 1330 0 0 {name=l218 lab=en_b[1]}
C {lab_pin.sym} 1070 1300 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1070 1330 0 1 {name=l220 lab=vdd}
T {as above} 1090 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1050 1430 0 0 {name=Men1_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1070 1400 0 1 {name=l221 lab=en[1]}
C {lab_pin.sym} 1030 1430 0 0 {name=l222 lab=en_b[1]}
C {lab_pin.sym} 1070 1460 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1070 1430 0 1 {name=l224 lab=vss}
T {as above} 1090 1460 0 0 0.2 0.2 {}
C {capa.sym} 1300 1330 0 0 {name=Cen1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1300 1300 0 1 {name=l225 lab=en[1]}
C {lab_pin.sym} 1300 1360 0 1 {name=l226 lab=vss}
C {capa.sym} 1300 1430 0 0 {name=Cen_b1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1300 1400 0 1 {name=l227 lab=en_b[1]}
C {lab_pin.sym} 1300 1460 0 1 {name=l228 lab=vss}
C {asap7/pfet.sym} 1400 1330 0 0 {name=Mbar2_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1360 0 1 {name=l229 lab=en_b[2]}
C {lab_pin.sym} 1380 1330 0 0 {name=l230 lab=trim[2]}
C {lab_pin.sym} 1420 1300 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1420 1330 0 1 {name=l232 lab=vdd}
T {1 fin: the kick from this bit's loads settles in a few ps} 1440 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 1430 0 0 {name=Mbar2_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1400 0 1 {name=l233 lab=en_b[2]}
C {lab_pin.sym} 1380 1430 0 0 {name=l234 lab=trim[2]}
C {lab_pin.sym} 1420 1460 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1420 1430 0 1 {name=l236 lab=vss}
T {as the PMOS above} 1440 1460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1750 1330 0 0 {name=Men2_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1770 1360 0 1 {name=l237 lab=en[2]}
C {lab_pin.sym} 1730 1330 0 0 {name=l238 lab=en_b[2]}
C {lab_pin.sym} 1770 1300 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1770 1330 0 1 {name=l240 lab=vdd}
T {as above} 1790 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1750 1430 0 0 {name=Men2_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1770 1400 0 1 {name=l241 lab=en[2]}
C {lab_pin.sym} 1730 1430 0 0 {name=l242 lab=en_b[2]}
C {lab_pin.sym} 1770 1460 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1770 1430 0 1 {name=l244 lab=vss}
T {as above} 1790 1460 0 0 0.2 0.2 {}
C {capa.sym} 2000 1330 0 0 {name=Cen2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2000 1300 0 1 {name=l245 lab=en[2]}
C {lab_pin.sym} 2000 1360 0 1 {name=l246 lab=vss}
C {capa.sym} 2000 1430 0 0 {name=Cen_b2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2000 1400 0 1 {name=l247 lab=en_b[2]}
C {lab_pin.sym} 2000 1460 0 1 {name=l248 lab=vss}
C {asap7/pfet.sym} 2100 1330 0 0 {name=Mbar3_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 1360 0 1 {name=l249 lab=en_b[3]}
C {lab_pin.sym} 2080 1330 0 0 {name=l250 lab=trim[3]}
C {lab_pin.sym} 2120 1300 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2120 1330 0 1 {name=l252 lab=vdd}
T {2 fins: 48 load fins on each of en[3] and en_b[3]} 2140 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 1430 0 0 {name=Mbar3_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 1400 0 1 {name=l253 lab=en_b[3]}
C {lab_pin.sym} 2080 1430 0 0 {name=l254 lab=trim[3]}
C {lab_pin.sym} 2120 1460 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2120 1430 0 1 {name=l256 lab=vss}
T {as the PMOS above} 2140 1460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2450 1330 0 0 {name=Men3_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 2470 1360 0 1 {name=l257 lab=en[3]}
C {lab_pin.sym} 2430 1330 0 0 {name=l258 lab=en_b[3]}
C {lab_pin.sym} 2470 1300 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2470 1330 0 1 {name=l260 lab=vdd}
T {as above} 2490 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2450 1430 0 0 {name=Men3_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 2470 1400 0 1 {name=l261 lab=en[3]}
C {lab_pin.sym} 2430 1430 0 0 {name=l262 lab=en_b[3]}
C {lab_pin.sym} 2470 1460 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2470 1430 0 1 {name=l264 lab=vss}
T {as above} 2490 1460 0 0 0.2 0.2 {}
C {capa.sym} 2700 1330 0 0 {name=Cen3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2700 1300 0 1 {name=l265 lab=en[3]}
C {lab_pin.sym} 2700 1360 0 1 {name=l266 lab=vss}
C {capa.sym} 2700 1430 0 0 {name=Cen_b3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2700 1400 0 1 {name=l267 lab=en_b[3]}
C {lab_pin.sym} 2700 1460 0 1 {name=l268 lab=vss}
