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
C {ipin.sym} 0 220 0 0 {name=p2 lab=t1}
C {ipin.sym} 0 440 0 0 {name=p3 lab=t2}
C {ipin.sym} 0 660 0 0 {name=p4 lab=t3}
C {ipin.sym} 0 880 0 0 {name=p5 lab=t4}
C {ipin.sym} 0 1100 0 0 {name=p6 lab=t5}
C {ipin.sym} 0 1320 0 0 {name=p7 lab=t6}
C {ipin.sym} 0 1540 0 0 {name=p8 lab=t7}
C {ipin.sym} 0 -300 0 0 {name=p9 lab=select3}
C {ipin.sym} 0 -270 0 0 {name=p10 lab=select_n3}
C {opin.sym} 1140 0 0 0 {name=p11 lab=leaf0}
C {opin.sym} 1140 220 0 0 {name=p12 lab=leaf1}
C {opin.sym} 1140 440 0 0 {name=p13 lab=leaf2}
C {opin.sym} 1140 660 0 0 {name=p14 lab=leaf3}
C {opin.sym} 1140 880 0 0 {name=p15 lab=leaf4}
C {opin.sym} 1140 1100 0 0 {name=p16 lab=leaf5}
C {opin.sym} 1140 1320 0 0 {name=p17 lab=leaf6}
C {opin.sym} 1140 1540 0 0 {name=p18 lab=leaf7}
C {iopin.sym} 0 -240 0 0 {name=p19 lab=vdd}
C {iopin.sym} 0 -210 0 0 {name=p20 lab=vss}
T {Tap splitters} 100 -120 0 0 0.3 0.3 {}
T {Polarity leaves} 700 -120 0 0 0.3 0.3 {}
C {mux_split.sym} 300 0 0 0 {name=xsplit0}
T {xsplit0} 230 -55 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -80 0 1 {name=l2 lab=vss}
N 0 0 200 0 {}
N 400 -20 460 -20 {}
C {lab_pin.sym} 460 -20 0 1 {name=l3 lab=true0}
N 430 -20 430 -50 {}
C {wire_clk.sym} 430 -30 0 0 {name=CW1}
N 400 20 460 20 {}
C {lab_pin.sym} 460 20 0 1 {name=l4 lab=comp0}
N 430 20 430 50 {}
C {wire_clk.sym} 430 70 0 0 {name=CW2}
C {mux_split.sym} 300 220 0 0 {name=xsplit1}
T {xsplit1} 230 165 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 140 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 140 0 1 {name=l6 lab=vss}
N 0 220 200 220 {}
N 400 200 460 200 {}
C {lab_pin.sym} 460 200 0 1 {name=l7 lab=true1}
N 430 200 430 170 {}
C {wire_clk.sym} 430 190 0 0 {name=CW3}
N 400 240 460 240 {}
C {lab_pin.sym} 460 240 0 1 {name=l8 lab=comp1}
N 430 240 430 270 {}
C {wire_clk.sym} 430 290 0 0 {name=CW4}
C {mux_split.sym} 300 440 0 0 {name=xsplit2}
T {xsplit2} 230 385 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 360 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 360 0 1 {name=l10 lab=vss}
N 0 440 200 440 {}
N 400 420 460 420 {}
C {lab_pin.sym} 460 420 0 1 {name=l11 lab=true2}
N 430 420 430 390 {}
C {wire_clk.sym} 430 410 0 0 {name=CW5}
N 400 460 460 460 {}
C {lab_pin.sym} 460 460 0 1 {name=l12 lab=comp2}
N 430 460 430 490 {}
C {wire_clk.sym} 430 510 0 0 {name=CW6}
C {mux_split.sym} 300 660 0 0 {name=xsplit3}
T {xsplit3} 230 605 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 580 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 580 0 1 {name=l14 lab=vss}
N 0 660 200 660 {}
N 400 640 460 640 {}
C {lab_pin.sym} 460 640 0 1 {name=l15 lab=true3}
N 430 640 430 610 {}
C {wire_clk.sym} 430 630 0 0 {name=CW7}
N 400 680 460 680 {}
C {lab_pin.sym} 460 680 0 1 {name=l16 lab=comp3}
N 430 680 430 710 {}
C {wire_clk.sym} 430 730 0 0 {name=CW8}
C {mux_split.sym} 300 880 0 0 {name=xsplit4}
T {xsplit4} 230 825 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 800 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 800 0 1 {name=l18 lab=vss}
N 0 880 200 880 {}
N 400 860 460 860 {}
C {lab_pin.sym} 460 860 0 1 {name=l19 lab=true4}
N 430 860 430 830 {}
C {wire_clk.sym} 430 850 0 0 {name=CW9}
N 400 900 460 900 {}
C {lab_pin.sym} 460 900 0 1 {name=l20 lab=comp4}
N 430 900 430 930 {}
C {wire_clk.sym} 430 950 0 0 {name=CW10}
C {mux_split.sym} 300 1100 0 0 {name=xsplit5}
T {xsplit5} 230 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1020 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 1020 0 1 {name=l22 lab=vss}
N 0 1100 200 1100 {}
N 400 1080 460 1080 {}
C {lab_pin.sym} 460 1080 0 1 {name=l23 lab=true5}
N 430 1080 430 1050 {}
C {wire_clk.sym} 430 1070 0 0 {name=CW11}
N 400 1120 460 1120 {}
C {lab_pin.sym} 460 1120 0 1 {name=l24 lab=comp5}
N 430 1120 430 1150 {}
C {wire_clk.sym} 430 1170 0 0 {name=CW12}
C {mux_split.sym} 300 1320 0 0 {name=xsplit6}
T {xsplit6} 230 1265 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1240 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 1240 0 1 {name=l26 lab=vss}
N 0 1320 200 1320 {}
N 400 1300 460 1300 {}
C {lab_pin.sym} 460 1300 0 1 {name=l27 lab=true6}
N 430 1300 430 1270 {}
C {wire_clk.sym} 430 1290 0 0 {name=CW13}
N 400 1340 460 1340 {}
C {lab_pin.sym} 460 1340 0 1 {name=l28 lab=comp6}
N 430 1340 430 1370 {}
C {wire_clk.sym} 430 1390 0 0 {name=CW14}
C {mux_split.sym} 300 1540 0 0 {name=xsplit7}
T {xsplit7} 230 1485 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1460 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 1460 0 1 {name=l30 lab=vss}
N 0 1540 200 1540 {}
N 400 1520 460 1520 {}
C {lab_pin.sym} 460 1520 0 1 {name=l31 lab=true7}
N 430 1520 430 1490 {}
C {wire_clk.sym} 430 1510 0 0 {name=CW15}
N 400 1560 460 1560 {}
C {lab_pin.sym} 460 1560 0 1 {name=l32 lab=comp7}
N 430 1560 430 1590 {}
C {wire_clk.sym} 430 1610 0 0 {name=CW16}
C {mux_select.sym} 900 0 0 0 {name=xleaf0}
T {xleaf0} 830 -55 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 -80 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 920 -80 0 1 {name=l34 lab=vss}
N 740 -20 800 -20 {}
C {lab_pin.sym} 740 -20 0 0 {name=l35 lab=true0}
N 740 20 800 20 {}
C {lab_pin.sym} 740 20 0 0 {name=l36 lab=comp7}
C {lab_pin.sym} 880 80 0 0 {name=l37 lab=select3}
C {lab_pin.sym} 920 80 0 1 {name=l38 lab=select_n3}
N 1000 0 1140 0 {}
N 1060 0 1060 40 {}
C {wire_clk.sym} 1060 60 0 0 {name=CW17}
C {mux_select.sym} 900 220 0 0 {name=xleaf1}
T {xleaf1} 830 165 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 140 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 140 0 1 {name=l40 lab=vss}
N 740 200 800 200 {}
C {lab_pin.sym} 740 200 0 0 {name=l41 lab=true1}
N 740 240 800 240 {}
C {lab_pin.sym} 740 240 0 0 {name=l42 lab=comp6}
C {lab_pin.sym} 880 300 0 0 {name=l43 lab=select3}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=select_n3}
N 1000 220 1140 220 {}
N 1060 220 1060 260 {}
C {wire_clk.sym} 1060 280 0 0 {name=CW18}
C {mux_select.sym} 900 440 0 0 {name=xleaf2}
T {xleaf2} 830 385 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 360 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 360 0 1 {name=l46 lab=vss}
N 740 420 800 420 {}
C {lab_pin.sym} 740 420 0 0 {name=l47 lab=true3}
N 740 460 800 460 {}
C {lab_pin.sym} 740 460 0 0 {name=l48 lab=comp4}
C {lab_pin.sym} 880 520 0 0 {name=l49 lab=select3}
C {lab_pin.sym} 920 520 0 1 {name=l50 lab=select_n3}
N 1000 440 1140 440 {}
N 1060 440 1060 480 {}
C {wire_clk.sym} 1060 500 0 0 {name=CW19}
C {mux_select.sym} 900 660 0 0 {name=xleaf3}
T {xleaf3} 830 605 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 580 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 920 580 0 1 {name=l52 lab=vss}
N 740 640 800 640 {}
C {lab_pin.sym} 740 640 0 0 {name=l53 lab=true2}
N 740 680 800 680 {}
C {lab_pin.sym} 740 680 0 0 {name=l54 lab=comp5}
C {lab_pin.sym} 880 740 0 0 {name=l55 lab=select3}
C {lab_pin.sym} 920 740 0 1 {name=l56 lab=select_n3}
N 1000 660 1140 660 {}
N 1060 660 1060 700 {}
C {wire_clk.sym} 1060 720 0 0 {name=CW20}
C {mux_select.sym} 900 880 0 0 {name=xleaf4}
T {xleaf4} 830 825 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 800 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l58 lab=vss}
N 740 860 800 860 {}
C {lab_pin.sym} 740 860 0 0 {name=l59 lab=true7}
N 740 900 800 900 {}
C {lab_pin.sym} 740 900 0 0 {name=l60 lab=comp0}
C {lab_pin.sym} 880 960 0 0 {name=l61 lab=select3}
C {lab_pin.sym} 920 960 0 1 {name=l62 lab=select_n3}
N 1000 880 1140 880 {}
N 1060 880 1060 920 {}
C {wire_clk.sym} 1060 940 0 0 {name=CW21}
C {mux_select.sym} 900 1100 0 0 {name=xleaf5}
T {xleaf5} 830 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 1020 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 1020 0 1 {name=l64 lab=vss}
N 740 1080 800 1080 {}
C {lab_pin.sym} 740 1080 0 0 {name=l65 lab=true6}
N 740 1120 800 1120 {}
C {lab_pin.sym} 740 1120 0 0 {name=l66 lab=comp1}
C {lab_pin.sym} 880 1180 0 0 {name=l67 lab=select3}
C {lab_pin.sym} 920 1180 0 1 {name=l68 lab=select_n3}
N 1000 1100 1140 1100 {}
N 1060 1100 1060 1140 {}
C {wire_clk.sym} 1060 1160 0 0 {name=CW22}
C {mux_select.sym} 900 1320 0 0 {name=xleaf6}
T {xleaf6} 830 1265 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 1240 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 920 1240 0 1 {name=l70 lab=vss}
N 740 1300 800 1300 {}
C {lab_pin.sym} 740 1300 0 0 {name=l71 lab=true4}
N 740 1340 800 1340 {}
C {lab_pin.sym} 740 1340 0 0 {name=l72 lab=comp3}
C {lab_pin.sym} 880 1400 0 0 {name=l73 lab=select3}
C {lab_pin.sym} 920 1400 0 1 {name=l74 lab=select_n3}
N 1000 1320 1140 1320 {}
N 1060 1320 1060 1360 {}
C {wire_clk.sym} 1060 1380 0 0 {name=CW23}
C {mux_select.sym} 900 1540 0 0 {name=xleaf7}
T {xleaf7} 830 1485 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 1460 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 920 1460 0 1 {name=l76 lab=vss}
N 740 1520 800 1520 {}
C {lab_pin.sym} 740 1520 0 0 {name=l77 lab=true5}
N 740 1560 800 1560 {}
C {lab_pin.sym} 740 1560 0 0 {name=l78 lab=comp2}
C {lab_pin.sym} 880 1620 0 0 {name=l79 lab=select3}
C {lab_pin.sym} 920 1620 0 1 {name=l80 lab=select_n3}
N 1000 1540 1140 1540 {}
N 1060 1540 1060 1580 {}
C {wire_clk.sym} 1060 1600 0 0 {name=CW24}
T {The input network of tap_mux and the load that each of its three multiplexers puts on a tap.
Leaf g holds position n < 8 and position 15 - n, where g = n ^ (n >> 1) on p[2:0],
and select3, the polarity, picks tap n or the complement of tap 7 - n.
The leaf outputs carry their wire load here and tap_tree adds none. 96 transistors.} 0 1820 0 0 0.2 0.2 {}
