v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dl_stage.sch    delay stage, switched-capacitor trim, split drive
------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=in}
C {opin.sym} -400 -430 0 0 {name=p2 lab=out}
C {opin.sym} -400 -400 0 0 {name=p3 lab=mid}
C {ipin.sym} -400 -370 0 0 {name=p4 lab=half}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=halfb}
C {ipin.sym} -400 -310 0 0 {name=p6 lab=trim0}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -250 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=trim3}
C {ipin.sym} -400 -190 0 0 {name=p10 lab=trim4}
C {ipin.sym} -300 -460 0 0 {name=p11 lab=trim5}
C {ipin.sym} -300 -430 0 0 {name=p12 lab=trimb0}
C {ipin.sym} -300 -400 0 0 {name=p13 lab=trimb1}
C {ipin.sym} -300 -370 0 0 {name=p14 lab=trimb2}
C {ipin.sym} -300 -340 0 0 {name=p15 lab=trimb3}
C {ipin.sym} -300 -310 0 0 {name=p16 lab=trimb4}
C {ipin.sym} -300 -280 0 0 {name=p17 lab=trimb5}
C {iopin.sym} -300 -250 0 0 {name=p18 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p19 lab=vss}
T {The drawing is written by cells/gen/dl_stage.py. Code and mode complements come from delay_line,} 0 -160 0 0 0.2 0.2 {}
T {once for the nine stages. Half speed turns off one leg of each inverter, which halves every current} 0 -130 0 0 0.2 0.2 {}
T {and so doubles the delay at every code. The trim load sits on mid only, where both edges pass.} 0 -100 0 0 0.2 0.2 {}
T {---- Inverter in to mid, split drive ----} 0 -10 0 0 0.3 0.3 {}
C {pfet.sym} 0 90 0 0 {name=NP1 model=pmos_lvt L=20n nfin=4}
T {4 fins: drives alone at half speed} -20 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 60 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 90 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 120 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l4 lab=vdd}
C {nfet.sym} 240 90 0 0 {name=NM1 model=nmos_lvt L=20n nfin=4}
T {4 fins: drives alone at half speed} 220 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 60 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=in}
C {lab_pin.sym} 260 120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 90 0 0 {name=l8 lab=vss}
C {pfet.sym} 480 90 0 0 {name=NPL1 model=pmos_lvt L=20n nfin=7}
T {7 fins: stacked leg matches the main drive} 460 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 60 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 460 90 0 0 {name=l10 lab=in}
C {lab_pin.sym} 500 120 0 0 {name=l11 lab=mid_up}
C {lab_pin.sym} 500 90 0 0 {name=l12 lab=vdd}
C {nfet.sym} 720 90 0 0 {name=NML1 model=nmos_lvt L=20n nfin=7}
T {7 fins: stacked leg matches the main drive} 700 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 60 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 700 90 0 0 {name=l14 lab=in}
C {lab_pin.sym} 740 120 0 0 {name=l15 lab=mid_down}
C {lab_pin.sym} 740 90 0 0 {name=l16 lab=vss}
C {pfet.sym} 960 90 0 0 {name=NPE1 model=pmos_lvt L=20n nfin=7}
T {7 fins: leg enable, off at half = 1} 940 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 60 0 0 {name=l17 lab=mid_up}
C {lab_pin.sym} 940 90 0 0 {name=l18 lab=half}
C {lab_pin.sym} 980 120 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 90 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1200 90 0 0 {name=NME1 model=nmos_lvt L=20n nfin=7}
T {7 fins: leg enable, off at half = 1} 1180 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 60 0 0 {name=l21 lab=mid_down}
C {lab_pin.sym} 1180 90 0 0 {name=l22 lab=halfb}
C {lab_pin.sym} 1220 120 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 90 0 0 {name=l24 lab=vss}
C {wire_clk.sym} 0 210 0 0 {name=CW1}
C {lab_pin.sym} 0 190 0 0 {name=l25 lab=mid_up}
C {wire_clk.sym} 240 210 0 0 {name=CW2}
C {lab_pin.sym} 240 190 0 0 {name=l26 lab=mid_down}
T {---- Inverter mid to out, split drive ----} 0 310 0 0 0.3 0.3 {}
C {pfet.sym} 0 410 0 0 {name=NP2 model=pmos_lvt L=20n nfin=3}
T {3 fins: drives alone at half speed} -20 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 380 0 0 {name=l27 lab=out}
C {lab_pin.sym} -20 410 0 0 {name=l28 lab=mid}
C {lab_pin.sym} 20 440 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 410 0 0 {name=l30 lab=vdd}
C {nfet.sym} 240 410 0 0 {name=NM2 model=nmos_lvt L=20n nfin=3}
T {3 fins: drives alone at half speed} 220 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 380 0 0 {name=l31 lab=out}
C {lab_pin.sym} 220 410 0 0 {name=l32 lab=mid}
C {lab_pin.sym} 260 440 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 260 410 0 0 {name=l34 lab=vss}
C {pfet.sym} 480 410 0 0 {name=NPL2 model=pmos_lvt L=20n nfin=5}
T {5 fins: stacked leg matches the main drive} 460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 380 0 0 {name=l35 lab=out}
C {lab_pin.sym} 460 410 0 0 {name=l36 lab=mid}
C {lab_pin.sym} 500 440 0 0 {name=l37 lab=out_up}
C {lab_pin.sym} 500 410 0 0 {name=l38 lab=vdd}
C {nfet.sym} 720 410 0 0 {name=NML2 model=nmos_lvt L=20n nfin=5}
T {5 fins: stacked leg matches the main drive} 700 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 380 0 0 {name=l39 lab=out}
C {lab_pin.sym} 700 410 0 0 {name=l40 lab=mid}
C {lab_pin.sym} 740 440 0 0 {name=l41 lab=out_down}
C {lab_pin.sym} 740 410 0 0 {name=l42 lab=vss}
C {pfet.sym} 960 410 0 0 {name=NPE2 model=pmos_lvt L=20n nfin=5}
T {5 fins: leg enable, off at half = 1} 940 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 380 0 0 {name=l43 lab=out_up}
C {lab_pin.sym} 940 410 0 0 {name=l44 lab=half}
C {lab_pin.sym} 980 440 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 410 0 0 {name=l46 lab=vdd}
C {nfet.sym} 1200 410 0 0 {name=NME2 model=nmos_lvt L=20n nfin=5}
T {5 fins: leg enable, off at half = 1} 1180 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 380 0 0 {name=l47 lab=out_down}
C {lab_pin.sym} 1180 410 0 0 {name=l48 lab=halfb}
C {lab_pin.sym} 1220 440 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 410 0 0 {name=l50 lab=vss}
C {wire_clk.sym} 0 530 0 0 {name=CW3}
C {lab_pin.sym} 0 510 0 0 {name=l51 lab=out_up}
C {wire_clk.sym} 240 530 0 0 {name=CW4}
C {lab_pin.sym} 240 510 0 0 {name=l52 lab=out_down}
T {---- Trim bits 0 and 1, varactors on mid ----} 0 630 0 0 0.3 0.3 {}
C {pfet.sym} 0 730 0 0 {name=NPV0 model=pmos_lvt L=20n nfin=3}
T {3 fins: 1 LSB, on at trim0 = 1} -20 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 700 0 0 {name=l53 lab=trim0}
C {lab_pin.sym} -20 730 0 0 {name=l54 lab=mid}
C {lab_pin.sym} 20 760 0 0 {name=l55 lab=trim0}
C {lab_pin.sym} 20 730 0 0 {name=l56 lab=vdd}
C {pfet.sym} 240 730 0 0 {name=NPV1 model=pmos_lvt L=20n nfin=6}
T {6 fins: 2 LSB, on at trim1 = 1} 220 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 700 0 0 {name=l57 lab=trim1}
C {lab_pin.sym} 220 730 0 0 {name=l58 lab=mid}
C {lab_pin.sym} 260 760 0 0 {name=l59 lab=trim1}
C {lab_pin.sym} 260 730 0 0 {name=l60 lab=vdd}
C {nfet.sym} 480 730 0 0 {name=NMV0 model=nmos_lvt L=20n nfin=3}
T {3 fins: 1 LSB, on at trim0 = 1} 460 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 700 0 0 {name=l61 lab=trimb0}
C {lab_pin.sym} 460 730 0 0 {name=l62 lab=mid}
C {lab_pin.sym} 500 760 0 0 {name=l63 lab=trimb0}
C {lab_pin.sym} 500 730 0 0 {name=l64 lab=vss}
C {nfet.sym} 720 730 0 0 {name=NMV1 model=nmos_lvt L=20n nfin=6}
T {6 fins: 2 LSB, on at trim1 = 1} 700 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 700 0 0 {name=l65 lab=trimb1}
C {lab_pin.sym} 700 730 0 0 {name=l66 lab=mid}
C {lab_pin.sym} 740 760 0 0 {name=l67 lab=trimb1}
C {lab_pin.sym} 740 730 0 0 {name=l68 lab=vss}
T {---- Trim bits 2 to 5, switched gate capacitors on mid ----} 0 870 0 0 0.3 0.3 {}
T {A transmission gate passes both edges alike. The N gate capacitor loads the upper half of the swing} 0 910 0 0 0.2 0.2 {}
T {and the P one the lower half, and their ratio evens the two edge races. The keeper parks an unused} 0 940 0 0 0.2 0.2 {}
T {bit at vss, so the inner node has a DC path for the operating point.} 0 970 0 0 0.2 0.2 {}
C {nfet.sym} 0 1060 0 0 {name=NMS2 model=nmos_lvt L=20n nfin=3}
T {3 fins: switch RC well under the stage} -20 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1030 0 0 {name=l69 lab=mid}
C {lab_pin.sym} -20 1060 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 20 1090 0 0 {name=l71 lab=mid_trim2}
C {lab_pin.sym} 20 1060 0 0 {name=l72 lab=vss}
C {pfet.sym} 240 1060 0 0 {name=NPS2 model=pmos_lvt L=20n nfin=3}
T {3 fins: switch RC well under the stage} 220 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1030 0 0 {name=l73 lab=mid}
C {lab_pin.sym} 220 1060 0 0 {name=l74 lab=trimb2}
C {lab_pin.sym} 260 1090 0 0 {name=l75 lab=mid_trim2}
C {lab_pin.sym} 260 1060 0 0 {name=l76 lab=vdd}
C {nfet.sym} 480 1060 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=7}
T {7 fins: 4 LSB with wire, N part} 460 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1030 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 460 1060 0 0 {name=l78 lab=mid_trim2}
C {lab_pin.sym} 500 1090 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 500 1060 0 0 {name=l80 lab=vss}
C {pfet.sym} 720 1060 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=5}
T {5 fins: 4 LSB with wire, P part} 700 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1030 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 700 1060 0 0 {name=l82 lab=mid_trim2}
C {lab_pin.sym} 740 1090 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 1060 0 0 {name=l84 lab=vdd}
C {nfet.sym} 960 1060 0 0 {name=NMK2 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper, bit parked low} 940 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1030 0 0 {name=l85 lab=mid_trim2}
C {lab_pin.sym} 940 1060 0 0 {name=l86 lab=trimb2}
C {lab_pin.sym} 980 1090 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 1060 0 0 {name=l88 lab=vss}
C {wire_clk.sym} 0 1180 0 0 {name=CW5}
C {lab_pin.sym} 0 1160 0 0 {name=l89 lab=mid_trim2}
C {nfet.sym} 0 1280 0 0 {name=NMS3 model=nmos_lvt L=20n nfin=5}
T {5 fins: switch RC well under the stage} -20 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 0 {name=l90 lab=mid}
C {lab_pin.sym} -20 1280 0 0 {name=l91 lab=trim3}
C {lab_pin.sym} 20 1310 0 0 {name=l92 lab=mid_trim3}
C {lab_pin.sym} 20 1280 0 0 {name=l93 lab=vss}
C {pfet.sym} 240 1280 0 0 {name=NPS3 model=pmos_lvt L=20n nfin=5}
T {5 fins: switch RC well under the stage} 220 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1250 0 0 {name=l94 lab=mid}
C {lab_pin.sym} 220 1280 0 0 {name=l95 lab=trimb3}
C {lab_pin.sym} 260 1310 0 0 {name=l96 lab=mid_trim3}
C {lab_pin.sym} 260 1280 0 0 {name=l97 lab=vdd}
C {nfet.sym} 480 1280 0 0 {name=NMC3 model=nmos_lvt L=20n nfin=16}
T {16 fins: 8 LSB with wire, N part} 460 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1250 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 460 1280 0 0 {name=l99 lab=mid_trim3}
C {lab_pin.sym} 500 1310 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 500 1280 0 0 {name=l101 lab=vss}
C {pfet.sym} 720 1280 0 0 {name=NPC3 model=pmos_lvt L=20n nfin=10}
T {10 fins: 8 LSB with wire, P part} 700 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1250 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 700 1280 0 0 {name=l103 lab=mid_trim3}
C {lab_pin.sym} 740 1310 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 740 1280 0 0 {name=l105 lab=vdd}
C {nfet.sym} 960 1280 0 0 {name=NMK3 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper, bit parked low} 940 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1250 0 0 {name=l106 lab=mid_trim3}
C {lab_pin.sym} 940 1280 0 0 {name=l107 lab=trimb3}
C {lab_pin.sym} 980 1310 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 980 1280 0 0 {name=l109 lab=vss}
C {wire_clk.sym} 0 1400 0 0 {name=CW6}
C {lab_pin.sym} 0 1380 0 0 {name=l110 lab=mid_trim3}
C {nfet.sym} 0 1500 0 0 {name=NMS4 model=nmos_lvt L=20n nfin=10}
T {10 fins: switch RC well under the stage} -20 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l111 lab=mid}
C {lab_pin.sym} -20 1500 0 0 {name=l112 lab=trim4}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=mid_trim4}
C {lab_pin.sym} 20 1500 0 0 {name=l114 lab=vss}
C {pfet.sym} 240 1500 0 0 {name=NPS4 model=pmos_lvt L=20n nfin=10}
T {10 fins: switch RC well under the stage} 220 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1470 0 0 {name=l115 lab=mid}
C {lab_pin.sym} 220 1500 0 0 {name=l116 lab=trimb4}
C {lab_pin.sym} 260 1530 0 0 {name=l117 lab=mid_trim4}
C {lab_pin.sym} 260 1500 0 0 {name=l118 lab=vdd}
C {nfet.sym} 480 1500 0 0 {name=NMC4 model=nmos_lvt L=20n nfin=35}
T {35 fins: 16 LSB with wire, N part} 460 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1470 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 460 1500 0 0 {name=l120 lab=mid_trim4}
C {lab_pin.sym} 500 1530 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 500 1500 0 0 {name=l122 lab=vss}
C {pfet.sym} 720 1500 0 0 {name=NPC4 model=pmos_lvt L=20n nfin=21}
T {21 fins: 16 LSB with wire, P part} 700 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1470 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 700 1500 0 0 {name=l124 lab=mid_trim4}
C {lab_pin.sym} 740 1530 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 740 1500 0 0 {name=l126 lab=vdd}
C {nfet.sym} 960 1500 0 0 {name=NMK4 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper, bit parked low} 940 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1470 0 0 {name=l127 lab=mid_trim4}
C {lab_pin.sym} 940 1500 0 0 {name=l128 lab=trimb4}
C {lab_pin.sym} 980 1530 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 980 1500 0 0 {name=l130 lab=vss}
C {wire_clk.sym} 0 1620 0 0 {name=CW7}
C {lab_pin.sym} 0 1600 0 0 {name=l131 lab=mid_trim4}
C {nfet.sym} 0 1720 0 0 {name=NMS5 model=nmos_lvt L=20n nfin=20}
T {20 fins: switch RC well under the stage} -20 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1690 0 0 {name=l132 lab=mid}
C {lab_pin.sym} -20 1720 0 0 {name=l133 lab=trim5}
C {lab_pin.sym} 20 1750 0 0 {name=l134 lab=mid_trim5}
C {lab_pin.sym} 20 1720 0 0 {name=l135 lab=vss}
C {pfet.sym} 240 1720 0 0 {name=NPS5 model=pmos_lvt L=20n nfin=20}
T {20 fins: switch RC well under the stage} 220 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1690 0 0 {name=l136 lab=mid}
C {lab_pin.sym} 220 1720 0 0 {name=l137 lab=trimb5}
C {lab_pin.sym} 260 1750 0 0 {name=l138 lab=mid_trim5}
C {lab_pin.sym} 260 1720 0 0 {name=l139 lab=vdd}
C {nfet.sym} 480 1720 0 0 {name=NMC5 model=nmos_lvt L=20n nfin=70}
T {70 fins: 32 LSB with wire, N part} 460 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1690 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 460 1720 0 0 {name=l141 lab=mid_trim5}
C {lab_pin.sym} 500 1750 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 500 1720 0 0 {name=l143 lab=vss}
C {pfet.sym} 720 1720 0 0 {name=NPC5 model=pmos_lvt L=20n nfin=42}
T {42 fins: 32 LSB with wire, P part} 700 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1690 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 700 1720 0 0 {name=l145 lab=mid_trim5}
C {lab_pin.sym} 740 1750 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 740 1720 0 0 {name=l147 lab=vdd}
C {nfet.sym} 960 1720 0 0 {name=NMK5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper, bit parked low} 940 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1690 0 0 {name=l148 lab=mid_trim5}
C {lab_pin.sym} 940 1720 0 0 {name=l149 lab=trimb5}
C {lab_pin.sym} 980 1750 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 980 1720 0 0 {name=l151 lab=vss}
C {wire_clk.sym} 0 1840 0 0 {name=CW8}
C {lab_pin.sym} 0 1820 0 0 {name=l152 lab=mid_trim5}
