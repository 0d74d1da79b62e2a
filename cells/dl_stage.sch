v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -620 2400 -620 {}
T {dl_stage.sch    delay stage, switched-capacitor trim, split drive} -300 -600 0 0 0.4 0.4 {}
L 4 -300 -540 2400 -540 {}
T {Ports} -300 -500 0 0 0.3 0.3 {}
L 4 -300 -465 200 -465 {}
C {ipin.sym} -300 -430 0 0 {name=p1 lab=in}
C {opin.sym} -300 -400 0 0 {name=p2 lab=out}
C {opin.sym} -300 -370 0 0 {name=p3 lab=mid}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=half}
C {ipin.sym} -300 -310 0 0 {name=p5 lab=halfb}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=trim0}
C {ipin.sym} -300 -250 0 0 {name=p7 lab=trim1}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=trim2}
C {ipin.sym} -300 -190 0 0 {name=p9 lab=trim3}
C {ipin.sym} -300 -160 0 0 {name=p10 lab=trim4}
C {ipin.sym} -150 -430 0 0 {name=p11 lab=trim5}
C {ipin.sym} -150 -400 0 0 {name=p12 lab=trimb0}
C {ipin.sym} -150 -370 0 0 {name=p13 lab=trimb1}
C {ipin.sym} -150 -340 0 0 {name=p14 lab=trimb2}
C {ipin.sym} -150 -310 0 0 {name=p15 lab=trimb3}
C {ipin.sym} -150 -280 0 0 {name=p16 lab=trimb4}
C {ipin.sym} -150 -250 0 0 {name=p17 lab=trimb5}
C {iopin.sym} -150 -220 0 0 {name=p18 lab=vdd}
C {iopin.sym} -150 -190 0 0 {name=p19 lab=vss}
T {Notes} 100 -500 0 0 0.3 0.3 {}
L 4 100 -465 1500 -465 {}
T {Code and mode complements come from delay_line, once for the nine stages. Half speed turns off one leg of each
inverter, which halves every current and so doubles the delay at every code. The trim load sits on mid only, where
both edges pass. Each inverter keeps its own leg enables. Legs of both inverters on one enable pair join mid to out
through the idle rail at half speed, which cut the delay ratio to 1.7.} 100 -450 0 0 0.2 0.2 {}
T {Inverter in to mid, split drive} -150 -150 0 0 0.3 0.3 {}
L 4 -150 -115 500 -115 {}
C {pfet.sym} 0 90 2 1 {name=NP1 model=pmos_lvt L=20n nfin=27}
T {27 fins: drives alone at half speed, P/N sets the race balance} -130 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=vdd}
C {nfet.sym} 0 180 0 0 {name=NM1 model=nmos_lvt L=20n nfin=28}
T {28 fins: drives alone at half speed} -130 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 0 1 {name=l2 lab=vss}
C {pfet.sym} 250 0 2 1 {name=NPE1 model=pmos_lvt L=20n nfin=47}
T {47 fins: leg enable, off at half = 1} 295 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 0 0 1 {name=l3 lab=vdd}
C {pfet.sym} 250 90 2 1 {name=NPL1 model=pmos_lvt L=20n nfin=47}
T {47 fins: stacked leg matches the main drive} 295 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 90 0 1 {name=l4 lab=vdd}
C {nfet.sym} 250 180 0 0 {name=NML1 model=nmos_lvt L=20n nfin=47}
T {47 fins: stacked leg matches the main drive} 295 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 180 0 1 {name=l5 lab=vss}
C {nfet.sym} 250 270 0 0 {name=NME1 model=nmos_lvt L=20n nfin=47}
T {47 fins: leg enable, off at half = 1} 295 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 270 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 270 300 0 1 {name=l10 lab=vss}
N 20 120 20 150 {}
N 270 30 270 60 {}
N 270 120 270 150 {}
N 270 210 270 240 {}
N 20 135 270 135 {}
N -60 90 -20 90 {}
N -60 90 -60 240 {}
N -60 240 190 240 {}
N 190 240 190 90 {}
N 190 90 230 90 {}
N -60 180 -20 180 {}
N 190 180 230 180 {}
N 230 0 200 0 {}
C {lab_pin.sym} 200 0 0 0 {name=l11 lab=half}
N 230 270 200 270 {}
C {lab_pin.sym} 200 270 0 0 {name=l12 lab=halfb}
N 270 45 330 45 {}
C {wire_clk.sym} 330 65 0 0 {name=CW1}
N 270 225 330 225 {}
C {wire_clk.sym} 330 245 0 0 {name=CW2}
C {lab_wire.sym} 300 45 0 0 {name=l13 sig_type=std_logic lab=mid_up}
C {lab_wire.sym} 300 225 0 0 {name=l14 sig_type=std_logic lab=mid_down}
T {Inverter mid to out, split drive} 750 -150 0 0 0.3 0.3 {}
L 4 750 -115 1400 -115 {}
C {pfet.sym} 900 90 2 1 {name=NP2 model=pmos_lvt L=20n nfin=25}
T {25 fins: drives alone at half speed, P/N sets the race balance} 770 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 90 0 1 {name=l15 lab=vdd}
C {nfet.sym} 900 180 0 0 {name=NM2 model=nmos_lvt L=20n nfin=31}
T {31 fins: drives alone at half speed} 770 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 180 0 1 {name=l16 lab=vss}
C {pfet.sym} 1150 0 2 1 {name=NPE2 model=pmos_lvt L=20n nfin=40}
T {40 fins: leg enable, off at half = 1} 1195 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 0 0 1 {name=l17 lab=vdd}
C {pfet.sym} 1150 90 2 1 {name=NPL2 model=pmos_lvt L=20n nfin=40}
T {40 fins: stacked leg matches the main drive} 1195 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 90 0 1 {name=l18 lab=vdd}
C {nfet.sym} 1150 180 0 0 {name=NML2 model=nmos_lvt L=20n nfin=51}
T {51 fins: stacked leg matches the main drive} 1195 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 180 0 1 {name=l19 lab=vss}
C {nfet.sym} 1150 270 0 0 {name=NME2 model=nmos_lvt L=20n nfin=51}
T {51 fins: leg enable, off at half = 1} 1195 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 270 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 920 60 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 210 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1170 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1170 300 0 1 {name=l24 lab=vss}
N 920 120 920 150 {}
N 1170 30 1170 60 {}
N 1170 120 1170 150 {}
N 1170 210 1170 240 {}
N 920 135 1170 135 {}
N 840 90 880 90 {}
N 840 90 840 240 {}
N 840 240 1090 240 {}
N 1090 240 1090 90 {}
N 1090 90 1130 90 {}
N 840 180 880 180 {}
N 1090 180 1130 180 {}
N 1130 0 1100 0 {}
C {lab_pin.sym} 1100 0 0 0 {name=l25 lab=half}
N 1130 270 1100 270 {}
C {lab_pin.sym} 1100 270 0 0 {name=l26 lab=halfb}
N 1170 45 1230 45 {}
C {wire_clk.sym} 1230 65 0 0 {name=CW3}
N 1170 225 1230 225 {}
C {wire_clk.sym} 1230 245 0 0 {name=CW4}
C {lab_wire.sym} 1200 45 0 0 {name=l27 sig_type=std_logic lab=out_up}
C {lab_wire.sym} 1200 225 0 0 {name=l28 sig_type=std_logic lab=out_down}
N -120 165 -60 165 {}
C {lab_pin.sym} -120 165 0 0 {name=l29 lab=in}
N 270 135 640 135 {}
N 640 135 640 165 {}
N 640 165 840 165 {}
N 1170 135 1300 135 {}
C {lab_pin.sym} 1300 135 0 1 {name=l30 lab=out}
N 500 135 500 60 {}
C {lab_pin.sym} 500 60 0 1 {name=l31 lab=mid}
T {Trim bits 0 to 5, switched gate capacitors on mid} -150 370 0 0 0.3 0.3 {}
L 4 -150 405 2050 405 {}
T {The N gate capacitor loads the upper half of the swing and the P one the lower half. The second inverter's 82:65 N:P fins even the
two edge races at the T/2 code, and the capacitor ratio (52:48) with the switch ratio (3:2 N:P) keeps that balance from ss to ff.
An unused bit's node floats between its off switch and the capacitor gates, where its level does not matter. The decks' rshunt
gives it a DC path for the operating point. Every bit is switched, because a varactor bit's weight against the switched bits moved
by a quarter over the corners. Each switch pair has a third of its capacitors' fins, because the switches' junctions and overlap
load mid at every code. Larger switches add more to mid at code 0 than to a bit's weight, and smaller ones leave the bits
convex in the code. Each switched node carries its own wire load, so doubled wire shortens the carry into bit k by k - 1 wire loads. Bits
0 and 5 are sized to keep every step inside 0 to 3 ps over the corners at both wire loads.} -150 410 0 0 0.2 0.2 {}
N 500 135 500 640 {}
N 150 640 2050 640 {}
C {nfet.sym} 100 720 0 0 {name=NMS0 model=nmos_lvt L=20n nfin=2}
T {2 fins: smallest switch, about a third of its capacitor} -50 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 720 0 1 {name=l32 lab=vss}
C {pfet.sym} 200 720 0 1 {name=NPS0 model=pmos_lvt L=20n nfin=1}
T {1 fin: smallest switch} 250 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 720 0 0 {name=l33 lab=vdd}
N 120 690 180 690 {}
N 150 690 150 640 {}
N 120 750 180 750 {}
N 150 750 150 980 {}
N 150 980 170 980 {}
N 150 870 170 870 {}
N 80 720 50 720 {}
C {lab_pin.sym} 50 720 0 0 {name=l34 lab=trim0}
N 220 720 250 720 {}
C {lab_pin.sym} 250 720 0 1 {name=l35 lab=trimb0}
C {nfet.sym} 190 870 0 0 {name=NMC0 model=nmos_lvt L=20n nfin=9}
T {9 fins: 1 LSB with wire and switch, N part} 235 865 0 0 0.2 0.2 {}
C {pfet.sym} 190 980 2 1 {name=NPC0 model=pmos_lvt L=20n nfin=9}
T {9 fins: 1 LSB with wire and switch, P part} 235 975 0 0 0.2 0.2 {}
N 210 840 210 900 {}
C {lab_pin.sym} 210 900 0 1 {name=l36 lab=vss}
N 210 950 210 1010 {}
C {lab_pin.sym} 210 1010 0 1 {name=l37 lab=vdd}
N 150 800 100 800 {}
C {wire_clk.sym} 100 820 0 0 {name=CW5}
C {lab_wire.sym} 150 820 0 0 {name=l38 sig_type=std_logic lab=mid_trim0}
C {nfet.sym} 480 720 0 0 {name=NMS1 model=nmos_lvt L=20n nfin=4}
T {4 fins: switch, a third of its capacitor, 3:2 N:P} 330 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 720 0 1 {name=l39 lab=vss}
C {pfet.sym} 580 720 0 1 {name=NPS1 model=pmos_lvt L=20n nfin=3}
T {3 fins: switch, a third of its capacitor, 3:2 N:P} 630 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 720 0 0 {name=l40 lab=vdd}
N 500 690 560 690 {}
N 530 690 530 640 {}
N 500 750 560 750 {}
N 530 750 530 980 {}
N 530 980 550 980 {}
N 530 870 550 870 {}
N 460 720 430 720 {}
C {lab_pin.sym} 430 720 0 0 {name=l41 lab=trim1}
N 600 720 630 720 {}
C {lab_pin.sym} 630 720 0 1 {name=l42 lab=trimb1}
C {nfet.sym} 570 870 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=18}
T {18 fins: 2 LSB with wire and switch, N part} 615 865 0 0 0.2 0.2 {}
C {pfet.sym} 570 980 2 1 {name=NPC1 model=pmos_lvt L=20n nfin=16}
T {16 fins: 2 LSB with wire and switch, P part} 615 975 0 0 0.2 0.2 {}
N 590 840 590 900 {}
C {lab_pin.sym} 590 900 0 1 {name=l43 lab=vss}
N 590 950 590 1010 {}
C {lab_pin.sym} 590 1010 0 1 {name=l44 lab=vdd}
N 530 800 480 800 {}
C {wire_clk.sym} 480 820 0 0 {name=CW6}
C {lab_wire.sym} 530 820 0 0 {name=l45 sig_type=std_logic lab=mid_trim1}
C {nfet.sym} 860 720 0 0 {name=NMS2 model=nmos_lvt L=20n nfin=8}
T {8 fins: switch, a third of its capacitor, 3:2 N:P} 710 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 720 0 1 {name=l46 lab=vss}
C {pfet.sym} 960 720 0 1 {name=NPS2 model=pmos_lvt L=20n nfin=5}
T {5 fins: switch, a third of its capacitor, 3:2 N:P} 1010 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 720 0 0 {name=l47 lab=vdd}
N 880 690 940 690 {}
N 910 690 910 640 {}
N 880 750 940 750 {}
N 910 750 910 980 {}
N 910 980 930 980 {}
N 910 870 930 870 {}
N 840 720 810 720 {}
C {lab_pin.sym} 810 720 0 0 {name=l48 lab=trim2}
N 980 720 1010 720 {}
C {lab_pin.sym} 1010 720 0 1 {name=l49 lab=trimb2}
C {nfet.sym} 950 870 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=38}
T {38 fins: 4 LSB with wire and switch, N part} 995 865 0 0 0.2 0.2 {}
C {pfet.sym} 950 980 2 1 {name=NPC2 model=pmos_lvt L=20n nfin=34}
T {34 fins: 4 LSB with wire and switch, P part} 995 975 0 0 0.2 0.2 {}
N 970 840 970 900 {}
C {lab_pin.sym} 970 900 0 1 {name=l50 lab=vss}
N 970 950 970 1010 {}
C {lab_pin.sym} 970 1010 0 1 {name=l51 lab=vdd}
N 910 800 860 800 {}
C {wire_clk.sym} 860 820 0 0 {name=CW7}
C {lab_wire.sym} 910 820 0 0 {name=l52 sig_type=std_logic lab=mid_trim2}
C {nfet.sym} 1240 720 0 0 {name=NMS3 model=nmos_lvt L=20n nfin=16}
T {16 fins: switch, a third of its capacitor, 3:2 N:P} 1090 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 720 0 1 {name=l53 lab=vss}
C {pfet.sym} 1340 720 0 1 {name=NPS3 model=pmos_lvt L=20n nfin=11}
T {11 fins: switch, a third of its capacitor, 3:2 N:P} 1390 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 720 0 0 {name=l54 lab=vdd}
N 1260 690 1320 690 {}
N 1290 690 1290 640 {}
N 1260 750 1320 750 {}
N 1290 750 1290 980 {}
N 1290 980 1310 980 {}
N 1290 870 1310 870 {}
N 1220 720 1190 720 {}
C {lab_pin.sym} 1190 720 0 0 {name=l55 lab=trim3}
N 1360 720 1390 720 {}
C {lab_pin.sym} 1390 720 0 1 {name=l56 lab=trimb3}
C {nfet.sym} 1330 870 0 0 {name=NMC3 model=nmos_lvt L=20n nfin=77}
T {77 fins: 8 LSB with wire and switch, N part} 1375 865 0 0 0.2 0.2 {}
C {pfet.sym} 1330 980 2 1 {name=NPC3 model=pmos_lvt L=20n nfin=72}
T {72 fins: 8 LSB with wire and switch, P part} 1375 975 0 0 0.2 0.2 {}
N 1350 840 1350 900 {}
C {lab_pin.sym} 1350 900 0 1 {name=l57 lab=vss}
N 1350 950 1350 1010 {}
C {lab_pin.sym} 1350 1010 0 1 {name=l58 lab=vdd}
N 1290 800 1240 800 {}
C {wire_clk.sym} 1240 820 0 0 {name=CW8}
C {lab_wire.sym} 1290 820 0 0 {name=l59 sig_type=std_logic lab=mid_trim3}
C {nfet.sym} 1620 720 0 0 {name=NMS4 model=nmos_lvt L=20n nfin=34}
T {34 fins: switch, a third of its capacitor, 3:2 N:P} 1470 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 720 0 1 {name=l60 lab=vss}
C {pfet.sym} 1720 720 0 1 {name=NPS4 model=pmos_lvt L=20n nfin=22}
T {22 fins: switch, a third of its capacitor, 3:2 N:P} 1770 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 720 0 0 {name=l61 lab=vdd}
N 1640 690 1700 690 {}
N 1670 690 1670 640 {}
N 1640 750 1700 750 {}
N 1670 750 1670 980 {}
N 1670 980 1690 980 {}
N 1670 870 1690 870 {}
N 1600 720 1570 720 {}
C {lab_pin.sym} 1570 720 0 0 {name=l62 lab=trim4}
N 1740 720 1770 720 {}
C {lab_pin.sym} 1770 720 0 1 {name=l63 lab=trimb4}
C {nfet.sym} 1710 870 0 0 {name=NMC4 model=nmos_lvt L=20n nfin=152}
T {152 fins: 16 LSB with wire and switch, N part} 1755 865 0 0 0.2 0.2 {}
C {pfet.sym} 1710 980 2 1 {name=NPC4 model=pmos_lvt L=20n nfin=141}
T {141 fins: 16 LSB with wire and switch, P part} 1755 975 0 0 0.2 0.2 {}
N 1730 840 1730 900 {}
C {lab_pin.sym} 1730 900 0 1 {name=l64 lab=vss}
N 1730 950 1730 1010 {}
C {lab_pin.sym} 1730 1010 0 1 {name=l65 lab=vdd}
N 1670 800 1620 800 {}
C {wire_clk.sym} 1620 820 0 0 {name=CW9}
C {lab_wire.sym} 1670 820 0 0 {name=l66 sig_type=std_logic lab=mid_trim4}
C {nfet.sym} 2000 720 0 0 {name=NMS5 model=nmos_lvt L=20n nfin=68}
T {68 fins: switch, a third of its capacitor, 3:2 N:P} 1850 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 720 0 1 {name=l67 lab=vss}
C {pfet.sym} 2100 720 0 1 {name=NPS5 model=pmos_lvt L=20n nfin=45}
T {45 fins: switch, a third of its capacitor, 3:2 N:P} 2150 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 720 0 0 {name=l68 lab=vdd}
N 2020 690 2080 690 {}
N 2050 690 2050 640 {}
N 2020 750 2080 750 {}
N 2050 750 2050 980 {}
N 2050 980 2070 980 {}
N 2050 870 2070 870 {}
N 1980 720 1950 720 {}
C {lab_pin.sym} 1950 720 0 0 {name=l69 lab=trim5}
N 2120 720 2150 720 {}
C {lab_pin.sym} 2150 720 0 1 {name=l70 lab=trimb5}
C {nfet.sym} 2090 870 0 0 {name=NMC5 model=nmos_lvt L=20n nfin=304}
T {304 fins: 32 LSB with wire and switch, N part} 2135 865 0 0 0.2 0.2 {}
C {pfet.sym} 2090 980 2 1 {name=NPC5 model=pmos_lvt L=20n nfin=285}
T {285 fins: 32 LSB with wire and switch, P part} 2135 975 0 0 0.2 0.2 {}
N 2110 840 2110 900 {}
C {lab_pin.sym} 2110 900 0 1 {name=l71 lab=vss}
N 2110 950 2110 1010 {}
C {lab_pin.sym} 2110 1010 0 1 {name=l72 lab=vdd}
N 2050 800 2000 800 {}
C {wire_clk.sym} 2000 820 0 0 {name=CW10}
C {lab_wire.sym} 2050 820 0 0 {name=l73 sig_type=std_logic lab=mid_trim5}
