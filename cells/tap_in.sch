v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tap_in.sch    tap splitters and polarity leaves of one tap_mux
------------------------------------------------} -400 -800 0 0 0.3 0.3 {}
C {ipin.sym} -400 -650 0 0 {name=p1 lab=t0}
C {ipin.sym} -400 -620 0 0 {name=p2 lab=t1}
C {ipin.sym} -400 -590 0 0 {name=p3 lab=t2}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=t3}
C {ipin.sym} -400 -530 0 0 {name=p5 lab=t4}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=t5}
C {ipin.sym} -400 -470 0 0 {name=p7 lab=t6}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=t7}
C {ipin.sym} -400 -410 0 0 {name=p9 lab=select3}
C {ipin.sym} -400 -380 0 0 {name=p10 lab=select_n3}
C {opin.sym} -400 -350 0 0 {name=p11 lab=leaf0}
C {opin.sym} -400 -320 0 0 {name=p12 lab=leaf1}
C {opin.sym} -400 -290 0 0 {name=p13 lab=leaf2}
C {opin.sym} -400 -260 0 0 {name=p14 lab=leaf3}
C {opin.sym} -400 -230 0 0 {name=p15 lab=leaf4}
C {opin.sym} -400 -200 0 0 {name=p16 lab=leaf5}
C {opin.sym} -400 -170 0 0 {name=p17 lab=leaf6}
C {opin.sym} -400 -140 0 0 {name=p18 lab=leaf7}
C {iopin.sym} -400 -110 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p20 lab=vss}
T {Tap splitters} -40 -130 0 0 0.3 0.3 {}
T {The pass gate matches the inverter, so both polarities of a tap leave together.} -40 -90 0 0 0.15 0.15 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=comp0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=t0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 110 0 0 {name=NM1 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=comp0}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=t0}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=vss}
C {nfet.sym} 0 220 0 0 {name=NM2 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=true0}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=t0}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
C {pfet.sym} 0 330 0 0 {name=NP2 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 60 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 300 0 1 {name=l13 lab=true0}
C {lab_pin.sym} -20 330 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l15 lab=t0}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=vdd}
C {pfet.sym} 0 440 0 0 {name=NP3 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=comp1}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=t1}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 550 0 0 {name=NM3 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 60 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=comp1}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
C {nfet.sym} 0 660 0 0 {name=NM4 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 60 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=true1}
C {lab_pin.sym} -20 660 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=t1}
C {lab_pin.sym} 20 660 0 1 {name=l28 lab=vss}
C {pfet.sym} 0 770 0 0 {name=NP4 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 60 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 740 0 1 {name=l29 lab=true1}
C {lab_pin.sym} -20 770 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l31 lab=t1}
C {lab_pin.sym} 20 770 0 1 {name=l32 lab=vdd}
C {pfet.sym} 0 880 0 0 {name=NP5 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 60 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l33 lab=comp2}
C {lab_pin.sym} -20 880 0 0 {name=l34 lab=t2}
C {lab_pin.sym} 20 910 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l36 lab=vdd}
C {nfet.sym} 0 990 0 0 {name=NM5 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 60 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 960 0 1 {name=l37 lab=comp2}
C {lab_pin.sym} -20 990 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 20 1020 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 990 0 1 {name=l40 lab=vss}
C {nfet.sym} 0 1100 0 0 {name=NM6 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 60 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l41 lab=true2}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l43 lab=t2}
C {lab_pin.sym} 20 1100 0 1 {name=l44 lab=vss}
C {pfet.sym} 0 1210 0 0 {name=NP6 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 60 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1180 0 1 {name=l45 lab=true2}
C {lab_pin.sym} -20 1210 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 20 1240 0 1 {name=l47 lab=t2}
C {lab_pin.sym} 20 1210 0 1 {name=l48 lab=vdd}
C {pfet.sym} 680 0 0 0 {name=NP7 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 740 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 1 {name=l49 lab=comp3}
C {lab_pin.sym} 660 0 0 0 {name=l50 lab=t3}
C {lab_pin.sym} 700 30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l52 lab=vdd}
C {nfet.sym} 680 110 0 0 {name=NM7 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 740 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 80 0 1 {name=l53 lab=comp3}
C {lab_pin.sym} 660 110 0 0 {name=l54 lab=t3}
C {lab_pin.sym} 700 140 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 700 110 0 1 {name=l56 lab=vss}
C {nfet.sym} 680 220 0 0 {name=NM8 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 740 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 190 0 1 {name=l57 lab=true3}
C {lab_pin.sym} 660 220 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 700 250 0 1 {name=l59 lab=t3}
C {lab_pin.sym} 700 220 0 1 {name=l60 lab=vss}
C {pfet.sym} 680 330 0 0 {name=NP8 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 740 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 300 0 1 {name=l61 lab=true3}
C {lab_pin.sym} 660 330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 700 360 0 1 {name=l63 lab=t3}
C {lab_pin.sym} 700 330 0 1 {name=l64 lab=vdd}
C {pfet.sym} 680 440 0 0 {name=NP9 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 740 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 410 0 1 {name=l65 lab=comp4}
C {lab_pin.sym} 660 440 0 0 {name=l66 lab=t4}
C {lab_pin.sym} 700 470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 700 440 0 1 {name=l68 lab=vdd}
C {nfet.sym} 680 550 0 0 {name=NM9 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 740 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 520 0 1 {name=l69 lab=comp4}
C {lab_pin.sym} 660 550 0 0 {name=l70 lab=t4}
C {lab_pin.sym} 700 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 700 550 0 1 {name=l72 lab=vss}
C {nfet.sym} 680 660 0 0 {name=NM10 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 740 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 630 0 1 {name=l73 lab=true4}
C {lab_pin.sym} 660 660 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 700 690 0 1 {name=l75 lab=t4}
C {lab_pin.sym} 700 660 0 1 {name=l76 lab=vss}
C {pfet.sym} 680 770 0 0 {name=NP10 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 740 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 740 0 1 {name=l77 lab=true4}
C {lab_pin.sym} 660 770 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 700 800 0 1 {name=l79 lab=t4}
C {lab_pin.sym} 700 770 0 1 {name=l80 lab=vdd}
C {pfet.sym} 680 880 0 0 {name=NP11 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 740 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 850 0 1 {name=l81 lab=comp5}
C {lab_pin.sym} 660 880 0 0 {name=l82 lab=t5}
C {lab_pin.sym} 700 910 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 700 880 0 1 {name=l84 lab=vdd}
C {nfet.sym} 680 990 0 0 {name=NM11 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 740 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 960 0 1 {name=l85 lab=comp5}
C {lab_pin.sym} 660 990 0 0 {name=l86 lab=t5}
C {lab_pin.sym} 700 1020 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 700 990 0 1 {name=l88 lab=vss}
C {nfet.sym} 680 1100 0 0 {name=NM12 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 740 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1070 0 1 {name=l89 lab=true5}
C {lab_pin.sym} 660 1100 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 700 1130 0 1 {name=l91 lab=t5}
C {lab_pin.sym} 700 1100 0 1 {name=l92 lab=vss}
C {pfet.sym} 680 1210 0 0 {name=NP12 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 740 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1180 0 1 {name=l93 lab=true5}
C {lab_pin.sym} 660 1210 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 700 1240 0 1 {name=l95 lab=t5}
C {lab_pin.sym} 700 1210 0 1 {name=l96 lab=vdd}
C {pfet.sym} 1360 0 0 0 {name=NP13 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 1420 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -30 0 1 {name=l97 lab=comp6}
C {lab_pin.sym} 1340 0 0 0 {name=l98 lab=t6}
C {lab_pin.sym} 1380 30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l100 lab=vdd}
C {nfet.sym} 1360 110 0 0 {name=NM13 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 1420 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 80 0 1 {name=l101 lab=comp6}
C {lab_pin.sym} 1340 110 0 0 {name=l102 lab=t6}
C {lab_pin.sym} 1380 140 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1380 110 0 1 {name=l104 lab=vss}
C {nfet.sym} 1360 220 0 0 {name=NM14 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 1420 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 190 0 1 {name=l105 lab=true6}
C {lab_pin.sym} 1340 220 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1380 250 0 1 {name=l107 lab=t6}
C {lab_pin.sym} 1380 220 0 1 {name=l108 lab=vss}
C {pfet.sym} 1360 330 0 0 {name=NP14 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 1420 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 300 0 1 {name=l109 lab=true6}
C {lab_pin.sym} 1340 330 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1380 360 0 1 {name=l111 lab=t6}
C {lab_pin.sym} 1380 330 0 1 {name=l112 lab=vdd}
C {pfet.sym} 1360 440 0 0 {name=NP15 model=pmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 1420 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 410 0 1 {name=l113 lab=comp7}
C {lab_pin.sym} 1340 440 0 0 {name=l114 lab=t7}
C {lab_pin.sym} 1380 470 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1380 440 0 1 {name=l116 lab=vdd}
C {nfet.sym} 1360 550 0 0 {name=NM15 model=nmos_lvt L=20n nfin=2}
T {2 fins: tap load limit} 1420 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 520 0 1 {name=l117 lab=comp7}
C {lab_pin.sym} 1340 550 0 0 {name=l118 lab=t7}
C {lab_pin.sym} 1380 580 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1380 550 0 1 {name=l120 lab=vss}
C {nfet.sym} 1360 660 0 0 {name=NM16 model=nmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 1420 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 630 0 1 {name=l121 lab=true7}
C {lab_pin.sym} 1340 660 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1380 690 0 1 {name=l123 lab=t7}
C {lab_pin.sym} 1380 660 0 1 {name=l124 lab=vss}
C {pfet.sym} 1360 770 0 0 {name=NP16 model=pmos_lvt L=20n nfin=1}
T {1 fin: delay matches the inverter} 1420 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 740 0 1 {name=l125 lab=true7}
C {lab_pin.sym} 1340 770 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1380 800 0 1 {name=l127 lab=t7}
C {lab_pin.sym} 1380 770 0 1 {name=l128 lab=vdd}
T {Polarity leaves} 2000 -130 0 0 0.3 0.3 {}
T {Leaf g holds position n and 15 - n, where g = n ^ n>>1 on p[2:0].} 2000 -90 0 0 0.15 0.15 {}
C {pfet.sym} 2040 0 0 0 {name=NP17 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 -30 0 1 {name=l129 lab=leaf0_low_up}
C {lab_pin.sym} 2020 0 0 0 {name=l130 lab=true0}
C {lab_pin.sym} 2060 30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2060 0 0 1 {name=l132 lab=vdd}
C {pfet.sym} 2040 110 0 0 {name=NP18 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 80 0 1 {name=l133 lab=leaf0}
C {lab_pin.sym} 2020 110 0 0 {name=l134 lab=select3}
C {lab_pin.sym} 2060 140 0 1 {name=l135 lab=leaf0_low_up}
C {lab_pin.sym} 2060 110 0 1 {name=l136 lab=vdd}
C {nfet.sym} 2040 220 0 0 {name=NM17 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 190 0 1 {name=l137 lab=leaf0}
C {lab_pin.sym} 2020 220 0 0 {name=l138 lab=select_n3}
C {lab_pin.sym} 2060 250 0 1 {name=l139 lab=leaf0_low_down}
C {lab_pin.sym} 2060 220 0 1 {name=l140 lab=vss}
C {nfet.sym} 2040 330 0 0 {name=NM18 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 300 0 1 {name=l141 lab=leaf0_low_down}
C {lab_pin.sym} 2020 330 0 0 {name=l142 lab=true0}
C {lab_pin.sym} 2060 360 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2060 330 0 1 {name=l144 lab=vss}
C {pfet.sym} 2040 440 0 0 {name=NP19 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 410 0 1 {name=l145 lab=leaf0_high_up}
C {lab_pin.sym} 2020 440 0 0 {name=l146 lab=comp7}
C {lab_pin.sym} 2060 470 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2060 440 0 1 {name=l148 lab=vdd}
C {pfet.sym} 2040 550 0 0 {name=NP20 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 520 0 1 {name=l149 lab=leaf0}
C {lab_pin.sym} 2020 550 0 0 {name=l150 lab=select_n3}
C {lab_pin.sym} 2060 580 0 1 {name=l151 lab=leaf0_high_up}
C {lab_pin.sym} 2060 550 0 1 {name=l152 lab=vdd}
C {nfet.sym} 2040 660 0 0 {name=NM19 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 630 0 1 {name=l153 lab=leaf0}
C {lab_pin.sym} 2020 660 0 0 {name=l154 lab=select3}
C {lab_pin.sym} 2060 690 0 1 {name=l155 lab=leaf0_high_down}
C {lab_pin.sym} 2060 660 0 1 {name=l156 lab=vss}
C {nfet.sym} 2040 770 0 0 {name=NM20 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 740 0 1 {name=l157 lab=leaf0_high_down}
C {lab_pin.sym} 2020 770 0 0 {name=l158 lab=comp7}
C {lab_pin.sym} 2060 800 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2060 770 0 1 {name=l160 lab=vss}
C {pfet.sym} 2040 880 0 0 {name=NP21 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 850 0 1 {name=l161 lab=leaf1_low_up}
C {lab_pin.sym} 2020 880 0 0 {name=l162 lab=true1}
C {lab_pin.sym} 2060 910 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2060 880 0 1 {name=l164 lab=vdd}
C {pfet.sym} 2040 990 0 0 {name=NP22 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 960 0 1 {name=l165 lab=leaf1}
C {lab_pin.sym} 2020 990 0 0 {name=l166 lab=select3}
C {lab_pin.sym} 2060 1020 0 1 {name=l167 lab=leaf1_low_up}
C {lab_pin.sym} 2060 990 0 1 {name=l168 lab=vdd}
C {nfet.sym} 2040 1100 0 0 {name=NM21 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 1070 0 1 {name=l169 lab=leaf1}
C {lab_pin.sym} 2020 1100 0 0 {name=l170 lab=select_n3}
C {lab_pin.sym} 2060 1130 0 1 {name=l171 lab=leaf1_low_down}
C {lab_pin.sym} 2060 1100 0 1 {name=l172 lab=vss}
C {nfet.sym} 2040 1210 0 0 {name=NM22 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2100 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 1180 0 1 {name=l173 lab=leaf1_low_down}
C {lab_pin.sym} 2020 1210 0 0 {name=l174 lab=true1}
C {lab_pin.sym} 2060 1240 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2060 1210 0 1 {name=l176 lab=vss}
C {pfet.sym} 2720 0 0 0 {name=NP23 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 -30 0 1 {name=l177 lab=leaf1_high_up}
C {lab_pin.sym} 2700 0 0 0 {name=l178 lab=comp6}
C {lab_pin.sym} 2740 30 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l180 lab=vdd}
C {pfet.sym} 2720 110 0 0 {name=NP24 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 80 0 1 {name=l181 lab=leaf1}
C {lab_pin.sym} 2700 110 0 0 {name=l182 lab=select_n3}
C {lab_pin.sym} 2740 140 0 1 {name=l183 lab=leaf1_high_up}
C {lab_pin.sym} 2740 110 0 1 {name=l184 lab=vdd}
C {nfet.sym} 2720 220 0 0 {name=NM23 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 190 0 1 {name=l185 lab=leaf1}
C {lab_pin.sym} 2700 220 0 0 {name=l186 lab=select3}
C {lab_pin.sym} 2740 250 0 1 {name=l187 lab=leaf1_high_down}
C {lab_pin.sym} 2740 220 0 1 {name=l188 lab=vss}
C {nfet.sym} 2720 330 0 0 {name=NM24 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 300 0 1 {name=l189 lab=leaf1_high_down}
C {lab_pin.sym} 2700 330 0 0 {name=l190 lab=comp6}
C {lab_pin.sym} 2740 360 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2740 330 0 1 {name=l192 lab=vss}
C {pfet.sym} 2720 440 0 0 {name=NP25 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 410 0 1 {name=l193 lab=leaf2_low_up}
C {lab_pin.sym} 2700 440 0 0 {name=l194 lab=true3}
C {lab_pin.sym} 2740 470 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2740 440 0 1 {name=l196 lab=vdd}
C {pfet.sym} 2720 550 0 0 {name=NP26 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 520 0 1 {name=l197 lab=leaf2}
C {lab_pin.sym} 2700 550 0 0 {name=l198 lab=select3}
C {lab_pin.sym} 2740 580 0 1 {name=l199 lab=leaf2_low_up}
C {lab_pin.sym} 2740 550 0 1 {name=l200 lab=vdd}
C {nfet.sym} 2720 660 0 0 {name=NM25 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 630 0 1 {name=l201 lab=leaf2}
C {lab_pin.sym} 2700 660 0 0 {name=l202 lab=select_n3}
C {lab_pin.sym} 2740 690 0 1 {name=l203 lab=leaf2_low_down}
C {lab_pin.sym} 2740 660 0 1 {name=l204 lab=vss}
C {nfet.sym} 2720 770 0 0 {name=NM26 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 740 0 1 {name=l205 lab=leaf2_low_down}
C {lab_pin.sym} 2700 770 0 0 {name=l206 lab=true3}
C {lab_pin.sym} 2740 800 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2740 770 0 1 {name=l208 lab=vss}
C {pfet.sym} 2720 880 0 0 {name=NP27 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 850 0 1 {name=l209 lab=leaf2_high_up}
C {lab_pin.sym} 2700 880 0 0 {name=l210 lab=comp4}
C {lab_pin.sym} 2740 910 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2740 880 0 1 {name=l212 lab=vdd}
C {pfet.sym} 2720 990 0 0 {name=NP28 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 960 0 1 {name=l213 lab=leaf2}
C {lab_pin.sym} 2700 990 0 0 {name=l214 lab=select_n3}
C {lab_pin.sym} 2740 1020 0 1 {name=l215 lab=leaf2_high_up}
C {lab_pin.sym} 2740 990 0 1 {name=l216 lab=vdd}
C {nfet.sym} 2720 1100 0 0 {name=NM27 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 1070 0 1 {name=l217 lab=leaf2}
C {lab_pin.sym} 2700 1100 0 0 {name=l218 lab=select3}
C {lab_pin.sym} 2740 1130 0 1 {name=l219 lab=leaf2_high_down}
C {lab_pin.sym} 2740 1100 0 1 {name=l220 lab=vss}
C {nfet.sym} 2720 1210 0 0 {name=NM28 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 2780 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 1180 0 1 {name=l221 lab=leaf2_high_down}
C {lab_pin.sym} 2700 1210 0 0 {name=l222 lab=comp4}
C {lab_pin.sym} 2740 1240 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2740 1210 0 1 {name=l224 lab=vss}
C {pfet.sym} 3400 0 0 0 {name=NP29 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 -30 0 1 {name=l225 lab=leaf3_low_up}
C {lab_pin.sym} 3380 0 0 0 {name=l226 lab=true2}
C {lab_pin.sym} 3420 30 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3420 0 0 1 {name=l228 lab=vdd}
C {pfet.sym} 3400 110 0 0 {name=NP30 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 80 0 1 {name=l229 lab=leaf3}
C {lab_pin.sym} 3380 110 0 0 {name=l230 lab=select3}
C {lab_pin.sym} 3420 140 0 1 {name=l231 lab=leaf3_low_up}
C {lab_pin.sym} 3420 110 0 1 {name=l232 lab=vdd}
C {nfet.sym} 3400 220 0 0 {name=NM29 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 190 0 1 {name=l233 lab=leaf3}
C {lab_pin.sym} 3380 220 0 0 {name=l234 lab=select_n3}
C {lab_pin.sym} 3420 250 0 1 {name=l235 lab=leaf3_low_down}
C {lab_pin.sym} 3420 220 0 1 {name=l236 lab=vss}
C {nfet.sym} 3400 330 0 0 {name=NM30 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 300 0 1 {name=l237 lab=leaf3_low_down}
C {lab_pin.sym} 3380 330 0 0 {name=l238 lab=true2}
C {lab_pin.sym} 3420 360 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3420 330 0 1 {name=l240 lab=vss}
C {pfet.sym} 3400 440 0 0 {name=NP31 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 410 0 1 {name=l241 lab=leaf3_high_up}
C {lab_pin.sym} 3380 440 0 0 {name=l242 lab=comp5}
C {lab_pin.sym} 3420 470 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 3420 440 0 1 {name=l244 lab=vdd}
C {pfet.sym} 3400 550 0 0 {name=NP32 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 520 0 1 {name=l245 lab=leaf3}
C {lab_pin.sym} 3380 550 0 0 {name=l246 lab=select_n3}
C {lab_pin.sym} 3420 580 0 1 {name=l247 lab=leaf3_high_up}
C {lab_pin.sym} 3420 550 0 1 {name=l248 lab=vdd}
C {nfet.sym} 3400 660 0 0 {name=NM31 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 630 0 1 {name=l249 lab=leaf3}
C {lab_pin.sym} 3380 660 0 0 {name=l250 lab=select3}
C {lab_pin.sym} 3420 690 0 1 {name=l251 lab=leaf3_high_down}
C {lab_pin.sym} 3420 660 0 1 {name=l252 lab=vss}
C {nfet.sym} 3400 770 0 0 {name=NM32 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 740 0 1 {name=l253 lab=leaf3_high_down}
C {lab_pin.sym} 3380 770 0 0 {name=l254 lab=comp5}
C {lab_pin.sym} 3420 800 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3420 770 0 1 {name=l256 lab=vss}
C {pfet.sym} 3400 880 0 0 {name=NP33 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 850 0 1 {name=l257 lab=leaf4_low_up}
C {lab_pin.sym} 3380 880 0 0 {name=l258 lab=true7}
C {lab_pin.sym} 3420 910 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 3420 880 0 1 {name=l260 lab=vdd}
C {pfet.sym} 3400 990 0 0 {name=NP34 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 960 0 1 {name=l261 lab=leaf4}
C {lab_pin.sym} 3380 990 0 0 {name=l262 lab=select3}
C {lab_pin.sym} 3420 1020 0 1 {name=l263 lab=leaf4_low_up}
C {lab_pin.sym} 3420 990 0 1 {name=l264 lab=vdd}
C {nfet.sym} 3400 1100 0 0 {name=NM33 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 1070 0 1 {name=l265 lab=leaf4}
C {lab_pin.sym} 3380 1100 0 0 {name=l266 lab=select_n3}
C {lab_pin.sym} 3420 1130 0 1 {name=l267 lab=leaf4_low_down}
C {lab_pin.sym} 3420 1100 0 1 {name=l268 lab=vss}
C {nfet.sym} 3400 1210 0 0 {name=NM34 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 3460 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 1180 0 1 {name=l269 lab=leaf4_low_down}
C {lab_pin.sym} 3380 1210 0 0 {name=l270 lab=true7}
C {lab_pin.sym} 3420 1240 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 3420 1210 0 1 {name=l272 lab=vss}
C {pfet.sym} 4080 0 0 0 {name=NP35 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 -30 0 1 {name=l273 lab=leaf4_high_up}
C {lab_pin.sym} 4060 0 0 0 {name=l274 lab=comp0}
C {lab_pin.sym} 4100 30 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 4100 0 0 1 {name=l276 lab=vdd}
C {pfet.sym} 4080 110 0 0 {name=NP36 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 80 0 1 {name=l277 lab=leaf4}
C {lab_pin.sym} 4060 110 0 0 {name=l278 lab=select_n3}
C {lab_pin.sym} 4100 140 0 1 {name=l279 lab=leaf4_high_up}
C {lab_pin.sym} 4100 110 0 1 {name=l280 lab=vdd}
C {nfet.sym} 4080 220 0 0 {name=NM35 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 190 0 1 {name=l281 lab=leaf4}
C {lab_pin.sym} 4060 220 0 0 {name=l282 lab=select3}
C {lab_pin.sym} 4100 250 0 1 {name=l283 lab=leaf4_high_down}
C {lab_pin.sym} 4100 220 0 1 {name=l284 lab=vss}
C {nfet.sym} 4080 330 0 0 {name=NM36 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 300 0 1 {name=l285 lab=leaf4_high_down}
C {lab_pin.sym} 4060 330 0 0 {name=l286 lab=comp0}
C {lab_pin.sym} 4100 360 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 4100 330 0 1 {name=l288 lab=vss}
C {pfet.sym} 4080 440 0 0 {name=NP37 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 410 0 1 {name=l289 lab=leaf5_low_up}
C {lab_pin.sym} 4060 440 0 0 {name=l290 lab=true6}
C {lab_pin.sym} 4100 470 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 4100 440 0 1 {name=l292 lab=vdd}
C {pfet.sym} 4080 550 0 0 {name=NP38 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 520 0 1 {name=l293 lab=leaf5}
C {lab_pin.sym} 4060 550 0 0 {name=l294 lab=select3}
C {lab_pin.sym} 4100 580 0 1 {name=l295 lab=leaf5_low_up}
C {lab_pin.sym} 4100 550 0 1 {name=l296 lab=vdd}
C {nfet.sym} 4080 660 0 0 {name=NM37 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 630 0 1 {name=l297 lab=leaf5}
C {lab_pin.sym} 4060 660 0 0 {name=l298 lab=select_n3}
C {lab_pin.sym} 4100 690 0 1 {name=l299 lab=leaf5_low_down}
C {lab_pin.sym} 4100 660 0 1 {name=l300 lab=vss}
C {nfet.sym} 4080 770 0 0 {name=NM38 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 740 0 1 {name=l301 lab=leaf5_low_down}
C {lab_pin.sym} 4060 770 0 0 {name=l302 lab=true6}
C {lab_pin.sym} 4100 800 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 4100 770 0 1 {name=l304 lab=vss}
C {pfet.sym} 4080 880 0 0 {name=NP39 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 850 0 1 {name=l305 lab=leaf5_high_up}
C {lab_pin.sym} 4060 880 0 0 {name=l306 lab=comp1}
C {lab_pin.sym} 4100 910 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 4100 880 0 1 {name=l308 lab=vdd}
C {pfet.sym} 4080 990 0 0 {name=NP40 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 960 0 1 {name=l309 lab=leaf5}
C {lab_pin.sym} 4060 990 0 0 {name=l310 lab=select_n3}
C {lab_pin.sym} 4100 1020 0 1 {name=l311 lab=leaf5_high_up}
C {lab_pin.sym} 4100 990 0 1 {name=l312 lab=vdd}
C {nfet.sym} 4080 1100 0 0 {name=NM39 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 1070 0 1 {name=l313 lab=leaf5}
C {lab_pin.sym} 4060 1100 0 0 {name=l314 lab=select3}
C {lab_pin.sym} 4100 1130 0 1 {name=l315 lab=leaf5_high_down}
C {lab_pin.sym} 4100 1100 0 1 {name=l316 lab=vss}
C {nfet.sym} 4080 1210 0 0 {name=NM40 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4140 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 1180 0 1 {name=l317 lab=leaf5_high_down}
C {lab_pin.sym} 4060 1210 0 0 {name=l318 lab=comp1}
C {lab_pin.sym} 4100 1240 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 4100 1210 0 1 {name=l320 lab=vss}
C {pfet.sym} 4760 0 0 0 {name=NP41 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 -30 0 1 {name=l321 lab=leaf6_low_up}
C {lab_pin.sym} 4740 0 0 0 {name=l322 lab=true4}
C {lab_pin.sym} 4780 30 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 4780 0 0 1 {name=l324 lab=vdd}
C {pfet.sym} 4760 110 0 0 {name=NP42 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 80 0 1 {name=l325 lab=leaf6}
C {lab_pin.sym} 4740 110 0 0 {name=l326 lab=select3}
C {lab_pin.sym} 4780 140 0 1 {name=l327 lab=leaf6_low_up}
C {lab_pin.sym} 4780 110 0 1 {name=l328 lab=vdd}
C {nfet.sym} 4760 220 0 0 {name=NM41 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 190 0 1 {name=l329 lab=leaf6}
C {lab_pin.sym} 4740 220 0 0 {name=l330 lab=select_n3}
C {lab_pin.sym} 4780 250 0 1 {name=l331 lab=leaf6_low_down}
C {lab_pin.sym} 4780 220 0 1 {name=l332 lab=vss}
C {nfet.sym} 4760 330 0 0 {name=NM42 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 300 0 1 {name=l333 lab=leaf6_low_down}
C {lab_pin.sym} 4740 330 0 0 {name=l334 lab=true4}
C {lab_pin.sym} 4780 360 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 4780 330 0 1 {name=l336 lab=vss}
C {pfet.sym} 4760 440 0 0 {name=NP43 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 410 0 1 {name=l337 lab=leaf6_high_up}
C {lab_pin.sym} 4740 440 0 0 {name=l338 lab=comp3}
C {lab_pin.sym} 4780 470 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 4780 440 0 1 {name=l340 lab=vdd}
C {pfet.sym} 4760 550 0 0 {name=NP44 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 520 0 1 {name=l341 lab=leaf6}
C {lab_pin.sym} 4740 550 0 0 {name=l342 lab=select_n3}
C {lab_pin.sym} 4780 580 0 1 {name=l343 lab=leaf6_high_up}
C {lab_pin.sym} 4780 550 0 1 {name=l344 lab=vdd}
C {nfet.sym} 4760 660 0 0 {name=NM43 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 630 0 1 {name=l345 lab=leaf6}
C {lab_pin.sym} 4740 660 0 0 {name=l346 lab=select3}
C {lab_pin.sym} 4780 690 0 1 {name=l347 lab=leaf6_high_down}
C {lab_pin.sym} 4780 660 0 1 {name=l348 lab=vss}
C {nfet.sym} 4760 770 0 0 {name=NM44 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 740 0 1 {name=l349 lab=leaf6_high_down}
C {lab_pin.sym} 4740 770 0 0 {name=l350 lab=comp3}
C {lab_pin.sym} 4780 800 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 4780 770 0 1 {name=l352 lab=vss}
C {pfet.sym} 4760 880 0 0 {name=NP45 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 850 0 1 {name=l353 lab=leaf7_low_up}
C {lab_pin.sym} 4740 880 0 0 {name=l354 lab=true5}
C {lab_pin.sym} 4780 910 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 4780 880 0 1 {name=l356 lab=vdd}
C {pfet.sym} 4760 990 0 0 {name=NP46 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 960 0 1 {name=l357 lab=leaf7}
C {lab_pin.sym} 4740 990 0 0 {name=l358 lab=select3}
C {lab_pin.sym} 4780 1020 0 1 {name=l359 lab=leaf7_low_up}
C {lab_pin.sym} 4780 990 0 1 {name=l360 lab=vdd}
C {nfet.sym} 4760 1100 0 0 {name=NM45 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 1070 0 1 {name=l361 lab=leaf7}
C {lab_pin.sym} 4740 1100 0 0 {name=l362 lab=select_n3}
C {lab_pin.sym} 4780 1130 0 1 {name=l363 lab=leaf7_low_down}
C {lab_pin.sym} 4780 1100 0 1 {name=l364 lab=vss}
C {nfet.sym} 4760 1210 0 0 {name=NM46 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 4820 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 1180 0 1 {name=l365 lab=leaf7_low_down}
C {lab_pin.sym} 4740 1210 0 0 {name=l366 lab=true5}
C {lab_pin.sym} 4780 1240 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 4780 1210 0 1 {name=l368 lab=vss}
C {pfet.sym} 5440 0 0 0 {name=NP47 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 5500 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 -30 0 1 {name=l369 lab=leaf7_high_up}
C {lab_pin.sym} 5420 0 0 0 {name=l370 lab=comp2}
C {lab_pin.sym} 5460 30 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 5460 0 0 1 {name=l372 lab=vdd}
C {pfet.sym} 5440 110 0 0 {name=NP48 model=pmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 5500 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 80 0 1 {name=l373 lab=leaf7}
C {lab_pin.sym} 5420 110 0 0 {name=l374 lab=select_n3}
C {lab_pin.sym} 5460 140 0 1 {name=l375 lab=leaf7_high_up}
C {lab_pin.sym} 5460 110 0 1 {name=l376 lab=vdd}
C {nfet.sym} 5440 220 0 0 {name=NM47 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 5500 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 190 0 1 {name=l377 lab=leaf7}
C {lab_pin.sym} 5420 220 0 0 {name=l378 lab=select3}
C {lab_pin.sym} 5460 250 0 1 {name=l379 lab=leaf7_high_down}
C {lab_pin.sym} 5460 220 0 1 {name=l380 lab=vss}
C {nfet.sym} 5440 330 0 0 {name=NM48 model=nmos_lvt L=20n nfin=3}
T {3 fins: leaf input, same load on every tap} 5500 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 300 0 1 {name=l381 lab=leaf7_high_down}
C {lab_pin.sym} 5420 330 0 0 {name=l382 lab=comp2}
C {lab_pin.sym} 5460 360 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 5460 330 0 1 {name=l384 lab=vss}
T {Wire loads} -40 1430 0 0 0.3 0.3 {}
C {wire_clk.sym} 0 1520 0 0 {name=CW1}
C {lab_pin.sym} 0 1500 0 0 {name=l385 lab=comp0}
C {wire_clk.sym} 120 1520 0 0 {name=CW2}
C {lab_pin.sym} 120 1500 0 0 {name=l386 lab=true0}
C {wire_clk.sym} 240 1520 0 0 {name=CW3}
C {lab_pin.sym} 240 1500 0 0 {name=l387 lab=comp1}
C {wire_clk.sym} 360 1520 0 0 {name=CW4}
C {lab_pin.sym} 360 1500 0 0 {name=l388 lab=true1}
C {wire_clk.sym} 480 1520 0 0 {name=CW5}
C {lab_pin.sym} 480 1500 0 0 {name=l389 lab=comp2}
C {wire_clk.sym} 600 1520 0 0 {name=CW6}
C {lab_pin.sym} 600 1500 0 0 {name=l390 lab=true2}
C {wire_clk.sym} 720 1520 0 0 {name=CW7}
C {lab_pin.sym} 720 1500 0 0 {name=l391 lab=comp3}
C {wire_clk.sym} 840 1520 0 0 {name=CW8}
C {lab_pin.sym} 840 1500 0 0 {name=l392 lab=true3}
C {wire_clk.sym} 960 1520 0 0 {name=CW9}
C {lab_pin.sym} 960 1500 0 0 {name=l393 lab=comp4}
C {wire_clk.sym} 1080 1520 0 0 {name=CW10}
C {lab_pin.sym} 1080 1500 0 0 {name=l394 lab=true4}
C {wire_clk.sym} 1200 1520 0 0 {name=CW11}
C {lab_pin.sym} 1200 1500 0 0 {name=l395 lab=comp5}
C {wire_clk.sym} 1320 1520 0 0 {name=CW12}
C {lab_pin.sym} 1320 1500 0 0 {name=l396 lab=true5}
C {wire_clk.sym} 1440 1520 0 0 {name=CW13}
C {lab_pin.sym} 1440 1500 0 0 {name=l397 lab=comp6}
C {wire_clk.sym} 1560 1520 0 0 {name=CW14}
C {lab_pin.sym} 1560 1500 0 0 {name=l398 lab=true6}
C {wire_clk.sym} 1680 1520 0 0 {name=CW15}
C {lab_pin.sym} 1680 1500 0 0 {name=l399 lab=comp7}
C {wire_clk.sym} 1800 1520 0 0 {name=CW16}
C {lab_pin.sym} 1800 1500 0 0 {name=l400 lab=true7}
C {wire_clk.sym} 1920 1520 0 0 {name=CW17}
C {lab_pin.sym} 1920 1500 0 0 {name=l401 lab=leaf0_low_up}
C {wire_clk.sym} 2040 1520 0 0 {name=CW18}
C {lab_pin.sym} 2040 1500 0 0 {name=l402 lab=leaf0_low_down}
C {wire_clk.sym} 2160 1520 0 0 {name=CW19}
C {lab_pin.sym} 2160 1500 0 0 {name=l403 lab=leaf0_high_up}
C {wire_clk.sym} 2280 1520 0 0 {name=CW20}
C {lab_pin.sym} 2280 1500 0 0 {name=l404 lab=leaf0_high_down}
C {wire_clk.sym} 2400 1520 0 0 {name=CW21}
C {lab_pin.sym} 2400 1500 0 0 {name=l405 lab=leaf1_low_up}
C {wire_clk.sym} 2520 1520 0 0 {name=CW22}
C {lab_pin.sym} 2520 1500 0 0 {name=l406 lab=leaf1_low_down}
C {wire_clk.sym} 2640 1520 0 0 {name=CW23}
C {lab_pin.sym} 2640 1500 0 0 {name=l407 lab=leaf1_high_up}
C {wire_clk.sym} 2760 1520 0 0 {name=CW24}
C {lab_pin.sym} 2760 1500 0 0 {name=l408 lab=leaf1_high_down}
C {wire_clk.sym} 0 1600 0 0 {name=CW25}
C {lab_pin.sym} 0 1580 0 0 {name=l409 lab=leaf2_low_up}
C {wire_clk.sym} 120 1600 0 0 {name=CW26}
C {lab_pin.sym} 120 1580 0 0 {name=l410 lab=leaf2_low_down}
C {wire_clk.sym} 240 1600 0 0 {name=CW27}
C {lab_pin.sym} 240 1580 0 0 {name=l411 lab=leaf2_high_up}
C {wire_clk.sym} 360 1600 0 0 {name=CW28}
C {lab_pin.sym} 360 1580 0 0 {name=l412 lab=leaf2_high_down}
C {wire_clk.sym} 480 1600 0 0 {name=CW29}
C {lab_pin.sym} 480 1580 0 0 {name=l413 lab=leaf3_low_up}
C {wire_clk.sym} 600 1600 0 0 {name=CW30}
C {lab_pin.sym} 600 1580 0 0 {name=l414 lab=leaf3_low_down}
C {wire_clk.sym} 720 1600 0 0 {name=CW31}
C {lab_pin.sym} 720 1580 0 0 {name=l415 lab=leaf3_high_up}
C {wire_clk.sym} 840 1600 0 0 {name=CW32}
C {lab_pin.sym} 840 1580 0 0 {name=l416 lab=leaf3_high_down}
C {wire_clk.sym} 960 1600 0 0 {name=CW33}
C {lab_pin.sym} 960 1580 0 0 {name=l417 lab=leaf4_low_up}
C {wire_clk.sym} 1080 1600 0 0 {name=CW34}
C {lab_pin.sym} 1080 1580 0 0 {name=l418 lab=leaf4_low_down}
C {wire_clk.sym} 1200 1600 0 0 {name=CW35}
C {lab_pin.sym} 1200 1580 0 0 {name=l419 lab=leaf4_high_up}
C {wire_clk.sym} 1320 1600 0 0 {name=CW36}
C {lab_pin.sym} 1320 1580 0 0 {name=l420 lab=leaf4_high_down}
C {wire_clk.sym} 1440 1600 0 0 {name=CW37}
C {lab_pin.sym} 1440 1580 0 0 {name=l421 lab=leaf5_low_up}
C {wire_clk.sym} 1560 1600 0 0 {name=CW38}
C {lab_pin.sym} 1560 1580 0 0 {name=l422 lab=leaf5_low_down}
C {wire_clk.sym} 1680 1600 0 0 {name=CW39}
C {lab_pin.sym} 1680 1580 0 0 {name=l423 lab=leaf5_high_up}
C {wire_clk.sym} 1800 1600 0 0 {name=CW40}
C {lab_pin.sym} 1800 1580 0 0 {name=l424 lab=leaf5_high_down}
C {wire_clk.sym} 1920 1600 0 0 {name=CW41}
C {lab_pin.sym} 1920 1580 0 0 {name=l425 lab=leaf6_low_up}
C {wire_clk.sym} 2040 1600 0 0 {name=CW42}
C {lab_pin.sym} 2040 1580 0 0 {name=l426 lab=leaf6_low_down}
C {wire_clk.sym} 2160 1600 0 0 {name=CW43}
C {lab_pin.sym} 2160 1580 0 0 {name=l427 lab=leaf6_high_up}
C {wire_clk.sym} 2280 1600 0 0 {name=CW44}
C {lab_pin.sym} 2280 1580 0 0 {name=l428 lab=leaf6_high_down}
C {wire_clk.sym} 2400 1600 0 0 {name=CW45}
C {lab_pin.sym} 2400 1580 0 0 {name=l429 lab=leaf7_low_up}
C {wire_clk.sym} 2520 1600 0 0 {name=CW46}
C {lab_pin.sym} 2520 1580 0 0 {name=l430 lab=leaf7_low_down}
C {wire_clk.sym} 2640 1600 0 0 {name=CW47}
C {lab_pin.sym} 2640 1580 0 0 {name=l431 lab=leaf7_high_up}
C {wire_clk.sym} 2760 1600 0 0 {name=CW48}
C {lab_pin.sym} 2760 1580 0 0 {name=l432 lab=leaf7_high_down}
C {wire_clk.sym} 0 1680 0 0 {name=CW49}
C {lab_pin.sym} 0 1660 0 0 {name=l433 lab=leaf0}
C {wire_clk.sym} 120 1680 0 0 {name=CW50}
C {lab_pin.sym} 120 1660 0 0 {name=l434 lab=leaf1}
C {wire_clk.sym} 240 1680 0 0 {name=CW51}
C {lab_pin.sym} 240 1660 0 0 {name=l435 lab=leaf2}
C {wire_clk.sym} 360 1680 0 0 {name=CW52}
C {lab_pin.sym} 360 1660 0 0 {name=l436 lab=leaf3}
C {wire_clk.sym} 480 1680 0 0 {name=CW53}
C {lab_pin.sym} 480 1660 0 0 {name=l437 lab=leaf4}
C {wire_clk.sym} 600 1680 0 0 {name=CW54}
C {lab_pin.sym} 600 1660 0 0 {name=l438 lab=leaf5}
C {wire_clk.sym} 720 1680 0 0 {name=CW55}
C {lab_pin.sym} 720 1660 0 0 {name=l439 lab=leaf6}
C {wire_clk.sym} 840 1680 0 0 {name=CW56}
C {lab_pin.sym} 840 1660 0 0 {name=l440 lab=leaf7}
T {Notes} -400 0 0 0 0.3 0.3 {}
T {This drawing was written by cells/gen/tap_mux.py.
The input network of tap_mux, and the load that each of its three multiplexers puts on a tap.
Position n < 8 and position 15 - n share a leaf, told apart by the polarity select3.
The leaf outputs carry their wire load here; tap_tree adds none.
96 transistors.} -400 40 0 0 0.15 0.15 {}
