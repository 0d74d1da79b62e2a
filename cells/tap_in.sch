v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tap_in.sch    tap splitters and polarity leaves of one tap_mux
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=t0}
C {ipin.sym} 0 400 0 0 {name=p2 lab=t1}
C {ipin.sym} 0 800 0 0 {name=p3 lab=t2}
C {ipin.sym} 0 1200 0 0 {name=p4 lab=t3}
C {ipin.sym} 0 1600 0 0 {name=p5 lab=t4}
C {ipin.sym} 0 2000 0 0 {name=p6 lab=t5}
C {ipin.sym} 0 2400 0 0 {name=p7 lab=t6}
C {ipin.sym} 0 2800 0 0 {name=p8 lab=t7}
C {ipin.sym} 0 -300 0 0 {name=p9 lab=select3}
C {ipin.sym} 0 -270 0 0 {name=p10 lab=select_n3}
C {opin.sym} 1460 150 0 0 {name=p11 lab=leaf0}
C {opin.sym} 1460 590 0 0 {name=p12 lab=leaf1}
C {opin.sym} 1460 1030 0 0 {name=p13 lab=leaf2}
C {opin.sym} 1460 1470 0 0 {name=p14 lab=leaf3}
C {opin.sym} 1460 1910 0 0 {name=p15 lab=leaf4}
C {opin.sym} 1460 2350 0 0 {name=p16 lab=leaf5}
C {opin.sym} 1460 2790 0 0 {name=p17 lab=leaf6}
C {opin.sym} 1460 3230 0 0 {name=p18 lab=leaf7}
C {iopin.sym} 0 -240 0 0 {name=p19 lab=vdd}
C {iopin.sym} 0 -210 0 0 {name=p20 lab=vss}
T {Tap splitters} 100 -300 0 0 0.3 0.3 {}
T {Polarity leaves} 1000 -300 0 0 0.3 0.3 {}
N 0 0 120 0 {}
N 120 -80 120 100 {}
C {pfet.sym} 200 -140 2 1 {name=NP1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -140 0 1 {name=l1 lab=vdd}
T {2 fins: tap load limit} 230 -132 0 0 0.13 0.13 {}
C {nfet.sym} 200 -20 0 0 {name=NM1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -20 0 1 {name=l2 lab=vss}
T {2 fins: tap load limit} 230 -12 0 0 0.13 0.13 {}
N 220 -110 220 -50 {}
N 180 -140 180 -20 {}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 10 0 0 {name=l4 lab=vss}
N 120 -80 180 -80 {}
C {nfet.sym} 200 60 1 0 {name=NM2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 80 0 0 {name=l5 lab=vss}
T {1 fin: delay matches the inverter} 236 22 0 0 0.13 0.13 {}
C {pfet.sym} 200 140 1 1 {name=NP2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 120 0 0 {name=l6 lab=vdd}
N 170 80 170 120 {}
N 230 80 230 120 {}
C {lab_pin.sym} 200 40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 160 0 0 {name=l8 lab=vss}
N 120 100 170 100 {}
N 260 -80 260 -50 {}
N 270 100 270 130 {}
N 0 400 120 400 {}
N 120 320 120 500 {}
C {pfet.sym} 200 260 2 1 {name=NP3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 260 0 1 {name=l9 lab=vdd}
T {2 fins: tap load limit} 230 268 0 0 0.13 0.13 {}
C {nfet.sym} 200 380 0 0 {name=NM3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 380 0 1 {name=l10 lab=vss}
T {2 fins: tap load limit} 230 388 0 0 0.13 0.13 {}
N 220 290 220 350 {}
N 180 260 180 380 {}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 410 0 0 {name=l12 lab=vss}
N 120 320 180 320 {}
C {nfet.sym} 200 460 1 0 {name=NM4 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 480 0 0 {name=l13 lab=vss}
T {1 fin: delay matches the inverter} 236 422 0 0 0.13 0.13 {}
C {pfet.sym} 200 540 1 1 {name=NP4 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 520 0 0 {name=l14 lab=vdd}
N 170 480 170 520 {}
N 230 480 230 520 {}
C {lab_pin.sym} 200 440 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 200 560 0 0 {name=l16 lab=vss}
N 120 500 170 500 {}
N 260 320 260 350 {}
N 270 500 270 530 {}
N 0 800 120 800 {}
N 120 720 120 900 {}
C {pfet.sym} 200 660 2 1 {name=NP5 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 660 0 1 {name=l17 lab=vdd}
T {2 fins: tap load limit} 230 668 0 0 0.13 0.13 {}
C {nfet.sym} 200 780 0 0 {name=NM5 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 780 0 1 {name=l18 lab=vss}
T {2 fins: tap load limit} 230 788 0 0 0.13 0.13 {}
N 220 690 220 750 {}
N 180 660 180 780 {}
C {lab_pin.sym} 220 630 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 810 0 0 {name=l20 lab=vss}
N 120 720 180 720 {}
C {nfet.sym} 200 860 1 0 {name=NM6 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 880 0 0 {name=l21 lab=vss}
T {1 fin: delay matches the inverter} 236 822 0 0 0.13 0.13 {}
C {pfet.sym} 200 940 1 1 {name=NP6 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 920 0 0 {name=l22 lab=vdd}
N 170 880 170 920 {}
N 230 880 230 920 {}
C {lab_pin.sym} 200 840 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 200 960 0 0 {name=l24 lab=vss}
N 120 900 170 900 {}
N 260 720 260 750 {}
N 270 900 270 930 {}
N 0 1200 120 1200 {}
N 120 1120 120 1300 {}
C {pfet.sym} 200 1060 2 1 {name=NP7 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 1060 0 1 {name=l25 lab=vdd}
T {2 fins: tap load limit} 230 1068 0 0 0.13 0.13 {}
C {nfet.sym} 200 1180 0 0 {name=NM7 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 1180 0 1 {name=l26 lab=vss}
T {2 fins: tap load limit} 230 1188 0 0 0.13 0.13 {}
N 220 1090 220 1150 {}
N 180 1060 180 1180 {}
C {lab_pin.sym} 220 1030 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 1210 0 0 {name=l28 lab=vss}
N 120 1120 180 1120 {}
C {nfet.sym} 200 1260 1 0 {name=NM8 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 1280 0 0 {name=l29 lab=vss}
T {1 fin: delay matches the inverter} 236 1222 0 0 0.13 0.13 {}
C {pfet.sym} 200 1340 1 1 {name=NP8 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 1320 0 0 {name=l30 lab=vdd}
N 170 1280 170 1320 {}
N 230 1280 230 1320 {}
C {lab_pin.sym} 200 1240 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 200 1360 0 0 {name=l32 lab=vss}
N 120 1300 170 1300 {}
N 260 1120 260 1150 {}
N 270 1300 270 1330 {}
N 0 1600 120 1600 {}
N 120 1520 120 1700 {}
C {pfet.sym} 200 1460 2 1 {name=NP9 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 1460 0 1 {name=l33 lab=vdd}
T {2 fins: tap load limit} 230 1468 0 0 0.13 0.13 {}
C {nfet.sym} 200 1580 0 0 {name=NM9 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 1580 0 1 {name=l34 lab=vss}
T {2 fins: tap load limit} 230 1588 0 0 0.13 0.13 {}
N 220 1490 220 1550 {}
N 180 1460 180 1580 {}
C {lab_pin.sym} 220 1430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 1610 0 0 {name=l36 lab=vss}
N 120 1520 180 1520 {}
C {nfet.sym} 200 1660 1 0 {name=NM10 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 1680 0 0 {name=l37 lab=vss}
T {1 fin: delay matches the inverter} 236 1622 0 0 0.13 0.13 {}
C {pfet.sym} 200 1740 1 1 {name=NP10 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 1720 0 0 {name=l38 lab=vdd}
N 170 1680 170 1720 {}
N 230 1680 230 1720 {}
C {lab_pin.sym} 200 1640 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 200 1760 0 0 {name=l40 lab=vss}
N 120 1700 170 1700 {}
N 260 1520 260 1550 {}
N 270 1700 270 1730 {}
N 0 2000 120 2000 {}
N 120 1920 120 2100 {}
C {pfet.sym} 200 1860 2 1 {name=NP11 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 1860 0 1 {name=l41 lab=vdd}
T {2 fins: tap load limit} 230 1868 0 0 0.13 0.13 {}
C {nfet.sym} 200 1980 0 0 {name=NM11 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 1980 0 1 {name=l42 lab=vss}
T {2 fins: tap load limit} 230 1988 0 0 0.13 0.13 {}
N 220 1890 220 1950 {}
N 180 1860 180 1980 {}
C {lab_pin.sym} 220 1830 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 2010 0 0 {name=l44 lab=vss}
N 120 1920 180 1920 {}
C {nfet.sym} 200 2060 1 0 {name=NM12 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 2080 0 0 {name=l45 lab=vss}
T {1 fin: delay matches the inverter} 236 2022 0 0 0.13 0.13 {}
C {pfet.sym} 200 2140 1 1 {name=NP12 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 2120 0 0 {name=l46 lab=vdd}
N 170 2080 170 2120 {}
N 230 2080 230 2120 {}
C {lab_pin.sym} 200 2040 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 200 2160 0 0 {name=l48 lab=vss}
N 120 2100 170 2100 {}
N 260 1920 260 1950 {}
N 270 2100 270 2130 {}
N 0 2400 120 2400 {}
N 120 2320 120 2500 {}
C {pfet.sym} 200 2260 2 1 {name=NP13 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 2260 0 1 {name=l49 lab=vdd}
T {2 fins: tap load limit} 230 2268 0 0 0.13 0.13 {}
C {nfet.sym} 200 2380 0 0 {name=NM13 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 2380 0 1 {name=l50 lab=vss}
T {2 fins: tap load limit} 230 2388 0 0 0.13 0.13 {}
N 220 2290 220 2350 {}
N 180 2260 180 2380 {}
C {lab_pin.sym} 220 2230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 2410 0 0 {name=l52 lab=vss}
N 120 2320 180 2320 {}
C {nfet.sym} 200 2460 1 0 {name=NM14 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 2480 0 0 {name=l53 lab=vss}
T {1 fin: delay matches the inverter} 236 2422 0 0 0.13 0.13 {}
C {pfet.sym} 200 2540 1 1 {name=NP14 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 2520 0 0 {name=l54 lab=vdd}
N 170 2480 170 2520 {}
N 230 2480 230 2520 {}
C {lab_pin.sym} 200 2440 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 200 2560 0 0 {name=l56 lab=vss}
N 120 2500 170 2500 {}
N 260 2320 260 2350 {}
N 270 2500 270 2530 {}
N 0 2800 120 2800 {}
N 120 2720 120 2900 {}
C {pfet.sym} 200 2660 2 1 {name=NP15 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 2660 0 1 {name=l57 lab=vdd}
T {2 fins: tap load limit} 230 2668 0 0 0.13 0.13 {}
C {nfet.sym} 200 2780 0 0 {name=NM15 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 2780 0 1 {name=l58 lab=vss}
T {2 fins: tap load limit} 230 2788 0 0 0.13 0.13 {}
N 220 2690 220 2750 {}
N 180 2660 180 2780 {}
C {lab_pin.sym} 220 2630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 220 2810 0 0 {name=l60 lab=vss}
N 120 2720 180 2720 {}
C {nfet.sym} 200 2860 1 0 {name=NM16 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 2880 0 0 {name=l61 lab=vss}
T {1 fin: delay matches the inverter} 236 2822 0 0 0.13 0.13 {}
C {pfet.sym} 200 2940 1 1 {name=NP16 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 2920 0 0 {name=l62 lab=vdd}
N 170 2880 170 2920 {}
N 230 2880 230 2920 {}
C {lab_pin.sym} 200 2840 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 200 2960 0 0 {name=l64 lab=vss}
N 120 2900 170 2900 {}
N 260 2720 260 2750 {}
N 270 2900 270 2930 {}
C {pfet.sym} 1000 0 2 1 {name=NP17 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 0 0 1 {name=l65 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 8 0 0 0.13 0.13 {}
C {pfet.sym} 1000 90 2 1 {name=NP18 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 90 0 1 {name=l66 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 98 0 0 0.13 0.13 {}
C {nfet.sym} 1000 210 0 0 {name=NM17 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 210 0 1 {name=l67 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 218 0 0 0.13 0.13 {}
C {nfet.sym} 1000 300 0 0 {name=NM18 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 300 0 1 {name=l68 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 308 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l70 lab=vss}
N 1020 30 1020 45 {}
N 1020 45 1020 60 {}
C {lab_wire.sym} 1020 30 0 0 {name=l71 lab=leaf0_low_up}
N 1020 240 1020 255 {}
N 1020 255 1020 270 {}
C {lab_wire.sym} 1020 240 0 0 {name=l72 lab=leaf0_low_down}
N 1020 120 1020 180 {}
N 980 0 960 0 {}
N 960 0 960 300 {}
N 960 300 980 300 {}
C {lab_pin.sym} 980 90 0 0 {name=l73 lab=select3}
C {lab_pin.sym} 980 210 0 0 {name=l74 lab=select_n3}
N 1020 45 1050 45 {}
N 1020 255 1050 255 {}
C {pfet.sym} 1260 0 2 1 {name=NP19 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 0 0 1 {name=l75 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 8 0 0 0.13 0.13 {}
C {pfet.sym} 1260 90 2 1 {name=NP20 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 90 0 1 {name=l76 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 98 0 0 0.13 0.13 {}
C {nfet.sym} 1260 210 0 0 {name=NM19 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 210 0 1 {name=l77 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 218 0 0 0.13 0.13 {}
C {nfet.sym} 1260 300 0 0 {name=NM20 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 300 0 1 {name=l78 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 308 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1280 330 0 0 {name=l80 lab=vss}
N 1280 30 1280 45 {}
N 1280 45 1280 60 {}
C {lab_wire.sym} 1280 30 0 0 {name=l81 lab=leaf0_high_up}
N 1280 240 1280 255 {}
N 1280 255 1280 270 {}
C {lab_wire.sym} 1280 240 0 0 {name=l82 lab=leaf0_high_down}
N 1280 120 1280 180 {}
N 1240 0 1220 0 {}
N 1220 0 1220 300 {}
N 1220 300 1240 300 {}
C {lab_pin.sym} 1240 90 0 0 {name=l83 lab=select_n3}
C {lab_pin.sym} 1240 210 0 0 {name=l84 lab=select3}
N 1280 45 1310 45 {}
N 1280 255 1310 255 {}
N 1020 150 1080 150 {}
N 1080 150 1080 350 {}
N 1080 350 1340 350 {}
N 1340 350 1340 150 {}
N 1280 150 1340 150 {}
N 1340 150 1460 150 {}
C {lab_wire.sym} 1280 150 0 0 {name=l85 lab=leaf0}
C {pfet.sym} 1000 440 2 1 {name=NP21 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 440 0 1 {name=l86 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 448 0 0 0.13 0.13 {}
C {pfet.sym} 1000 530 2 1 {name=NP22 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 530 0 1 {name=l87 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 538 0 0 0.13 0.13 {}
C {nfet.sym} 1000 650 0 0 {name=NM21 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 650 0 1 {name=l88 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 658 0 0 0.13 0.13 {}
C {nfet.sym} 1000 740 0 0 {name=NM22 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 740 0 1 {name=l89 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 748 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 410 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1020 770 0 0 {name=l91 lab=vss}
N 1020 470 1020 485 {}
N 1020 485 1020 500 {}
C {lab_wire.sym} 1020 470 0 0 {name=l92 lab=leaf1_low_up}
N 1020 680 1020 695 {}
N 1020 695 1020 710 {}
C {lab_wire.sym} 1020 680 0 0 {name=l93 lab=leaf1_low_down}
N 1020 560 1020 620 {}
N 980 440 960 440 {}
N 960 440 960 740 {}
N 960 740 980 740 {}
C {lab_pin.sym} 980 530 0 0 {name=l94 lab=select3}
C {lab_pin.sym} 980 650 0 0 {name=l95 lab=select_n3}
N 1020 485 1050 485 {}
N 1020 695 1050 695 {}
C {pfet.sym} 1260 440 2 1 {name=NP23 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 440 0 1 {name=l96 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 448 0 0 0.13 0.13 {}
C {pfet.sym} 1260 530 2 1 {name=NP24 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 530 0 1 {name=l97 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 538 0 0 0.13 0.13 {}
C {nfet.sym} 1260 650 0 0 {name=NM23 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 650 0 1 {name=l98 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 658 0 0 0.13 0.13 {}
C {nfet.sym} 1260 740 0 0 {name=NM24 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 740 0 1 {name=l99 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 748 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 410 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1280 770 0 0 {name=l101 lab=vss}
N 1280 470 1280 485 {}
N 1280 485 1280 500 {}
C {lab_wire.sym} 1280 470 0 0 {name=l102 lab=leaf1_high_up}
N 1280 680 1280 695 {}
N 1280 695 1280 710 {}
C {lab_wire.sym} 1280 680 0 0 {name=l103 lab=leaf1_high_down}
N 1280 560 1280 620 {}
N 1240 440 1220 440 {}
N 1220 440 1220 740 {}
N 1220 740 1240 740 {}
C {lab_pin.sym} 1240 530 0 0 {name=l104 lab=select_n3}
C {lab_pin.sym} 1240 650 0 0 {name=l105 lab=select3}
N 1280 485 1310 485 {}
N 1280 695 1310 695 {}
N 1020 590 1080 590 {}
N 1080 590 1080 790 {}
N 1080 790 1340 790 {}
N 1340 790 1340 590 {}
N 1280 590 1340 590 {}
N 1340 590 1460 590 {}
C {lab_wire.sym} 1280 590 0 0 {name=l106 lab=leaf1}
C {pfet.sym} 1000 880 2 1 {name=NP25 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 880 0 1 {name=l107 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 888 0 0 0.13 0.13 {}
C {pfet.sym} 1000 970 2 1 {name=NP26 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 970 0 1 {name=l108 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 978 0 0 0.13 0.13 {}
C {nfet.sym} 1000 1090 0 0 {name=NM25 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1090 0 1 {name=l109 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 1098 0 0 0.13 0.13 {}
C {nfet.sym} 1000 1180 0 0 {name=NM26 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1180 0 1 {name=l110 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 1188 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 850 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 1210 0 0 {name=l112 lab=vss}
N 1020 910 1020 925 {}
N 1020 925 1020 940 {}
C {lab_wire.sym} 1020 910 0 0 {name=l113 lab=leaf2_low_up}
N 1020 1120 1020 1135 {}
N 1020 1135 1020 1150 {}
C {lab_wire.sym} 1020 1120 0 0 {name=l114 lab=leaf2_low_down}
N 1020 1000 1020 1060 {}
N 980 880 960 880 {}
N 960 880 960 1180 {}
N 960 1180 980 1180 {}
C {lab_pin.sym} 980 970 0 0 {name=l115 lab=select3}
C {lab_pin.sym} 980 1090 0 0 {name=l116 lab=select_n3}
N 1020 925 1050 925 {}
N 1020 1135 1050 1135 {}
C {pfet.sym} 1260 880 2 1 {name=NP27 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 880 0 1 {name=l117 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 888 0 0 0.13 0.13 {}
C {pfet.sym} 1260 970 2 1 {name=NP28 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 970 0 1 {name=l118 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 978 0 0 0.13 0.13 {}
C {nfet.sym} 1260 1090 0 0 {name=NM27 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1090 0 1 {name=l119 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 1098 0 0 0.13 0.13 {}
C {nfet.sym} 1260 1180 0 0 {name=NM28 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1180 0 1 {name=l120 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 1188 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 850 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 1210 0 0 {name=l122 lab=vss}
N 1280 910 1280 925 {}
N 1280 925 1280 940 {}
C {lab_wire.sym} 1280 910 0 0 {name=l123 lab=leaf2_high_up}
N 1280 1120 1280 1135 {}
N 1280 1135 1280 1150 {}
C {lab_wire.sym} 1280 1120 0 0 {name=l124 lab=leaf2_high_down}
N 1280 1000 1280 1060 {}
N 1240 880 1220 880 {}
N 1220 880 1220 1180 {}
N 1220 1180 1240 1180 {}
C {lab_pin.sym} 1240 970 0 0 {name=l125 lab=select_n3}
C {lab_pin.sym} 1240 1090 0 0 {name=l126 lab=select3}
N 1280 925 1310 925 {}
N 1280 1135 1310 1135 {}
N 1020 1030 1080 1030 {}
N 1080 1030 1080 1230 {}
N 1080 1230 1340 1230 {}
N 1340 1230 1340 1030 {}
N 1280 1030 1340 1030 {}
N 1340 1030 1460 1030 {}
C {lab_wire.sym} 1280 1030 0 0 {name=l127 lab=leaf2}
C {pfet.sym} 1000 1320 2 1 {name=NP29 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1320 0 1 {name=l128 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 1328 0 0 0.13 0.13 {}
C {pfet.sym} 1000 1410 2 1 {name=NP30 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1410 0 1 {name=l129 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 1418 0 0 0.13 0.13 {}
C {nfet.sym} 1000 1530 0 0 {name=NM29 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1530 0 1 {name=l130 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 1538 0 0 0.13 0.13 {}
C {nfet.sym} 1000 1620 0 0 {name=NM30 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1620 0 1 {name=l131 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 1628 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 1290 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 1020 1650 0 0 {name=l133 lab=vss}
N 1020 1350 1020 1365 {}
N 1020 1365 1020 1380 {}
C {lab_wire.sym} 1020 1350 0 0 {name=l134 lab=leaf3_low_up}
N 1020 1560 1020 1575 {}
N 1020 1575 1020 1590 {}
C {lab_wire.sym} 1020 1560 0 0 {name=l135 lab=leaf3_low_down}
N 1020 1440 1020 1500 {}
N 980 1320 960 1320 {}
N 960 1320 960 1620 {}
N 960 1620 980 1620 {}
C {lab_pin.sym} 980 1410 0 0 {name=l136 lab=select3}
C {lab_pin.sym} 980 1530 0 0 {name=l137 lab=select_n3}
N 1020 1365 1050 1365 {}
N 1020 1575 1050 1575 {}
C {pfet.sym} 1260 1320 2 1 {name=NP31 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1320 0 1 {name=l138 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 1328 0 0 0.13 0.13 {}
C {pfet.sym} 1260 1410 2 1 {name=NP32 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1410 0 1 {name=l139 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 1418 0 0 0.13 0.13 {}
C {nfet.sym} 1260 1530 0 0 {name=NM31 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1530 0 1 {name=l140 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 1538 0 0 0.13 0.13 {}
C {nfet.sym} 1260 1620 0 0 {name=NM32 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1620 0 1 {name=l141 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 1628 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 1290 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1280 1650 0 0 {name=l143 lab=vss}
N 1280 1350 1280 1365 {}
N 1280 1365 1280 1380 {}
C {lab_wire.sym} 1280 1350 0 0 {name=l144 lab=leaf3_high_up}
N 1280 1560 1280 1575 {}
N 1280 1575 1280 1590 {}
C {lab_wire.sym} 1280 1560 0 0 {name=l145 lab=leaf3_high_down}
N 1280 1440 1280 1500 {}
N 1240 1320 1220 1320 {}
N 1220 1320 1220 1620 {}
N 1220 1620 1240 1620 {}
C {lab_pin.sym} 1240 1410 0 0 {name=l146 lab=select_n3}
C {lab_pin.sym} 1240 1530 0 0 {name=l147 lab=select3}
N 1280 1365 1310 1365 {}
N 1280 1575 1310 1575 {}
N 1020 1470 1080 1470 {}
N 1080 1470 1080 1670 {}
N 1080 1670 1340 1670 {}
N 1340 1670 1340 1470 {}
N 1280 1470 1340 1470 {}
N 1340 1470 1460 1470 {}
C {lab_wire.sym} 1280 1470 0 0 {name=l148 lab=leaf3}
C {pfet.sym} 1000 1760 2 1 {name=NP33 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1760 0 1 {name=l149 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 1768 0 0 0.13 0.13 {}
C {pfet.sym} 1000 1850 2 1 {name=NP34 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1850 0 1 {name=l150 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 1858 0 0 0.13 0.13 {}
C {nfet.sym} 1000 1970 0 0 {name=NM33 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 1970 0 1 {name=l151 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 1978 0 0 0.13 0.13 {}
C {nfet.sym} 1000 2060 0 0 {name=NM34 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2060 0 1 {name=l152 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 2068 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 1730 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1020 2090 0 0 {name=l154 lab=vss}
N 1020 1790 1020 1805 {}
N 1020 1805 1020 1820 {}
C {lab_wire.sym} 1020 1790 0 0 {name=l155 lab=leaf4_low_up}
N 1020 2000 1020 2015 {}
N 1020 2015 1020 2030 {}
C {lab_wire.sym} 1020 2000 0 0 {name=l156 lab=leaf4_low_down}
N 1020 1880 1020 1940 {}
N 980 1760 960 1760 {}
N 960 1760 960 2060 {}
N 960 2060 980 2060 {}
C {lab_pin.sym} 980 1850 0 0 {name=l157 lab=select3}
C {lab_pin.sym} 980 1970 0 0 {name=l158 lab=select_n3}
N 1020 1805 1050 1805 {}
N 1020 2015 1050 2015 {}
C {pfet.sym} 1260 1760 2 1 {name=NP35 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1760 0 1 {name=l159 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 1768 0 0 0.13 0.13 {}
C {pfet.sym} 1260 1850 2 1 {name=NP36 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1850 0 1 {name=l160 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 1858 0 0 0.13 0.13 {}
C {nfet.sym} 1260 1970 0 0 {name=NM35 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 1970 0 1 {name=l161 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 1978 0 0 0.13 0.13 {}
C {nfet.sym} 1260 2060 0 0 {name=NM36 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2060 0 1 {name=l162 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 2068 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 1730 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1280 2090 0 0 {name=l164 lab=vss}
N 1280 1790 1280 1805 {}
N 1280 1805 1280 1820 {}
C {lab_wire.sym} 1280 1790 0 0 {name=l165 lab=leaf4_high_up}
N 1280 2000 1280 2015 {}
N 1280 2015 1280 2030 {}
C {lab_wire.sym} 1280 2000 0 0 {name=l166 lab=leaf4_high_down}
N 1280 1880 1280 1940 {}
N 1240 1760 1220 1760 {}
N 1220 1760 1220 2060 {}
N 1220 2060 1240 2060 {}
C {lab_pin.sym} 1240 1850 0 0 {name=l167 lab=select_n3}
C {lab_pin.sym} 1240 1970 0 0 {name=l168 lab=select3}
N 1280 1805 1310 1805 {}
N 1280 2015 1310 2015 {}
N 1020 1910 1080 1910 {}
N 1080 1910 1080 2110 {}
N 1080 2110 1340 2110 {}
N 1340 2110 1340 1910 {}
N 1280 1910 1340 1910 {}
N 1340 1910 1460 1910 {}
C {lab_wire.sym} 1280 1910 0 0 {name=l169 lab=leaf4}
C {pfet.sym} 1000 2200 2 1 {name=NP37 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2200 0 1 {name=l170 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 2208 0 0 0.13 0.13 {}
C {pfet.sym} 1000 2290 2 1 {name=NP38 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2290 0 1 {name=l171 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 2298 0 0 0.13 0.13 {}
C {nfet.sym} 1000 2410 0 0 {name=NM37 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2410 0 1 {name=l172 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 2418 0 0 0.13 0.13 {}
C {nfet.sym} 1000 2500 0 0 {name=NM38 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2500 0 1 {name=l173 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 2508 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 2170 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1020 2530 0 0 {name=l175 lab=vss}
N 1020 2230 1020 2245 {}
N 1020 2245 1020 2260 {}
C {lab_wire.sym} 1020 2230 0 0 {name=l176 lab=leaf5_low_up}
N 1020 2440 1020 2455 {}
N 1020 2455 1020 2470 {}
C {lab_wire.sym} 1020 2440 0 0 {name=l177 lab=leaf5_low_down}
N 1020 2320 1020 2380 {}
N 980 2200 960 2200 {}
N 960 2200 960 2500 {}
N 960 2500 980 2500 {}
C {lab_pin.sym} 980 2290 0 0 {name=l178 lab=select3}
C {lab_pin.sym} 980 2410 0 0 {name=l179 lab=select_n3}
N 1020 2245 1050 2245 {}
N 1020 2455 1050 2455 {}
C {pfet.sym} 1260 2200 2 1 {name=NP39 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2200 0 1 {name=l180 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 2208 0 0 0.13 0.13 {}
C {pfet.sym} 1260 2290 2 1 {name=NP40 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2290 0 1 {name=l181 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 2298 0 0 0.13 0.13 {}
C {nfet.sym} 1260 2410 0 0 {name=NM39 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2410 0 1 {name=l182 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 2418 0 0 0.13 0.13 {}
C {nfet.sym} 1260 2500 0 0 {name=NM40 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2500 0 1 {name=l183 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 2508 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 2170 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 1280 2530 0 0 {name=l185 lab=vss}
N 1280 2230 1280 2245 {}
N 1280 2245 1280 2260 {}
C {lab_wire.sym} 1280 2230 0 0 {name=l186 lab=leaf5_high_up}
N 1280 2440 1280 2455 {}
N 1280 2455 1280 2470 {}
C {lab_wire.sym} 1280 2440 0 0 {name=l187 lab=leaf5_high_down}
N 1280 2320 1280 2380 {}
N 1240 2200 1220 2200 {}
N 1220 2200 1220 2500 {}
N 1220 2500 1240 2500 {}
C {lab_pin.sym} 1240 2290 0 0 {name=l188 lab=select_n3}
C {lab_pin.sym} 1240 2410 0 0 {name=l189 lab=select3}
N 1280 2245 1310 2245 {}
N 1280 2455 1310 2455 {}
N 1020 2350 1080 2350 {}
N 1080 2350 1080 2550 {}
N 1080 2550 1340 2550 {}
N 1340 2550 1340 2350 {}
N 1280 2350 1340 2350 {}
N 1340 2350 1460 2350 {}
C {lab_wire.sym} 1280 2350 0 0 {name=l190 lab=leaf5}
C {pfet.sym} 1000 2640 2 1 {name=NP41 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2640 0 1 {name=l191 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 2648 0 0 0.13 0.13 {}
C {pfet.sym} 1000 2730 2 1 {name=NP42 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2730 0 1 {name=l192 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 2738 0 0 0.13 0.13 {}
C {nfet.sym} 1000 2850 0 0 {name=NM41 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2850 0 1 {name=l193 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 2858 0 0 0.13 0.13 {}
C {nfet.sym} 1000 2940 0 0 {name=NM42 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 2940 0 1 {name=l194 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 2948 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 2610 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1020 2970 0 0 {name=l196 lab=vss}
N 1020 2670 1020 2685 {}
N 1020 2685 1020 2700 {}
C {lab_wire.sym} 1020 2670 0 0 {name=l197 lab=leaf6_low_up}
N 1020 2880 1020 2895 {}
N 1020 2895 1020 2910 {}
C {lab_wire.sym} 1020 2880 0 0 {name=l198 lab=leaf6_low_down}
N 1020 2760 1020 2820 {}
N 980 2640 960 2640 {}
N 960 2640 960 2940 {}
N 960 2940 980 2940 {}
C {lab_pin.sym} 980 2730 0 0 {name=l199 lab=select3}
C {lab_pin.sym} 980 2850 0 0 {name=l200 lab=select_n3}
N 1020 2685 1050 2685 {}
N 1020 2895 1050 2895 {}
C {pfet.sym} 1260 2640 2 1 {name=NP43 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2640 0 1 {name=l201 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 2648 0 0 0.13 0.13 {}
C {pfet.sym} 1260 2730 2 1 {name=NP44 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2730 0 1 {name=l202 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 2738 0 0 0.13 0.13 {}
C {nfet.sym} 1260 2850 0 0 {name=NM43 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2850 0 1 {name=l203 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 2858 0 0 0.13 0.13 {}
C {nfet.sym} 1260 2940 0 0 {name=NM44 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 2940 0 1 {name=l204 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 2948 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 2610 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1280 2970 0 0 {name=l206 lab=vss}
N 1280 2670 1280 2685 {}
N 1280 2685 1280 2700 {}
C {lab_wire.sym} 1280 2670 0 0 {name=l207 lab=leaf6_high_up}
N 1280 2880 1280 2895 {}
N 1280 2895 1280 2910 {}
C {lab_wire.sym} 1280 2880 0 0 {name=l208 lab=leaf6_high_down}
N 1280 2760 1280 2820 {}
N 1240 2640 1220 2640 {}
N 1220 2640 1220 2940 {}
N 1220 2940 1240 2940 {}
C {lab_pin.sym} 1240 2730 0 0 {name=l209 lab=select_n3}
C {lab_pin.sym} 1240 2850 0 0 {name=l210 lab=select3}
N 1280 2685 1310 2685 {}
N 1280 2895 1310 2895 {}
N 1020 2790 1080 2790 {}
N 1080 2790 1080 2990 {}
N 1080 2990 1340 2990 {}
N 1340 2990 1340 2790 {}
N 1280 2790 1340 2790 {}
N 1340 2790 1460 2790 {}
C {lab_wire.sym} 1280 2790 0 0 {name=l211 lab=leaf6}
C {pfet.sym} 1000 3080 2 1 {name=NP45 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 3080 0 1 {name=l212 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 3088 0 0 0.13 0.13 {}
C {pfet.sym} 1000 3170 2 1 {name=NP46 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 3170 0 1 {name=l213 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1030 3178 0 0 0.13 0.13 {}
C {nfet.sym} 1000 3290 0 0 {name=NM45 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 3290 0 1 {name=l214 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 3298 0 0 0.13 0.13 {}
C {nfet.sym} 1000 3380 0 0 {name=NM46 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1020 3380 0 1 {name=l215 lab=vss}
T {3 fins: leaf input, same load on every tap} 1030 3388 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 3050 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1020 3410 0 0 {name=l217 lab=vss}
N 1020 3110 1020 3125 {}
N 1020 3125 1020 3140 {}
C {lab_wire.sym} 1020 3110 0 0 {name=l218 lab=leaf7_low_up}
N 1020 3320 1020 3335 {}
N 1020 3335 1020 3350 {}
C {lab_wire.sym} 1020 3320 0 0 {name=l219 lab=leaf7_low_down}
N 1020 3200 1020 3260 {}
N 980 3080 960 3080 {}
N 960 3080 960 3380 {}
N 960 3380 980 3380 {}
C {lab_pin.sym} 980 3170 0 0 {name=l220 lab=select3}
C {lab_pin.sym} 980 3290 0 0 {name=l221 lab=select_n3}
N 1020 3125 1050 3125 {}
N 1020 3335 1050 3335 {}
C {pfet.sym} 1260 3080 2 1 {name=NP47 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 3080 0 1 {name=l222 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 3088 0 0 0.13 0.13 {}
C {pfet.sym} 1260 3170 2 1 {name=NP48 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 3170 0 1 {name=l223 lab=vdd}
T {3 fins: leaf input, same load on every tap} 1290 3178 0 0 0.13 0.13 {}
C {nfet.sym} 1260 3290 0 0 {name=NM47 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 3290 0 1 {name=l224 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 3298 0 0 0.13 0.13 {}
C {nfet.sym} 1260 3380 0 0 {name=NM48 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1280 3380 0 1 {name=l225 lab=vss}
T {3 fins: leaf input, same load on every tap} 1290 3388 0 0 0.13 0.13 {}
C {lab_pin.sym} 1280 3050 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1280 3410 0 0 {name=l227 lab=vss}
N 1280 3110 1280 3125 {}
N 1280 3125 1280 3140 {}
C {lab_wire.sym} 1280 3110 0 0 {name=l228 lab=leaf7_high_up}
N 1280 3320 1280 3335 {}
N 1280 3335 1280 3350 {}
C {lab_wire.sym} 1280 3320 0 0 {name=l229 lab=leaf7_high_down}
N 1280 3200 1280 3260 {}
N 1240 3080 1220 3080 {}
N 1220 3080 1220 3380 {}
N 1220 3380 1240 3380 {}
C {lab_pin.sym} 1240 3170 0 0 {name=l230 lab=select_n3}
C {lab_pin.sym} 1240 3290 0 0 {name=l231 lab=select3}
N 1280 3125 1310 3125 {}
N 1280 3335 1310 3335 {}
N 1020 3230 1080 3230 {}
N 1080 3230 1080 3430 {}
N 1080 3430 1340 3430 {}
N 1340 3430 1340 3230 {}
N 1280 3230 1340 3230 {}
N 1340 3230 1460 3230 {}
C {lab_wire.sym} 1280 3230 0 0 {name=l232 lab=leaf7}
N 230 100 270 100 {}
N 270 100 340 100 {}
N 340 100 340 150 {}
N 340 150 960 150 {}
C {lab_wire.sym} 230 100 0 0 {name=l233 lab=true0}
N 220 2720 260 2720 {}
N 260 2720 600 2720 {}
N 600 2720 600 -50 {}
N 600 -50 1200 -50 {}
N 1200 -50 1200 50 {}
N 1200 50 1220 50 {}
C {lab_wire.sym} 220 2720 0 0 {name=l234 lab=comp7}
N 230 500 270 500 {}
N 270 500 380 500 {}
N 380 500 380 590 {}
N 380 590 960 590 {}
C {lab_wire.sym} 230 500 0 0 {name=l235 lab=true1}
N 220 2320 260 2320 {}
N 260 2320 560 2320 {}
N 560 2320 560 390 {}
N 560 390 1200 390 {}
N 1200 390 1200 490 {}
N 1200 490 1220 490 {}
C {lab_wire.sym} 220 2320 0 0 {name=l236 lab=comp6}
N 230 1300 270 1300 {}
N 270 1300 460 1300 {}
N 460 1300 460 1030 {}
N 460 1030 960 1030 {}
C {lab_wire.sym} 230 1300 0 0 {name=l237 lab=true3}
N 220 1520 260 1520 {}
N 260 1520 480 1520 {}
N 480 1520 480 830 {}
N 480 830 1200 830 {}
N 1200 830 1200 930 {}
N 1200 930 1220 930 {}
C {lab_wire.sym} 220 1520 0 0 {name=l238 lab=comp4}
N 230 900 270 900 {}
N 270 900 420 900 {}
N 420 900 420 1470 {}
N 420 1470 960 1470 {}
C {lab_wire.sym} 230 900 0 0 {name=l239 lab=true2}
N 220 1920 260 1920 {}
N 260 1920 520 1920 {}
N 520 1920 520 1270 {}
N 520 1270 1200 1270 {}
N 1200 1270 1200 1370 {}
N 1200 1370 1220 1370 {}
C {lab_wire.sym} 220 1920 0 0 {name=l240 lab=comp5}
N 230 2900 270 2900 {}
N 270 2900 620 2900 {}
N 620 2900 620 1910 {}
N 620 1910 960 1910 {}
C {lab_wire.sym} 230 2900 0 0 {name=l241 lab=true7}
N 220 -80 260 -80 {}
N 260 -80 320 -80 {}
N 320 -80 320 1710 {}
N 320 1710 1200 1710 {}
N 1200 1710 1200 1810 {}
N 1200 1810 1220 1810 {}
C {lab_wire.sym} 220 -80 0 0 {name=l242 lab=comp0}
N 230 2500 270 2500 {}
N 270 2500 580 2500 {}
N 580 2500 580 2350 {}
N 580 2350 960 2350 {}
C {lab_wire.sym} 230 2500 0 0 {name=l243 lab=true6}
N 220 320 260 320 {}
N 260 320 360 320 {}
N 360 320 360 2150 {}
N 360 2150 1200 2150 {}
N 1200 2150 1200 2250 {}
N 1200 2250 1220 2250 {}
C {lab_wire.sym} 220 320 0 0 {name=l244 lab=comp1}
N 230 1700 270 1700 {}
N 270 1700 500 1700 {}
N 500 1700 500 2790 {}
N 500 2790 960 2790 {}
C {lab_wire.sym} 230 1700 0 0 {name=l245 lab=true4}
N 220 1120 260 1120 {}
N 260 1120 440 1120 {}
N 440 1120 440 2590 {}
N 440 2590 1200 2590 {}
N 1200 2590 1200 2690 {}
N 1200 2690 1220 2690 {}
C {lab_wire.sym} 220 1120 0 0 {name=l246 lab=comp3}
N 230 2100 270 2100 {}
N 270 2100 540 2100 {}
N 540 2100 540 3230 {}
N 540 3230 960 3230 {}
C {lab_wire.sym} 230 2100 0 0 {name=l247 lab=true5}
N 220 720 260 720 {}
N 260 720 400 720 {}
N 400 720 400 3030 {}
N 400 3030 1200 3030 {}
N 1200 3030 1200 3130 {}
N 1200 3130 1220 3130 {}
C {lab_wire.sym} 220 720 0 0 {name=l248 lab=comp2}
N 1400 150 1400 190 {}
N 1400 590 1400 630 {}
N 1400 1030 1400 1070 {}
N 1400 1470 1400 1510 {}
N 1400 1910 1400 1950 {}
N 1400 2350 1400 2390 {}
N 1400 2790 1400 2830 {}
N 1400 3230 1400 3270 {}
T {The input network of tap_mux and the load that each of its three multiplexers puts on a tap.
Leaf g holds position n < 8 and position 15 - n, where g = n ^ (n >> 1) on p[2:0],
and select3, the polarity, picks tap n or the complement of tap 7 - n.
The leaf outputs carry their wire load here and tap_tree adds none. 96 transistors.} 0 3500 0 0 0.2 0.2 {}
C {wire_clk.sym} 260 -30 0 0 {name=CW1}
C {wire_clk.sym} 270 150 0 0 {name=CW2}
C {wire_clk.sym} 260 370 0 0 {name=CW3}
C {wire_clk.sym} 270 550 0 0 {name=CW4}
C {wire_clk.sym} 260 770 0 0 {name=CW5}
C {wire_clk.sym} 270 950 0 0 {name=CW6}
C {wire_clk.sym} 260 1170 0 0 {name=CW7}
C {wire_clk.sym} 270 1350 0 0 {name=CW8}
C {wire_clk.sym} 260 1570 0 0 {name=CW9}
C {wire_clk.sym} 270 1750 0 0 {name=CW10}
C {wire_clk.sym} 260 1970 0 0 {name=CW11}
C {wire_clk.sym} 270 2150 0 0 {name=CW12}
C {wire_clk.sym} 260 2370 0 0 {name=CW13}
C {wire_clk.sym} 270 2550 0 0 {name=CW14}
C {wire_clk.sym} 260 2770 0 0 {name=CW15}
C {wire_clk.sym} 270 2950 0 0 {name=CW16}
C {wire_clk.sym} 1050 65 0 0 {name=CW17}
C {wire_clk.sym} 1050 275 0 0 {name=CW18}
C {wire_clk.sym} 1310 65 0 0 {name=CW19}
C {wire_clk.sym} 1310 275 0 0 {name=CW20}
C {wire_clk.sym} 1050 505 0 0 {name=CW21}
C {wire_clk.sym} 1050 715 0 0 {name=CW22}
C {wire_clk.sym} 1310 505 0 0 {name=CW23}
C {wire_clk.sym} 1310 715 0 0 {name=CW24}
C {wire_clk.sym} 1050 945 0 0 {name=CW25}
C {wire_clk.sym} 1050 1155 0 0 {name=CW26}
C {wire_clk.sym} 1310 945 0 0 {name=CW27}
C {wire_clk.sym} 1310 1155 0 0 {name=CW28}
C {wire_clk.sym} 1050 1385 0 0 {name=CW29}
C {wire_clk.sym} 1050 1595 0 0 {name=CW30}
C {wire_clk.sym} 1310 1385 0 0 {name=CW31}
C {wire_clk.sym} 1310 1595 0 0 {name=CW32}
C {wire_clk.sym} 1050 1825 0 0 {name=CW33}
C {wire_clk.sym} 1050 2035 0 0 {name=CW34}
C {wire_clk.sym} 1310 1825 0 0 {name=CW35}
C {wire_clk.sym} 1310 2035 0 0 {name=CW36}
C {wire_clk.sym} 1050 2265 0 0 {name=CW37}
C {wire_clk.sym} 1050 2475 0 0 {name=CW38}
C {wire_clk.sym} 1310 2265 0 0 {name=CW39}
C {wire_clk.sym} 1310 2475 0 0 {name=CW40}
C {wire_clk.sym} 1050 2705 0 0 {name=CW41}
C {wire_clk.sym} 1050 2915 0 0 {name=CW42}
C {wire_clk.sym} 1310 2705 0 0 {name=CW43}
C {wire_clk.sym} 1310 2915 0 0 {name=CW44}
C {wire_clk.sym} 1050 3145 0 0 {name=CW45}
C {wire_clk.sym} 1050 3355 0 0 {name=CW46}
C {wire_clk.sym} 1310 3145 0 0 {name=CW47}
C {wire_clk.sym} 1310 3355 0 0 {name=CW48}
C {wire_clk.sym} 1400 210 0 0 {name=CW49}
C {wire_clk.sym} 1400 650 0 0 {name=CW50}
C {wire_clk.sym} 1400 1090 0 0 {name=CW51}
C {wire_clk.sym} 1400 1530 0 0 {name=CW52}
C {wire_clk.sym} 1400 1970 0 0 {name=CW53}
C {wire_clk.sym} 1400 2410 0 0 {name=CW54}
C {wire_clk.sym} 1400 2850 0 0 {name=CW55}
C {wire_clk.sym} 1400 3290 0 0 {name=CW56}
