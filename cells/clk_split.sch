v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -170 0 0 {name=p2 lab=clk_e}
C {opin.sym} -300 -140 0 0 {name=p3 lab=clk_o}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -100 0 0 {name=M1 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=n}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {5 fins against 4 put the switching point at mid-supply, so slow line edges reach both clocks alike} 40 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=M2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=n}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {4 fins load the line like a stage input} 40 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 -300 0 0 {name=M3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=n}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=e1}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vss}
T {always on, passes n without inverting} 340 -270 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 -150 0 0 {name=M4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 320 -120 0 1 {name=l13 lab=e1}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 -180 0 1 {name=l15 lab=n}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=vdd}
T {2 fins each, about one inverter delay} 340 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 100 0 0 {name=M5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 320 130 0 1 {name=l17 lab=o1}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=n}
C {lab_pin.sym} 320 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vdd}
T {2 fins invert n in about the time the gate passes it} 340 130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 200 0 0 {name=M6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=n}
C {lab_pin.sym} 320 170 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vss}
C {asap7/pfet.sym} 700 -300 0 0 {name=M7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 -270 0 1 {name=l25 lab=o1}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=e1}
C {lab_pin.sym} 720 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l28 lab=vdd}
T {1 fin keepers hold e1 and o1 complementary} 740 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 -200 0 0 {name=M8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 -170 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=e1}
C {lab_pin.sym} 720 -230 0 1 {name=l31 lab=o1}
C {lab_pin.sym} 720 -200 0 1 {name=l32 lab=vss}
T {so that they cross together on either edge} 740 -170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 0 0 0 {name=M9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 30 0 1 {name=l33 lab=e1}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 720 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 700 100 0 0 {name=M10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 130 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 720 70 0 1 {name=l39 lab=e1}
C {lab_pin.sym} 720 100 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 1100 -300 0 0 {name=M11 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1120 -270 0 1 {name=l41 lab=clk_e}
C {lab_pin.sym} 1080 -300 0 0 {name=l42 lab=e1}
C {lab_pin.sym} 1120 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l44 lab=vdd}
T {4 fins each drive the sampler, pulse and flip-flop clocks} 1140 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 -200 0 0 {name=M12 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1120 -170 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1080 -200 0 0 {name=l46 lab=e1}
C {lab_pin.sym} 1120 -230 0 1 {name=l47 lab=clk_e}
C {lab_pin.sym} 1120 -200 0 1 {name=l48 lab=vss}
C {asap7/pfet.sym} 1100 0 0 0 {name=M13 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1120 30 0 1 {name=l49 lab=clk_o}
C {lab_pin.sym} 1080 0 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1120 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l52 lab=vdd}
T {matched to clk_e, so that the odd edge follows the even one} 1140 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 100 0 0 {name=M14 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1120 130 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 1120 70 0 1 {name=l55 lab=clk_o}
C {lab_pin.sym} 1120 100 0 1 {name=l56 lab=vss}
T {by the input high time} 1140 130 0 0 0.2 0.2 {}
C {capa.sym} 1500 -200 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 -230 0 1 {name=l57 lab=n}
C {lab_pin.sym} 1500 -170 0 1 {name=l58 lab=vss}
C {capa.sym} 1600 -200 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1600 -230 0 1 {name=l59 lab=e1}
C {lab_pin.sym} 1600 -170 0 1 {name=l60 lab=vss}
C {capa.sym} 1700 -200 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1700 -230 0 1 {name=l61 lab=o1}
C {lab_pin.sym} 1700 -170 0 1 {name=l62 lab=vss}
T {clk_e rises when in rises and clk_o when in falls. Each rising clock comes from a falling e1 or o1 through the same PMOS.} 0 350 0 0 0.2 0.2 {}
