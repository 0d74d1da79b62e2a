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
T {Code and mode complements come from delay_line,} 0 -160 0 0 0.2 0.2 {}
T {once for the nine stages. Half speed turns off one leg of each inverter, which halves every current} 0 -130 0 0 0.2 0.2 {}
T {and so doubles the delay at every code. The trim load sits on mid only, where both edges pass.} 0 -100 0 0 0.2 0.2 {}
T {Each inverter keeps its own leg enables. Legs of both inverters on one enable pair join mid to out} 0 -70 0 0 0.2 0.2 {}
T {through the idle rail at half speed, which cut the delay ratio to 1.7.} 0 -40 0 0 0.2 0.2 {}
T {---- Inverter in to mid, split drive ----} 0 50 0 0 0.3 0.3 {}
C {pfet.sym} 0 150 0 0 {name=NP1 model=pmos_lvt L=20n nfin=27}
T {27 fins: drives alone at half speed, P/N sets the race balance} -20 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 150 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 180 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l4 lab=vdd}
C {nfet.sym} 240 150 0 0 {name=NM1 model=nmos_lvt L=20n nfin=27}
T {27 fins: drives alone at half speed} 220 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 120 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 220 150 0 0 {name=l6 lab=in}
C {lab_pin.sym} 260 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 150 0 0 {name=l8 lab=vss}
C {pfet.sym} 480 150 0 0 {name=NPL1 model=pmos_lvt L=20n nfin=47}
T {47 fins: stacked leg matches the main drive} 460 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 120 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 460 150 0 0 {name=l10 lab=in}
C {lab_pin.sym} 500 180 0 0 {name=l11 lab=mid_up}
C {lab_pin.sym} 500 150 0 0 {name=l12 lab=vdd}
C {nfet.sym} 720 150 0 0 {name=NML1 model=nmos_lvt L=20n nfin=47}
T {47 fins: stacked leg matches the main drive} 700 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 120 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 700 150 0 0 {name=l14 lab=in}
C {lab_pin.sym} 740 180 0 0 {name=l15 lab=mid_down}
C {lab_pin.sym} 740 150 0 0 {name=l16 lab=vss}
C {pfet.sym} 960 150 0 0 {name=NPE1 model=pmos_lvt L=20n nfin=47}
T {47 fins: leg enable, off at half = 1} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 120 0 0 {name=l17 lab=mid_up}
C {lab_pin.sym} 940 150 0 0 {name=l18 lab=half}
C {lab_pin.sym} 980 180 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 150 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1200 150 0 0 {name=NME1 model=nmos_lvt L=20n nfin=47}
T {47 fins: leg enable, off at half = 1} 1180 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 120 0 0 {name=l21 lab=mid_down}
C {lab_pin.sym} 1180 150 0 0 {name=l22 lab=halfb}
C {lab_pin.sym} 1220 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l24 lab=vss}
C {wire_clk.sym} 0 270 0 0 {name=CW1}
C {lab_pin.sym} 0 250 0 0 {name=l25 lab=mid_up}
C {wire_clk.sym} 240 270 0 0 {name=CW2}
C {lab_pin.sym} 240 250 0 0 {name=l26 lab=mid_down}
T {---- Inverter mid to out, split drive ----} 0 370 0 0 0.3 0.3 {}
C {pfet.sym} 0 470 0 0 {name=NP2 model=pmos_lvt L=20n nfin=24}
T {24 fins: drives alone at half speed, P/N sets the race balance} -20 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 440 0 0 {name=l27 lab=out}
C {lab_pin.sym} -20 470 0 0 {name=l28 lab=mid}
C {lab_pin.sym} 20 500 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l30 lab=vdd}
C {nfet.sym} 240 470 0 0 {name=NM2 model=nmos_lvt L=20n nfin=31}
T {31 fins: drives alone at half speed} 220 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 440 0 0 {name=l31 lab=out}
C {lab_pin.sym} 220 470 0 0 {name=l32 lab=mid}
C {lab_pin.sym} 260 500 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 260 470 0 0 {name=l34 lab=vss}
C {pfet.sym} 480 470 0 0 {name=NPL2 model=pmos_lvt L=20n nfin=40}
T {40 fins: stacked leg matches the main drive} 460 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 440 0 0 {name=l35 lab=out}
C {lab_pin.sym} 460 470 0 0 {name=l36 lab=mid}
C {lab_pin.sym} 500 500 0 0 {name=l37 lab=out_up}
C {lab_pin.sym} 500 470 0 0 {name=l38 lab=vdd}
C {nfet.sym} 720 470 0 0 {name=NML2 model=nmos_lvt L=20n nfin=51}
T {51 fins: stacked leg matches the main drive} 700 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 440 0 0 {name=l39 lab=out}
C {lab_pin.sym} 700 470 0 0 {name=l40 lab=mid}
C {lab_pin.sym} 740 500 0 0 {name=l41 lab=out_down}
C {lab_pin.sym} 740 470 0 0 {name=l42 lab=vss}
C {pfet.sym} 960 470 0 0 {name=NPE2 model=pmos_lvt L=20n nfin=40}
T {40 fins: leg enable, off at half = 1} 940 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 440 0 0 {name=l43 lab=out_up}
C {lab_pin.sym} 940 470 0 0 {name=l44 lab=half}
C {lab_pin.sym} 980 500 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 470 0 0 {name=l46 lab=vdd}
C {nfet.sym} 1200 470 0 0 {name=NME2 model=nmos_lvt L=20n nfin=51}
T {51 fins: leg enable, off at half = 1} 1180 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 440 0 0 {name=l47 lab=out_down}
C {lab_pin.sym} 1180 470 0 0 {name=l48 lab=halfb}
C {lab_pin.sym} 1220 500 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 470 0 0 {name=l50 lab=vss}
C {wire_clk.sym} 0 590 0 0 {name=CW3}
C {lab_pin.sym} 0 570 0 0 {name=l51 lab=out_up}
C {wire_clk.sym} 240 590 0 0 {name=CW4}
C {lab_pin.sym} 240 570 0 0 {name=l52 lab=out_down}
T {---- Trim bits 0 to 5, switched gate capacitors on mid ----} 0 690 0 0 0.3 0.3 {}
T {The N gate capacitor loads the upper half of the swing and the P one the lower half. The second} 0 730 0 0 0.2 0.2 {}
T {inverter's 82:64 N:P fins even the two edge races at the T/2 code, and the capacitor ratio (52:48)} 0 760 0 0 0.2 0.2 {}
T {with the switch ratio (3:2 N:P) keeps that balance from ss to ff. An unused bit's node floats} 0 790 0 0 0.2 0.2 {}
T {between its off switch and the capacitor gates, where its level does not matter. The decks' rshunt} 0 820 0 0 0.2 0.2 {}
T {gives it a DC path for the operating point.} 0 850 0 0 0.2 0.2 {}
T {Every bit is switched, because a varactor bit's weight against the switched bits moved by a quarter} 0 880 0 0 0.2 0.2 {}
T {over the corners. Each switch pair has as many fins as its capacitors, so a bit's weight barely} 0 910 0 0 0.2 0.2 {}
T {depends on the edge rate of mid. Each switched node carries its own wire load, so doubled wire shortens the} 0 940 0 0 0.2 0.2 {}
T {carry into bit k by k - 1 wire loads. Bits 0 and 5 are sized to keep every step inside 0 to 3 ps} 0 970 0 0 0.2 0.2 {}
T {over the corners at both wire loads.} 0 1000 0 0 0.2 0.2 {}
C {nfet.sym} 0 1090 0 0 {name=NMS0 model=nmos_lvt L=20n nfin=5}
T {5 fins: switch, 3:2 N:P evens the races} -20 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1060 0 0 {name=l53 lab=mid}
C {lab_pin.sym} -20 1090 0 0 {name=l54 lab=trim0}
C {lab_pin.sym} 20 1120 0 0 {name=l55 lab=mid_trim0}
C {lab_pin.sym} 20 1090 0 0 {name=l56 lab=vss}
C {pfet.sym} 240 1090 0 0 {name=NPS0 model=pmos_lvt L=20n nfin=3}
T {3 fins: switch, 3:2 N:P evens the races} 220 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1060 0 0 {name=l57 lab=mid}
C {lab_pin.sym} 220 1090 0 0 {name=l58 lab=trimb0}
C {lab_pin.sym} 260 1120 0 0 {name=l59 lab=mid_trim0}
C {lab_pin.sym} 260 1090 0 0 {name=l60 lab=vdd}
C {nfet.sym} 480 1090 0 0 {name=NMC0 model=nmos_lvt L=20n nfin=5}
T {5 fins: 1 LSB with wire and switch, N part} 460 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1060 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 460 1090 0 0 {name=l62 lab=mid_trim0}
C {lab_pin.sym} 500 1120 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 500 1090 0 0 {name=l64 lab=vss}
C {pfet.sym} 720 1090 0 0 {name=NPC0 model=pmos_lvt L=20n nfin=5}
T {5 fins: 1 LSB with wire and switch, P part} 700 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1060 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 700 1090 0 0 {name=l66 lab=mid_trim0}
C {lab_pin.sym} 740 1120 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 740 1090 0 0 {name=l68 lab=vdd}
C {wire_clk.sym} 0 1210 0 0 {name=CW5}
C {lab_pin.sym} 0 1190 0 0 {name=l69 lab=mid_trim0}
C {nfet.sym} 0 1310 0 0 {name=NMS1 model=nmos_lvt L=20n nfin=11}
T {11 fins: switch, 3:2 N:P evens the races} -20 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1280 0 0 {name=l70 lab=mid}
C {lab_pin.sym} -20 1310 0 0 {name=l71 lab=trim1}
C {lab_pin.sym} 20 1340 0 0 {name=l72 lab=mid_trim1}
C {lab_pin.sym} 20 1310 0 0 {name=l73 lab=vss}
C {pfet.sym} 240 1310 0 0 {name=NPS1 model=pmos_lvt L=20n nfin=7}
T {7 fins: switch, 3:2 N:P evens the races} 220 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1280 0 0 {name=l74 lab=mid}
C {lab_pin.sym} 220 1310 0 0 {name=l75 lab=trimb1}
C {lab_pin.sym} 260 1340 0 0 {name=l76 lab=mid_trim1}
C {lab_pin.sym} 260 1310 0 0 {name=l77 lab=vdd}
C {nfet.sym} 480 1310 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=10}
T {10 fins: 2 LSB with wire and switch, N part} 460 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1280 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 460 1310 0 0 {name=l79 lab=mid_trim1}
C {lab_pin.sym} 500 1340 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 500 1310 0 0 {name=l81 lab=vss}
C {pfet.sym} 720 1310 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=9}
T {9 fins: 2 LSB with wire and switch, P part} 700 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1280 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 700 1310 0 0 {name=l83 lab=mid_trim1}
C {lab_pin.sym} 740 1340 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 740 1310 0 0 {name=l85 lab=vdd}
C {wire_clk.sym} 0 1430 0 0 {name=CW6}
C {lab_pin.sym} 0 1410 0 0 {name=l86 lab=mid_trim1}
C {nfet.sym} 0 1530 0 0 {name=NMS2 model=nmos_lvt L=20n nfin=24}
T {24 fins: switch, 3:2 N:P evens the races} -20 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1500 0 0 {name=l87 lab=mid}
C {lab_pin.sym} -20 1530 0 0 {name=l88 lab=trim2}
C {lab_pin.sym} 20 1560 0 0 {name=l89 lab=mid_trim2}
C {lab_pin.sym} 20 1530 0 0 {name=l90 lab=vss}
C {pfet.sym} 240 1530 0 0 {name=NPS2 model=pmos_lvt L=20n nfin=16}
T {16 fins: switch, 3:2 N:P evens the races} 220 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1500 0 0 {name=l91 lab=mid}
C {lab_pin.sym} 220 1530 0 0 {name=l92 lab=trimb2}
C {lab_pin.sym} 260 1560 0 0 {name=l93 lab=mid_trim2}
C {lab_pin.sym} 260 1530 0 0 {name=l94 lab=vdd}
C {nfet.sym} 480 1530 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=21}
T {21 fins: 4 LSB with wire and switch, N part} 460 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1500 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 460 1530 0 0 {name=l96 lab=mid_trim2}
C {lab_pin.sym} 500 1560 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 500 1530 0 0 {name=l98 lab=vss}
C {pfet.sym} 720 1530 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=19}
T {19 fins: 4 LSB with wire and switch, P part} 700 1570 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1500 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 700 1530 0 0 {name=l100 lab=mid_trim2}
C {lab_pin.sym} 740 1560 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 740 1530 0 0 {name=l102 lab=vdd}
C {wire_clk.sym} 0 1650 0 0 {name=CW7}
C {lab_pin.sym} 0 1630 0 0 {name=l103 lab=mid_trim2}
C {nfet.sym} 0 1750 0 0 {name=NMS3 model=nmos_lvt L=20n nfin=49}
T {49 fins: switch, 3:2 N:P evens the races} -20 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1720 0 0 {name=l104 lab=mid}
C {lab_pin.sym} -20 1750 0 0 {name=l105 lab=trim3}
C {lab_pin.sym} 20 1780 0 0 {name=l106 lab=mid_trim3}
C {lab_pin.sym} 20 1750 0 0 {name=l107 lab=vss}
C {pfet.sym} 240 1750 0 0 {name=NPS3 model=pmos_lvt L=20n nfin=33}
T {33 fins: switch, 3:2 N:P evens the races} 220 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1720 0 0 {name=l108 lab=mid}
C {lab_pin.sym} 220 1750 0 0 {name=l109 lab=trimb3}
C {lab_pin.sym} 260 1780 0 0 {name=l110 lab=mid_trim3}
C {lab_pin.sym} 260 1750 0 0 {name=l111 lab=vdd}
C {nfet.sym} 480 1750 0 0 {name=NMC3 model=nmos_lvt L=20n nfin=43}
T {43 fins: 8 LSB with wire and switch, N part} 460 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1720 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 460 1750 0 0 {name=l113 lab=mid_trim3}
C {lab_pin.sym} 500 1780 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 500 1750 0 0 {name=l115 lab=vss}
C {pfet.sym} 720 1750 0 0 {name=NPC3 model=pmos_lvt L=20n nfin=40}
T {40 fins: 8 LSB with wire and switch, P part} 700 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1720 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 700 1750 0 0 {name=l117 lab=mid_trim3}
C {lab_pin.sym} 740 1780 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 740 1750 0 0 {name=l119 lab=vdd}
C {wire_clk.sym} 0 1870 0 0 {name=CW8}
C {lab_pin.sym} 0 1850 0 0 {name=l120 lab=mid_trim3}
C {nfet.sym} 0 1970 0 0 {name=NMS4 model=nmos_lvt L=20n nfin=101}
T {101 fins: switch, 3:2 N:P evens the races} -20 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1940 0 0 {name=l121 lab=mid}
C {lab_pin.sym} -20 1970 0 0 {name=l122 lab=trim4}
C {lab_pin.sym} 20 2000 0 0 {name=l123 lab=mid_trim4}
C {lab_pin.sym} 20 1970 0 0 {name=l124 lab=vss}
C {pfet.sym} 240 1970 0 0 {name=NPS4 model=pmos_lvt L=20n nfin=67}
T {67 fins: switch, 3:2 N:P evens the races} 220 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1940 0 0 {name=l125 lab=mid}
C {lab_pin.sym} 220 1970 0 0 {name=l126 lab=trimb4}
C {lab_pin.sym} 260 2000 0 0 {name=l127 lab=mid_trim4}
C {lab_pin.sym} 260 1970 0 0 {name=l128 lab=vdd}
C {nfet.sym} 480 1970 0 0 {name=NMC4 model=nmos_lvt L=20n nfin=87}
T {87 fins: 16 LSB with wire and switch, N part} 460 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1940 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 460 1970 0 0 {name=l130 lab=mid_trim4}
C {lab_pin.sym} 500 2000 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 500 1970 0 0 {name=l132 lab=vss}
C {pfet.sym} 720 1970 0 0 {name=NPC4 model=pmos_lvt L=20n nfin=81}
T {81 fins: 16 LSB with wire and switch, P part} 700 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1940 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 700 1970 0 0 {name=l134 lab=mid_trim4}
C {lab_pin.sym} 740 2000 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 740 1970 0 0 {name=l136 lab=vdd}
C {wire_clk.sym} 0 2090 0 0 {name=CW9}
C {lab_pin.sym} 0 2070 0 0 {name=l137 lab=mid_trim4}
C {nfet.sym} 0 2190 0 0 {name=NMS5 model=nmos_lvt L=20n nfin=204}
T {204 fins: switch, 3:2 N:P evens the races} -20 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2160 0 0 {name=l138 lab=mid}
C {lab_pin.sym} -20 2190 0 0 {name=l139 lab=trim5}
C {lab_pin.sym} 20 2220 0 0 {name=l140 lab=mid_trim5}
C {lab_pin.sym} 20 2190 0 0 {name=l141 lab=vss}
C {pfet.sym} 240 2190 0 0 {name=NPS5 model=pmos_lvt L=20n nfin=136}
T {136 fins: switch, 3:2 N:P evens the races} 220 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 2160 0 0 {name=l142 lab=mid}
C {lab_pin.sym} 220 2190 0 0 {name=l143 lab=trimb5}
C {lab_pin.sym} 260 2220 0 0 {name=l144 lab=mid_trim5}
C {lab_pin.sym} 260 2190 0 0 {name=l145 lab=vdd}
C {nfet.sym} 480 2190 0 0 {name=NMC5 model=nmos_lvt L=20n nfin=175}
T {175 fins: 32 LSB with wire and switch, N part} 460 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2160 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 460 2190 0 0 {name=l147 lab=mid_trim5}
C {lab_pin.sym} 500 2220 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 500 2190 0 0 {name=l149 lab=vss}
C {pfet.sym} 720 2190 0 0 {name=NPC5 model=pmos_lvt L=20n nfin=164}
T {164 fins: 32 LSB with wire and switch, P part} 700 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2160 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 700 2190 0 0 {name=l151 lab=mid_trim5}
C {lab_pin.sym} 740 2220 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 740 2190 0 0 {name=l153 lab=vdd}
C {wire_clk.sym} 0 2310 0 0 {name=CW10}
C {lab_pin.sym} 0 2290 0 0 {name=l154 lab=mid_trim5}
