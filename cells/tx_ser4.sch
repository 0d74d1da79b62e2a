v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -530 1000 -530 {}
T {tx_ser4.sch    4:1 serialiser on quarter-rate phases} -200 -520 0 0 0.4 0.4 {}
L 4 -200 -480 1000 -480 {}
T {Ports} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -380 0 0 {name=p1 lab=d0}
C {ipin.sym} -200 -350 0 0 {name=p2 lab=d1}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=d2}
C {ipin.sym} -200 -290 0 0 {name=p4 lab=d3}
C {ipin.sym} -200 -260 0 0 {name=p5 lab=ph0}
C {ipin.sym} -200 -230 0 0 {name=p6 lab=ph90}
C {ipin.sym} -200 -200 0 0 {name=p7 lab=ph180}
C {ipin.sym} -200 -170 0 0 {name=p8 lab=ph270}
C {opin.sym} 200 -380 0 0 {name=p9 lab=out}
C {iopin.sym} 200 -350 0 0 {name=p10 lab=vdd}
C {iopin.sym} 200 -320 0 0 {name=p11 lab=vss}
T {Window 0 (ph0 high, ph90 low)} -100 -100 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 70 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=up0_clock}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph90}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=NP2 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 70 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=up0_data}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ph180}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=up0_clock}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=NP3 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 70 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=merge}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=d0}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=up0_data}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=NM1 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 70 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=merge}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=d0}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=down0_data}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
C {nfet.sym} 0 800 0 0 {name=NM2 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 70 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=down0_data}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ph0}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=down0_clock}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vss}
C {nfet.sym} 0 1000 0 0 {name=NM3 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 70 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=down0_clock}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=ph270}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vss}
T {Window 1 (ph90 high, ph180 low)} 300 -100 0 0 0.3 0.3 {}
C {pfet.sym} 400 0 0 0 {name=NP4 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 470 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=up1_clock}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=ph180}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=NP5 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 470 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=up1_data}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=ph270}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=up1_clock}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=NP6 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 470 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l33 lab=merge}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=up1_data}
C {lab_pin.sym} 420 400 0 0 {name=l36 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=NM4 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 470 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=merge}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=down1_data}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vss}
C {nfet.sym} 400 800 0 0 {name=NM5 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 470 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 0 {name=l41 lab=down1_data}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=ph90}
C {lab_pin.sym} 420 830 0 0 {name=l43 lab=down1_clock}
C {lab_pin.sym} 420 800 0 0 {name=l44 lab=vss}
C {nfet.sym} 400 1000 0 0 {name=NM6 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 470 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 970 0 0 {name=l45 lab=down1_clock}
C {lab_pin.sym} 380 1000 0 0 {name=l46 lab=ph0}
C {lab_pin.sym} 420 1030 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l48 lab=vss}
T {Window 2 (ph180 high, ph270 low)} 700 -100 0 0 0.3 0.3 {}
C {pfet.sym} 800 0 0 0 {name=NP7 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 870 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=up2_clock}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=ph270}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=NP8 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 870 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l53 lab=up2_data}
C {lab_pin.sym} 780 200 0 0 {name=l54 lab=ph0}
C {lab_pin.sym} 820 230 0 0 {name=l55 lab=up2_clock}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=NP9 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 870 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=merge}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=d2}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=up2_data}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=NM7 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 870 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l61 lab=merge}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=d2}
C {lab_pin.sym} 820 630 0 0 {name=l63 lab=down2_data}
C {lab_pin.sym} 820 600 0 0 {name=l64 lab=vss}
C {nfet.sym} 800 800 0 0 {name=NM8 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 870 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 0 {name=l65 lab=down2_data}
C {lab_pin.sym} 780 800 0 0 {name=l66 lab=ph180}
C {lab_pin.sym} 820 830 0 0 {name=l67 lab=down2_clock}
C {lab_pin.sym} 820 800 0 0 {name=l68 lab=vss}
C {nfet.sym} 800 1000 0 0 {name=NM9 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 870 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 970 0 0 {name=l69 lab=down2_clock}
C {lab_pin.sym} 780 1000 0 0 {name=l70 lab=ph90}
C {lab_pin.sym} 820 1030 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l72 lab=vss}
T {Window 3 (ph270 high, ph0 low)} 1100 -100 0 0 0.3 0.3 {}
C {pfet.sym} 1200 0 0 0 {name=NP10 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 1270 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 lab=up3_clock}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=ph0}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=NP11 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 1270 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 0 {name=l77 lab=up3_data}
C {lab_pin.sym} 1180 200 0 0 {name=l78 lab=ph90}
C {lab_pin.sym} 1220 230 0 0 {name=l79 lab=up3_clock}
C {lab_pin.sym} 1220 200 0 0 {name=l80 lab=vdd}
C {pfet.sym} 1200 400 0 0 {name=NP12 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 1270 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=merge}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=d3}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=up3_data}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=NM10 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 1270 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=merge}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=d3}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=down3_data}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
C {nfet.sym} 1200 800 0 0 {name=NM11 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 1270 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 0 {name=l89 lab=down3_data}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=ph270}
C {lab_pin.sym} 1220 830 0 0 {name=l91 lab=down3_clock}
C {lab_pin.sym} 1220 800 0 0 {name=l92 lab=vss}
C {nfet.sym} 1200 1000 0 0 {name=NM12 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 1270 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 0 {name=l93 lab=down3_clock}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=ph180}
C {lab_pin.sym} 1220 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=vss}
T {Output and keeper} 1500 -100 0 0 0.3 0.3 {}
C {pfet.sym} 1600 0 0 0 {name=NP13 model=pmos_lvt L=20n nfin=10}
T {10 fins: squares slow merge edge} 1670 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l97 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l98 lab=merge}
C {lab_pin.sym} 1620 30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l100 lab=vdd}
C {nfet.sym} 1600 200 0 0 {name=NM13 model=nmos_lvt L=20n nfin=6}
T {6 fins: drives tx_sst input} 1670 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 170 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1580 200 0 0 {name=l102 lab=merge}
C {lab_pin.sym} 1620 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l104 lab=vss}
C {pfet.sym} 1600 400 0 0 {name=NP14 model=pmos_lvt L=20n nfin=1}
T {1 fin: weak keeper} 1670 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 0 {name=l105 lab=merge}
C {lab_pin.sym} 1580 400 0 0 {name=l106 lab=out}
C {lab_pin.sym} 1620 430 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1600 600 0 0 {name=NM14 model=nmos_lvt L=20n nfin=1}
T {1 fin: weak keeper} 1670 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l109 lab=merge}
C {lab_pin.sym} 1580 600 0 0 {name=l110 lab=out}
C {lab_pin.sym} 1620 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l112 lab=vss}
T {Wire loads} 1500 800 0 0 0.3 0.3 {}
C {wire.sym} 1600 900 0 0 {name=CW1}
C {lab_pin.sym} 1600 880 0 0 {name=l113 lab=merge}
C {wire.sym} 1700 900 0 0 {name=CW2}
C {lab_pin.sym} 1700 880 0 0 {name=l114 lab=up0_data}
C {wire.sym} 1800 900 0 0 {name=CW3}
C {lab_pin.sym} 1800 880 0 0 {name=l115 lab=up0_clock}
C {wire.sym} 1900 900 0 0 {name=CW4}
C {lab_pin.sym} 1900 880 0 0 {name=l116 lab=down0_clock}
C {wire.sym} 2000 900 0 0 {name=CW5}
C {lab_pin.sym} 2000 880 0 0 {name=l117 lab=down0_data}
C {wire.sym} 1700 1000 0 0 {name=CW6}
C {lab_pin.sym} 1700 980 0 0 {name=l118 lab=up1_data}
C {wire.sym} 1800 1000 0 0 {name=CW7}
C {lab_pin.sym} 1800 980 0 0 {name=l119 lab=up1_clock}
C {wire.sym} 1900 1000 0 0 {name=CW8}
C {lab_pin.sym} 1900 980 0 0 {name=l120 lab=down1_clock}
C {wire.sym} 2000 1000 0 0 {name=CW9}
C {lab_pin.sym} 2000 980 0 0 {name=l121 lab=down1_data}
C {wire.sym} 1700 1100 0 0 {name=CW10}
C {lab_pin.sym} 1700 1080 0 0 {name=l122 lab=up2_data}
C {wire.sym} 1800 1100 0 0 {name=CW11}
C {lab_pin.sym} 1800 1080 0 0 {name=l123 lab=up2_clock}
C {wire.sym} 1900 1100 0 0 {name=CW12}
C {lab_pin.sym} 1900 1080 0 0 {name=l124 lab=down2_clock}
C {wire.sym} 2000 1100 0 0 {name=CW13}
C {lab_pin.sym} 2000 1080 0 0 {name=l125 lab=down2_data}
C {wire.sym} 1700 1200 0 0 {name=CW14}
C {lab_pin.sym} 1700 1180 0 0 {name=l126 lab=up3_data}
C {wire.sym} 1800 1200 0 0 {name=CW15}
C {lab_pin.sym} 1800 1180 0 0 {name=l127 lab=up3_clock}
C {wire.sym} 1900 1200 0 0 {name=CW16}
C {lab_pin.sym} 1900 1180 0 0 {name=l128 lab=down3_clock}
C {wire.sym} 2000 1200 0 0 {name=CW17}
C {lab_pin.sym} 2000 1180 0 0 {name=l129 lab=down3_data}
