v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=rst}
C {ipin.sym} -400 -525 0 0 {name=p9 lab=tau[1:0]}
C {opin.sym} -400 -510 0 0 {name=p4 lab=pulse}
C {opin.sym} -400 -480 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -450 0 0 {name=p6 lab=clkb}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {first stage: threshold by fin ratio, hold by letting most of inn go} -200 -120 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Min_p1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=first_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=first_tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one fin, sixteen units: against the 40 fins of inn} 60 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 0 0 0 {name=Min_p2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=first_p}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=first_tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {unit 2 of 16, averages the threshold offset} 480 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 0 0 0 {name=Min_p3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=first_p}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=first_tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {unit 3 of 16, averages the threshold offset} 900 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 0 0 0 {name=Min_p4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=first_p}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=first_tail}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {unit 4 of 16, averages the threshold offset} 1320 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1680 0 0 0 {name=Min_p5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=first_p}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=first_tail}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {unit 5 of 16, averages the threshold offset} 1740 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 0 0 0 {name=Min_p6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=first_p}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=first_tail}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {unit 6 of 16, averages the threshold offset} 2160 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2520 0 0 0 {name=Min_p7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=first_p}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=first_tail}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vss}
T {unit 7 of 16, averages the threshold offset} 2580 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2940 0 0 0 {name=Min_p8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2960 -30 0 1 {name=l29 lab=first_p}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 2960 30 0 1 {name=l31 lab=first_tail}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=vss}
T {unit 8 of 16, averages the threshold offset} 3000 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 220 0 0 {name=Min_n1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=first_n}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=first_tail}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {4 fins: the 2.5:1 fin ratio puts the fire level near +50 mV} 60 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 220 0 0 {name=Min_n2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 440 190 0 1 {name=l37 lab=first_n}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 440 250 0 1 {name=l39 lab=first_tail}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=vss}
T {stays on while primed: 16 fins a side, let-go level just below 0} 480 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 220 0 0 {name=Min_n3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 190 0 1 {name=l41 lab=first_n}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 860 250 0 1 {name=l43 lab=first_tail}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=vss}
T {as in_n2} 900 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 220 0 0 {name=Min_n4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 190 0 1 {name=l45 lab=first_n}
C {lab_pin.sym} 1240 220 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1280 250 0 1 {name=l47 lab=first_tail}
C {lab_pin.sym} 1280 220 0 1 {name=l48 lab=vss}
T {as in_n2} 1320 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1680 220 0 0 {name=Min_n5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1700 190 0 1 {name=l49 lab=first_n}
C {lab_pin.sym} 1660 220 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 1700 250 0 1 {name=l51 lab=switched_tail}
C {lab_pin.sym} 1700 220 0 1 {name=l52 lab=vss}
T {unit 1 of 6, let go while primed} 1740 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 220 0 0 {name=Min_n6 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2120 190 0 1 {name=l53 lab=first_n}
C {lab_pin.sym} 2080 220 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 2120 250 0 1 {name=l55 lab=switched_tail}
C {lab_pin.sym} 2120 220 0 1 {name=l56 lab=vss}
T {unit 2 of 6, let go while primed} 2160 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2520 220 0 0 {name=Min_n7 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2540 190 0 1 {name=l57 lab=first_n}
C {lab_pin.sym} 2500 220 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 2540 250 0 1 {name=l59 lab=switched_tail}
C {lab_pin.sym} 2540 220 0 1 {name=l60 lab=vss}
T {unit 3 of 6, let go while primed} 2580 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2940 220 0 0 {name=Min_n8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2960 190 0 1 {name=l61 lab=first_n}
C {lab_pin.sym} 2920 220 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 2960 250 0 1 {name=l63 lab=switched_tail}
C {lab_pin.sym} 2960 220 0 1 {name=l64 lab=vss}
T {unit 4 of 6, let go while primed} 3000 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 440 0 0 {name=Min_n9 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=first_n}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=switched_tail}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
T {unit 5 of 6, let go while primed} 60 430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 440 0 0 {name=Min_n10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 440 410 0 1 {name=l69 lab=first_n}
C {lab_pin.sym} 400 440 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 440 470 0 1 {name=l71 lab=switched_tail}
C {lab_pin.sym} 440 440 0 1 {name=l72 lab=vss}
T {unit 6 of 6, let go while primed} 480 430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 440 0 0 {name=Marm model=nmos_lvt nfin=16}
C {lab_pin.sym} 860 410 0 1 {name=l73 lab=switched_tail}
C {lab_pin.sym} 820 440 0 0 {name=l74 lab=armed}
C {lab_pin.sym} 860 470 0 1 {name=l75 lab=first_tail}
C {lab_pin.sym} 860 440 0 1 {name=l76 lab=vss}
T {16 fins: a few mV across it at 90 uA} 900 430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 440 0 0 {name=Mrearm model=nmos_lvt nfin=6}
C {lab_pin.sym} 1280 410 0 1 {name=l77 lab=switched_tail}
C {lab_pin.sym} 1240 440 0 0 {name=l78 lab=expired}
C {lab_pin.sym} 1280 470 0 1 {name=l79 lab=first_tail}
C {lab_pin.sym} 1280 440 0 1 {name=l80 lab=vss}
T {6 fins, weaker than arm: a slow crossing sees 25 mV of hysteresis} 1320 430 0 0 0.2 0.2 {}
C {res.sym} 1680 440 0 0 {name=Rbleed value="\{10k*res_scale\}"}
C {lab_pin.sym} 1680 410 0 1 {name=l81 lab=switched_tail}
C {lab_pin.sym} 1680 470 0 1 {name=l82 lab=first_tail}
T {keeps the let-go units near the tail, so they come back at once} 1700 430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 440 0 0 {name=Mtail model=nmos_lvt nfin=3}
C {lab_pin.sym} 2120 410 0 1 {name=l83 lab=first_tail}
C {lab_pin.sym} 2080 440 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 2120 470 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l86 lab=vss}
T {3 fins at full gate drive: less current when slow, steady fire level} 2160 430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2520 440 0 0 {name=Mboost_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 2540 410 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2500 440 0 0 {name=l88 lab=first_n}
C {lab_pin.sym} 2540 470 0 1 {name=l89 lab=first_p}
C {lab_pin.sym} 2540 440 0 1 {name=l90 lab=vdd}
T {2 fins: a tenth more gain, far from latching} 2580 430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2940 440 0 0 {name=Mboost_n model=pmos_lvt nfin=2}
C {lab_pin.sym} 2960 410 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2920 440 0 0 {name=l92 lab=first_p}
C {lab_pin.sym} 2960 470 0 1 {name=l93 lab=first_n}
C {lab_pin.sym} 2960 440 0 1 {name=l94 lab=vdd}
T {as boost_p} 3000 430 0 0 0.2 0.2 {}
C {res.sym} 0 660 0 0 {name=Rload_p value="\{5k*res_scale\}"}
C {lab_pin.sym} 0 630 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 0 690 0 1 {name=l96 lab=first_p}
T {0.4 V at balance, gain 3.5} 20 650 0 0 0.2 0.2 {}
C {res.sym} 420 660 0 0 {name=Rload_n value="\{5k*res_scale\}"}
C {lab_pin.sym} 420 630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 420 690 0 1 {name=l98 lab=first_n}
T {as Rload_p} 440 650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 880 0 0 {name=Min_p9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 850 0 1 {name=l99 lab=first_p}
C {lab_pin.sym} -20 880 0 0 {name=l100 lab=inp}
C {lab_pin.sym} 20 910 0 1 {name=l101 lab=first_tail}
C {lab_pin.sym} 20 880 0 1 {name=l102 lab=vss}
T {unit 9 of 16, averages the threshold offset} 60 870 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 880 0 0 {name=Min_p10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 850 0 1 {name=l103 lab=first_p}
C {lab_pin.sym} 400 880 0 0 {name=l104 lab=inp}
C {lab_pin.sym} 440 910 0 1 {name=l105 lab=first_tail}
C {lab_pin.sym} 440 880 0 1 {name=l106 lab=vss}
T {unit 10 of 16, averages the threshold offset} 480 870 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 880 0 0 {name=Min_p11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 850 0 1 {name=l107 lab=first_p}
C {lab_pin.sym} 820 880 0 0 {name=l108 lab=inp}
C {lab_pin.sym} 860 910 0 1 {name=l109 lab=first_tail}
C {lab_pin.sym} 860 880 0 1 {name=l110 lab=vss}
T {unit 11 of 16, averages the threshold offset} 900 870 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 880 0 0 {name=Min_p12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 850 0 1 {name=l111 lab=first_p}
C {lab_pin.sym} 1240 880 0 0 {name=l112 lab=inp}
C {lab_pin.sym} 1280 910 0 1 {name=l113 lab=first_tail}
C {lab_pin.sym} 1280 880 0 1 {name=l114 lab=vss}
T {unit 12 of 16, averages the threshold offset} 1320 870 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1680 880 0 0 {name=Min_p13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 850 0 1 {name=l115 lab=first_p}
C {lab_pin.sym} 1660 880 0 0 {name=l116 lab=inp}
C {lab_pin.sym} 1700 910 0 1 {name=l117 lab=first_tail}
C {lab_pin.sym} 1700 880 0 1 {name=l118 lab=vss}
T {unit 13 of 16, averages the threshold offset} 1740 870 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 880 0 0 {name=Min_p14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 850 0 1 {name=l119 lab=first_p}
C {lab_pin.sym} 2080 880 0 0 {name=l120 lab=inp}
C {lab_pin.sym} 2120 910 0 1 {name=l121 lab=first_tail}
C {lab_pin.sym} 2120 880 0 1 {name=l122 lab=vss}
T {unit 14 of 16, averages the threshold offset} 2160 870 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2520 880 0 0 {name=Min_p15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2540 850 0 1 {name=l123 lab=first_p}
C {lab_pin.sym} 2500 880 0 0 {name=l124 lab=inp}
C {lab_pin.sym} 2540 910 0 1 {name=l125 lab=first_tail}
C {lab_pin.sym} 2540 880 0 1 {name=l126 lab=vss}
T {unit 15 of 16, averages the threshold offset} 2580 870 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2940 880 0 0 {name=Min_p16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2960 850 0 1 {name=l127 lab=first_p}
C {lab_pin.sym} 2920 880 0 0 {name=l128 lab=inp}
C {lab_pin.sym} 2960 910 0 1 {name=l129 lab=first_tail}
C {lab_pin.sym} 2960 880 0 1 {name=l130 lab=vss}
T {unit 16 of 16, averages the threshold offset} 3000 870 0 0 0.2 0.2 {}
T {second stage} -200 1880 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 2000 0 0 {name=Msecond_ref1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1970 0 1 {name=l131 lab=mirror}
C {lab_pin.sym} -20 2000 0 0 {name=l132 lab=first_n}
C {lab_pin.sym} 20 2030 0 1 {name=l133 lab=second_tail}
C {lab_pin.sym} 20 2000 0 1 {name=l134 lab=vss}
T {4 fins, two units a side: a third of the offset} 60 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 2000 0 0 {name=Msecond_in1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 440 1970 0 1 {name=l135 lab=second_out}
C {lab_pin.sym} 400 2000 0 0 {name=l136 lab=first_p}
C {lab_pin.sym} 440 2030 0 1 {name=l137 lab=second_tail}
C {lab_pin.sym} 440 2000 0 1 {name=l138 lab=vss}
T {as second_ref1} 480 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 2000 0 0 {name=Msecond_ref2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 860 1970 0 1 {name=l139 lab=mirror}
C {lab_pin.sym} 820 2000 0 0 {name=l140 lab=first_n}
C {lab_pin.sym} 860 2030 0 1 {name=l141 lab=second_tail}
C {lab_pin.sym} 860 2000 0 1 {name=l142 lab=vss}
T {as second_ref1} 900 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 2000 0 0 {name=Msecond_in2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 1970 0 1 {name=l143 lab=second_out}
C {lab_pin.sym} 1240 2000 0 0 {name=l144 lab=first_p}
C {lab_pin.sym} 1280 2030 0 1 {name=l145 lab=second_tail}
C {lab_pin.sym} 1280 2000 0 1 {name=l146 lab=vss}
T {as second_ref1} 1320 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1680 2000 0 0 {name=Mmirror1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1700 1970 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1660 2000 0 0 {name=l148 lab=mirror}
C {lab_pin.sym} 1700 2030 0 1 {name=l149 lab=mirror}
C {lab_pin.sym} 1700 2000 0 1 {name=l150 lab=vdd}
T {3 fins, high overdrive: little offset} 1740 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2000 0 0 {name=Mmirror_out1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2120 1970 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2080 2000 0 0 {name=l152 lab=mirror}
C {lab_pin.sym} 2120 2030 0 1 {name=l153 lab=second_out}
C {lab_pin.sym} 2120 2000 0 1 {name=l154 lab=vdd}
T {as mirror1} 2160 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2520 2000 0 0 {name=Mmirror2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2540 1970 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2500 2000 0 0 {name=l156 lab=mirror}
C {lab_pin.sym} 2540 2030 0 1 {name=l157 lab=mirror}
C {lab_pin.sym} 2540 2000 0 1 {name=l158 lab=vdd}
T {as mirror1} 2580 1990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2940 2000 0 0 {name=Mmirror_out2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2960 1970 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2920 2000 0 0 {name=l160 lab=mirror}
C {lab_pin.sym} 2960 2030 0 1 {name=l161 lab=second_out}
C {lab_pin.sym} 2960 2000 0 1 {name=l162 lab=vdd}
T {as mirror1} 3000 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2220 0 0 {name=Mtail2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 2190 0 1 {name=l163 lab=second_tail}
C {lab_pin.sym} -20 2220 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 20 2250 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 20 2220 0 1 {name=l166 lab=vss}
T {device tail: tracks the gate that follows} 60 2210 0 0 0.2 0.2 {}
T {primed latch, fire gate, relay one-shot and expiry} -200 2880 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 3000 0 0 {name=Mset model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 2970 0 1 {name=l167 lab=primed_b}
C {lab_pin.sym} -20 3000 0 0 {name=l168 lab=second_out}
C {lab_pin.sym} 20 3030 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l170 lab=vss}
T {8 fins: a small second_out primes the latch} 40 2990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 3000 0 0 {name=Mkeep model=nmos_lvt nfin=3}
C {lab_pin.sym} 440 2970 0 1 {name=l171 lab=primed_b}
C {lab_pin.sym} 400 3000 0 0 {name=l172 lab=primed}
C {lab_pin.sym} 440 3030 0 1 {name=l173 lab=keep_stack}
C {lab_pin.sym} 440 3000 0 1 {name=l174 lab=vss}
T {3 fins: the latch keeps itself} 460 2990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 3000 0 0 {name=Mkeep_relay model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 2970 0 1 {name=l175 lab=keep_stack}
C {lab_pin.sym} 820 3000 0 0 {name=l176 lab=ended}
C {lab_pin.sym} 860 3030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 860 3000 0 1 {name=l178 lab=vss}
T {as keep, until the relay pulse starts} 880 2990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 3000 0 0 {name=Mclear model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 2970 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1240 3000 0 0 {name=l180 lab=second_out}
C {lab_pin.sym} 1280 3030 0 1 {name=l181 lab=clear_stack}
C {lab_pin.sym} 1280 3000 0 1 {name=l182 lab=vdd}
T {4 fins: clears the latch in a few ps} 1300 2990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1680 3000 0 0 {name=Mclear_primed model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 2970 0 1 {name=l183 lab=clear_stack}
C {lab_pin.sym} 1660 3000 0 0 {name=l184 lab=primed}
C {lab_pin.sym} 1700 3030 0 1 {name=l185 lab=primed_b}
C {lab_pin.sym} 1700 3000 0 1 {name=l186 lab=vdd}
T {1 fin: barely opposes the set} 1720 2990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 3000 0 0 {name=Mclear_relay model=pmos_lvt nfin=4}
C {lab_pin.sym} 2120 2970 0 1 {name=l187 lab=clear_stack}
C {lab_pin.sym} 2080 3000 0 0 {name=l188 lab=ended}
C {lab_pin.sym} 2120 3030 0 1 {name=l189 lab=primed_b}
C {lab_pin.sym} 2120 3000 0 1 {name=l190 lab=vdd}
T {as clear} 2140 2990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2520 3000 0 0 {name=Mprimed_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 2540 2970 0 1 {name=l191 lab=primed}
C {lab_pin.sym} 2500 3000 0 0 {name=l192 lab=primed_b}
C {lab_pin.sym} 2540 3030 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2540 3000 0 1 {name=l194 lab=vss}
T {3 fins: keep, arm and the expiry only} 2560 2990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2940 3000 0 0 {name=Mprimed_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 2960 2970 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2920 3000 0 0 {name=l196 lab=primed_b}
C {lab_pin.sym} 2960 3030 0 1 {name=l197 lab=primed}
C {lab_pin.sym} 2960 3000 0 1 {name=l198 lab=vdd}
T {4 fins: rises as fast as it falls} 2980 2990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3360 3000 0 0 {name=Marmed_p model=pmos_lvt nfin=4}
C {lab_pin.sym} 3380 2970 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 3340 3000 0 0 {name=l200 lab=primed}
C {lab_pin.sym} 3380 3030 0 1 {name=l201 lab=armed}
C {lab_pin.sym} 3380 3000 0 1 {name=l202 lab=vdd}
T {4 fins: arm gate and fire gate} 3400 2990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3220 0 0 {name=Marmed_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 3190 0 1 {name=l203 lab=armed}
C {lab_pin.sym} -20 3220 0 0 {name=l204 lab=primed}
C {lab_pin.sym} 20 3250 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 3220 0 1 {name=l206 lab=vss}
T {3 fins: falls as primed rises} 40 3210 0 0 0.2 0.2 {}
C {res.sym} 420 3220 0 0 {name=Rexpire value="\{24k*res_scale\}"}
C {lab_pin.sym} 420 3190 0 1 {name=l207 lab=primed}
C {lab_pin.sym} 420 3250 0 1 {name=l208 lab=expired}
T {fires by itself some 70 ps after priming} 440 3210 0 0 0.2 0.2 {}
C {capa.sym} 840 3220 0 0 {name=Cexpire value="\{3f*cap_scale\}"}
C {lab_pin.sym} 840 3190 0 1 {name=l209 lab=expired}
C {lab_pin.sym} 840 3250 0 1 {name=l210 lab=vss}
T {clears through Rexpire, after arm has closed} 860 3210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 3220 0 0 {name=Mfire_pa model=pmos_lvt nfin=8}
C {lab_pin.sym} 1280 3190 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1240 3220 0 0 {name=l212 lab=armed}
C {lab_pin.sym} 1280 3250 0 1 {name=l213 lab=fire_stack}
C {lab_pin.sym} 1280 3220 0 1 {name=l214 lab=vdd}
T {8 fins a pair: fire rises within a few ps} 1300 3210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1680 3220 0 0 {name=Mfire_pb model=pmos_lvt nfin=8}
C {lab_pin.sym} 1700 3190 0 1 {name=l215 lab=fire_stack}
C {lab_pin.sym} 1660 3220 0 0 {name=l216 lab=second_out}
C {lab_pin.sym} 1700 3250 0 1 {name=l217 lab=fire}
C {lab_pin.sym} 1700 3220 0 1 {name=l218 lab=vdd}
T {as fire_pa} 1720 3210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 3220 0 0 {name=Mfire_na model=nmos_lvt nfin=4}
C {lab_pin.sym} 2120 3190 0 1 {name=l219 lab=fire}
C {lab_pin.sym} 2080 3220 0 0 {name=l220 lab=second_out}
C {lab_pin.sym} 2120 3250 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2120 3220 0 1 {name=l222 lab=vss}
T {4 fins: holds fire low while the lobe lasts} 2140 3210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2520 3220 0 0 {name=Mfire_nb model=nmos_lvt nfin=4}
C {lab_pin.sym} 2540 3190 0 1 {name=l223 lab=fire}
C {lab_pin.sym} 2500 3220 0 0 {name=l224 lab=armed}
C {lab_pin.sym} 2540 3250 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2540 3220 0 1 {name=l226 lab=vss}
T {4 fins: clears fire with the latch} 2560 3210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2940 3220 0 0 {name=Mdelay1_p model=pmos_lvt nfin=3}
C {lab_pin.sym} 2960 3190 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2920 3220 0 0 {name=l228 lab=relay_b}
C {lab_pin.sym} 2960 3250 0 1 {name=l229 lab=delay1}
C {lab_pin.sym} 2960 3220 0 1 {name=l230 lab=vdd}
T {3 fins, tx_pulse's third stage} 2980 3210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3360 3220 0 0 {name=Mdelay1_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 3380 3190 0 1 {name=l231 lab=delay1}
C {lab_pin.sym} 3340 3220 0 0 {name=l232 lab=relay_b}
C {lab_pin.sym} 3380 3250 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3380 3220 0 1 {name=l234 lab=vss}
T {3 fins, as delay1_p} 3400 3210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3440 0 0 {name=Mtau0a model=pmos_lvt nfin=42}
C {lab_pin.sym} 20 3410 0 1 {name=l235 lab=tau[0]}
C {lab_pin.sym} -20 3440 0 0 {name=l236 lab=delay1}
C {lab_pin.sym} 20 3470 0 1 {name=l237 lab=tau[0]}
C {lab_pin.sym} 20 3440 0 1 {name=l238 lab=vdd}
T {tap bit 0, as in tx_pulse} 40 3430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 3440 0 0 {name=Mtau1a model=pmos_lvt nfin=59}
C {lab_pin.sym} 440 3410 0 1 {name=l239 lab=tau[1]}
C {lab_pin.sym} 400 3440 0 0 {name=l240 lab=delay1}
C {lab_pin.sym} 440 3470 0 1 {name=l241 lab=tau[1]}
C {lab_pin.sym} 440 3440 0 1 {name=l242 lab=vdd}
T {tap bit 1, as in tx_pulse} 460 3430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 840 3440 0 0 {name=Mlive_pd model=pmos_lvt nfin=3}
C {lab_pin.sym} 860 3410 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 820 3440 0 0 {name=l244 lab=delay1}
C {lab_pin.sym} 860 3470 0 1 {name=l245 lab=live}
C {lab_pin.sym} 860 3440 0 1 {name=l246 lab=vdd}
T {3 fins, tx_pulse's fourth stage} 880 3430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 3440 0 0 {name=Mlive_pp model=pmos_lvt nfin=6}
C {lab_pin.sym} 1280 3410 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1240 3440 0 0 {name=l248 lab=pulse}
C {lab_pin.sym} 1280 3470 0 1 {name=l249 lab=live}
C {lab_pin.sym} 1280 3440 0 1 {name=l250 lab=vdd}
T {6 fins: live again as soon as the pulse ends} 1300 3430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1680 3440 0 0 {name=Mlive_nd model=nmos_lvt nfin=8}
C {lab_pin.sym} 1700 3410 0 1 {name=l251 lab=live}
C {lab_pin.sym} 1660 3440 0 0 {name=l252 lab=delay1}
C {lab_pin.sym} 1700 3470 0 1 {name=l253 lab=live_stack}
C {lab_pin.sym} 1700 3440 0 1 {name=l254 lab=vss}
T {8 fins a pair: matches the fall of tx_pulse's fourth stage} 1720 3430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 3440 0 0 {name=Mlive_np model=nmos_lvt nfin=8}
C {lab_pin.sym} 2120 3410 0 1 {name=l255 lab=live_stack}
C {lab_pin.sym} 2080 3440 0 0 {name=l256 lab=pulse}
C {lab_pin.sym} 2120 3470 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2120 3440 0 1 {name=l258 lab=vss}
T {as live_nd} 2140 3430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2520 3440 0 0 {name=Mtau0b model=pmos_lvt nfin=35}
C {lab_pin.sym} 2540 3410 0 1 {name=l259 lab=tau[0]}
C {lab_pin.sym} 2500 3440 0 0 {name=l260 lab=live}
C {lab_pin.sym} 2540 3470 0 1 {name=l261 lab=tau[0]}
C {lab_pin.sym} 2540 3440 0 1 {name=l262 lab=vdd}
T {tap bit 0, as in tx_pulse} 2560 3430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2940 3440 0 0 {name=Mtau1b model=pmos_lvt nfin=49}
C {lab_pin.sym} 2960 3410 0 1 {name=l263 lab=tau[1]}
C {lab_pin.sym} 2920 3440 0 0 {name=l264 lab=live}
C {lab_pin.sym} 2960 3470 0 1 {name=l265 lab=tau[1]}
C {lab_pin.sym} 2960 3440 0 1 {name=l266 lab=vdd}
T {tap bit 1, as in tx_pulse} 2980 3430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3360 3440 0 0 {name=Mgate_live_p model=pmos_lvt nfin=10}
C {lab_pin.sym} 3380 3410 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 3340 3440 0 0 {name=l268 lab=live}
C {lab_pin.sym} 3380 3470 0 1 {name=l269 lab=relay_b}
C {lab_pin.sym} 3380 3440 0 1 {name=l270 lab=vdd}
T {10 fins: ends the pulse sharply} 3400 3430 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3660 0 0 {name=Mgate_fire_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 3630 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} -20 3660 0 0 {name=l272 lab=fire}
C {lab_pin.sym} 20 3690 0 1 {name=l273 lab=gate_stack_p}
C {lab_pin.sym} 20 3660 0 1 {name=l274 lab=vdd}
T {8 fins a pair: idle pull-up} 40 3650 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 3660 0 0 {name=Mgate_hold_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 440 3630 0 1 {name=l275 lab=gate_stack_p}
C {lab_pin.sym} 400 3660 0 0 {name=l276 lab=pulse}
C {lab_pin.sym} 440 3690 0 1 {name=l277 lab=relay_b}
C {lab_pin.sym} 440 3660 0 1 {name=l278 lab=vdd}
T {as gate_fire_p} 460 3650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 3660 0 0 {name=Mgate_fire_n model=nmos_lvt nfin=8}
C {lab_pin.sym} 860 3630 0 1 {name=l279 lab=relay_b}
C {lab_pin.sym} 820 3660 0 0 {name=l280 lab=fire}
C {lab_pin.sym} 860 3690 0 1 {name=l281 lab=gate_stack}
C {lab_pin.sym} 860 3660 0 1 {name=l282 lab=vss}
T {8 fins a pair: starts the pulse within a few ps} 880 3650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 3660 0 0 {name=Mgate_hold_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 1280 3630 0 1 {name=l283 lab=relay_b}
C {lab_pin.sym} 1240 3660 0 0 {name=l284 lab=pulse}
C {lab_pin.sym} 1280 3690 0 1 {name=l285 lab=gate_stack}
C {lab_pin.sym} 1280 3660 0 1 {name=l286 lab=vss}
T {3 fins: the pulse holds itself once fire drops} 1300 3650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1680 3660 0 0 {name=Mgate_live_n model=nmos_lvt nfin=6}
C {lab_pin.sym} 1700 3630 0 1 {name=l287 lab=gate_stack}
C {lab_pin.sym} 1660 3660 0 0 {name=l288 lab=live}
C {lab_pin.sym} 1700 3690 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1700 3660 0 1 {name=l290 lab=vss}
T {as gate_fire_n} 1720 3650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 3660 0 0 {name=Mrelay_n model=nmos_lvt nfin=6}
C {lab_pin.sym} 2120 3630 0 1 {name=l291 lab=pulse}
C {lab_pin.sym} 2080 3660 0 0 {name=l292 lab=relay_b}
C {lab_pin.sym} 2120 3690 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 2120 3660 0 1 {name=l294 lab=vss}
T {6 fins: bridge input, 28 fins} 2140 3650 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2520 3660 0 0 {name=Mrelay_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 2540 3630 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 2500 3660 0 0 {name=l296 lab=relay_b}
C {lab_pin.sym} 2540 3690 0 1 {name=l297 lab=pulse}
C {lab_pin.sym} 2540 3660 0 1 {name=l298 lab=vdd}
T {8 fins: rises as fast as it falls} 2560 3650 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2940 3660 0 0 {name=Mended_p model=pmos_lvt nfin=6}
C {lab_pin.sym} 2960 3630 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 2920 3660 0 0 {name=l300 lab=pulse}
C {lab_pin.sym} 2960 3690 0 1 {name=l301 lab=ended}
C {lab_pin.sym} 2960 3660 0 1 {name=l302 lab=vdd}
T {6 fins: latch and toggle clock} 2980 3650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3360 3660 0 0 {name=Mended_n model=nmos_lvt nfin=4}
C {lab_pin.sym} 3380 3630 0 1 {name=l303 lab=ended}
C {lab_pin.sym} 3340 3660 0 0 {name=l304 lab=pulse}
C {lab_pin.sym} 3380 3690 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 3380 3660 0 1 {name=l306 lab=vss}
T {4 fins: as ended_p} 3400 3650 0 0 0.2 0.2 {}
T {toggle and clock outputs} -200 3880 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 4000 0 0 {name=Mmaster_a model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 3970 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} -20 4000 0 0 {name=l308 lab=state_b}
C {lab_pin.sym} 20 4030 0 1 {name=l309 lab=master_stack_p}
C {lab_pin.sym} 20 4000 0 1 {name=l310 lab=vdd}
T {2 fins: master, open while pulse is low} 60 3990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 4000 0 0 {name=Mmaster_b model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 3970 0 1 {name=l311 lab=master_stack_p}
C {lab_pin.sym} 400 4000 0 0 {name=l312 lab=pulse}
C {lab_pin.sym} 440 4030 0 1 {name=l313 lab=master}
C {lab_pin.sym} 440 4000 0 1 {name=l314 lab=vdd}
T {as master_a} 480 3990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 4000 0 0 {name=Mmaster_c model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 3970 0 1 {name=l315 lab=master}
C {lab_pin.sym} 820 4000 0 0 {name=l316 lab=ended}
C {lab_pin.sym} 860 4030 0 1 {name=l317 lab=master_stack_n}
C {lab_pin.sym} 860 4000 0 1 {name=l318 lab=vss}
T {as master_a} 900 3990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1260 4000 0 0 {name=Mmaster_d model=nmos_lvt nfin=2}
C {lab_pin.sym} 1280 3970 0 1 {name=l319 lab=master_stack_n}
C {lab_pin.sym} 1240 4000 0 0 {name=l320 lab=state_b}
C {lab_pin.sym} 1280 4030 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1280 4000 0 1 {name=l322 lab=vss}
T {as master_a} 1320 3990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1680 4000 0 0 {name=Mslave_a model=pmos_lvt nfin=4}
C {lab_pin.sym} 1700 3970 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1660 4000 0 0 {name=l324 lab=master}
C {lab_pin.sym} 1700 4030 0 1 {name=l325 lab=slave_stack_p}
C {lab_pin.sym} 1700 4000 0 1 {name=l326 lab=vdd}
T {4 fins: slave, open while pulse is high} 1740 3990 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 4000 0 0 {name=Mslave_b model=pmos_lvt nfin=4}
C {lab_pin.sym} 2120 3970 0 1 {name=l327 lab=slave_stack_p}
C {lab_pin.sym} 2080 4000 0 0 {name=l328 lab=ended}
C {lab_pin.sym} 2120 4030 0 1 {name=l329 lab=state}
C {lab_pin.sym} 2120 4000 0 1 {name=l330 lab=vdd}
T {as slave_a} 2160 3990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2520 4000 0 0 {name=Mslave_c model=nmos_lvt nfin=2}
C {lab_pin.sym} 2540 3970 0 1 {name=l331 lab=state}
C {lab_pin.sym} 2500 4000 0 0 {name=l332 lab=pulse}
C {lab_pin.sym} 2540 4030 0 1 {name=l333 lab=slave_stack_n}
C {lab_pin.sym} 2540 4000 0 1 {name=l334 lab=vss}
T {2 fins: clk rises and falls within 1 ps} 2580 3990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2940 4000 0 0 {name=Mslave_d model=nmos_lvt nfin=2}
C {lab_pin.sym} 2960 3970 0 1 {name=l335 lab=slave_stack_n}
C {lab_pin.sym} 2920 4000 0 0 {name=l336 lab=master}
C {lab_pin.sym} 2960 4030 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 2960 4000 0 1 {name=l338 lab=vss}
T {as slave_c} 3000 3990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 4220 0 0 {name=Mreset model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 4190 0 1 {name=l339 lab=state}
C {lab_pin.sym} -20 4220 0 0 {name=l340 lab=rst}
C {lab_pin.sym} 20 4250 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 20 4220 0 1 {name=l342 lab=vss}
T {2 fins: beats the slave's pull-up, holds clk low} 60 4210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 4220 0 0 {name=Mstate_b_p model=pmos_lvt nfin=3}
C {lab_pin.sym} 440 4190 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 400 4220 0 0 {name=l344 lab=state}
C {lab_pin.sym} 440 4250 0 1 {name=l345 lab=state_b}
C {lab_pin.sym} 440 4220 0 1 {name=l346 lab=vdd}
T {3 fins: drives the clk inverter} 480 4210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 840 4220 0 0 {name=Mstate_b_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 4190 0 1 {name=l347 lab=state_b}
C {lab_pin.sym} 820 4220 0 0 {name=l348 lab=state}
C {lab_pin.sym} 860 4250 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 860 4220 0 1 {name=l350 lab=vss}
T {2 fins: as state_b_p} 900 4210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1260 4220 0 0 {name=Mclk_p model=pmos_lvt nfin=8}
C {lab_pin.sym} 1280 4190 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 1240 4220 0 0 {name=l352 lab=state_b}
C {lab_pin.sym} 1280 4250 0 1 {name=l353 lab=clk}
C {lab_pin.sym} 1280 4220 0 1 {name=l354 lab=vdd}
T {8 fins: eight delay-line inputs and the divider} 1320 4210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1680 4220 0 0 {name=Mclk_n model=nmos_lvt nfin=6}
C {lab_pin.sym} 1700 4190 0 1 {name=l355 lab=clk}
C {lab_pin.sym} 1660 4220 0 0 {name=l356 lab=state_b}
C {lab_pin.sym} 1700 4250 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 1700 4220 0 1 {name=l358 lab=vss}
T {6 fins: as clk_p} 1740 4210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 4220 0 0 {name=Mclkb_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 4190 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 2080 4220 0 0 {name=l360 lab=clk}
C {lab_pin.sym} 2120 4250 0 1 {name=l361 lab=clkb}
C {lab_pin.sym} 2120 4220 0 1 {name=l362 lab=vdd}
T {1 fin: clkb is lightly loaded} 2160 4210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2520 4220 0 0 {name=Mclkb_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 2540 4190 0 1 {name=l363 lab=clkb}
C {lab_pin.sym} 2500 4220 0 0 {name=l364 lab=clk}
C {lab_pin.sym} 2540 4250 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 2540 4220 0 1 {name=l366 lab=vss}
T {1 fin: as clkb_p} 2580 4210 0 0 0.2 0.2 {}
C {capa.sym} 0 5000 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 4970 0 1 {name=l367 lab=inp}
C {lab_pin.sym} 0 5030 0 1 {name=l368 lab=vss}
C {capa.sym} 80 5000 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 4970 0 1 {name=l369 lab=inn}
C {lab_pin.sym} 80 5030 0 1 {name=l370 lab=vss}
C {capa.sym} 160 5000 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 4970 0 1 {name=l371 lab=first_p}
C {lab_pin.sym} 160 5030 0 1 {name=l372 lab=vss}
C {capa.sym} 240 5000 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 4970 0 1 {name=l373 lab=first_n}
C {lab_pin.sym} 240 5030 0 1 {name=l374 lab=vss}
C {capa.sym} 320 5000 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 4970 0 1 {name=l375 lab=first_tail}
C {lab_pin.sym} 320 5030 0 1 {name=l376 lab=vss}
C {capa.sym} 400 5000 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 400 4970 0 1 {name=l377 lab=switched_tail}
C {lab_pin.sym} 400 5030 0 1 {name=l378 lab=vss}
C {capa.sym} 480 5000 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 4970 0 1 {name=l379 lab=second_tail}
C {lab_pin.sym} 480 5030 0 1 {name=l380 lab=vss}
C {capa.sym} 560 5000 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 4970 0 1 {name=l381 lab=mirror}
C {lab_pin.sym} 560 5030 0 1 {name=l382 lab=vss}
C {capa.sym} 640 5000 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 4970 0 1 {name=l383 lab=second_out}
C {lab_pin.sym} 640 5030 0 1 {name=l384 lab=vss}
C {capa.sym} 720 5000 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4970 0 1 {name=l385 lab=primed_b}
C {lab_pin.sym} 720 5030 0 1 {name=l386 lab=vss}
C {capa.sym} 800 5000 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 4970 0 1 {name=l387 lab=keep_stack}
C {lab_pin.sym} 800 5030 0 1 {name=l388 lab=vss}
C {capa.sym} 880 5000 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 880 4970 0 1 {name=l389 lab=clear_stack}
C {lab_pin.sym} 880 5030 0 1 {name=l390 lab=vss}
C {capa.sym} 0 5120 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5090 0 1 {name=l391 lab=primed}
C {lab_pin.sym} 0 5150 0 1 {name=l392 lab=vss}
C {capa.sym} 80 5120 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 5090 0 1 {name=l393 lab=armed}
C {lab_pin.sym} 80 5150 0 1 {name=l394 lab=vss}
C {capa.sym} 160 5120 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 5090 0 1 {name=l395 lab=expired}
C {lab_pin.sym} 160 5150 0 1 {name=l396 lab=vss}
C {capa.sym} 240 5120 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 5090 0 1 {name=l397 lab=fire_stack}
C {lab_pin.sym} 240 5150 0 1 {name=l398 lab=vss}
C {capa.sym} 320 5120 0 0 {name=Cw17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 5090 0 1 {name=l399 lab=fire}
C {lab_pin.sym} 320 5150 0 1 {name=l400 lab=vss}
C {capa.sym} 400 5120 0 0 {name=Cw18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 400 5090 0 1 {name=l401 lab=delay1}
C {lab_pin.sym} 400 5150 0 1 {name=l402 lab=vss}
C {capa.sym} 480 5120 0 0 {name=Cw19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5090 0 1 {name=l403 lab=live_stack}
C {lab_pin.sym} 480 5150 0 1 {name=l404 lab=vss}
C {capa.sym} 560 5120 0 0 {name=Cw20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 5090 0 1 {name=l405 lab=live}
C {lab_pin.sym} 560 5150 0 1 {name=l406 lab=vss}
C {capa.sym} 640 5120 0 0 {name=Cw21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 5090 0 1 {name=l407 lab=gate_stack}
C {lab_pin.sym} 640 5150 0 1 {name=l408 lab=vss}
C {capa.sym} 720 5120 0 0 {name=Cw22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5090 0 1 {name=l409 lab=gate_stack_p}
C {lab_pin.sym} 720 5150 0 1 {name=l410 lab=vss}
C {capa.sym} 800 5120 0 0 {name=Cw23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 5090 0 1 {name=l411 lab=relay_b}
C {lab_pin.sym} 800 5150 0 1 {name=l412 lab=vss}
C {capa.sym} 880 5120 0 0 {name=Cw24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 880 5090 0 1 {name=l413 lab=ended}
C {lab_pin.sym} 880 5150 0 1 {name=l414 lab=vss}
C {capa.sym} 0 5240 0 0 {name=Cw25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5210 0 1 {name=l415 lab=pulse}
C {lab_pin.sym} 0 5270 0 1 {name=l416 lab=vss}
C {capa.sym} 80 5240 0 0 {name=Cw26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 5210 0 1 {name=l417 lab=master_stack_p}
C {lab_pin.sym} 80 5270 0 1 {name=l418 lab=vss}
C {capa.sym} 160 5240 0 0 {name=Cw27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 5210 0 1 {name=l419 lab=master_stack_n}
C {lab_pin.sym} 160 5270 0 1 {name=l420 lab=vss}
C {capa.sym} 240 5240 0 0 {name=Cw28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 5210 0 1 {name=l421 lab=master}
C {lab_pin.sym} 240 5270 0 1 {name=l422 lab=vss}
C {capa.sym} 320 5240 0 0 {name=Cw29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 5210 0 1 {name=l423 lab=slave_stack_p}
C {lab_pin.sym} 320 5270 0 1 {name=l424 lab=vss}
C {capa.sym} 400 5240 0 0 {name=Cw30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 400 5210 0 1 {name=l425 lab=slave_stack_n}
C {lab_pin.sym} 400 5270 0 1 {name=l426 lab=vss}
C {capa.sym} 480 5240 0 0 {name=Cw31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5210 0 1 {name=l427 lab=state}
C {lab_pin.sym} 480 5270 0 1 {name=l428 lab=vss}
C {capa.sym} 560 5240 0 0 {name=Cw32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 5210 0 1 {name=l429 lab=state_b}
C {lab_pin.sym} 560 5270 0 1 {name=l430 lab=vss}
C {capa.sym} 640 5240 0 0 {name=Cw33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 5210 0 1 {name=l431 lab=clk}
C {lab_pin.sym} 640 5270 0 1 {name=l432 lab=vss}
C {capa.sym} 720 5240 0 0 {name=Cw34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 5210 0 1 {name=l433 lab=clkb}
C {lab_pin.sym} 720 5270 0 1 {name=l434 lab=vss}
