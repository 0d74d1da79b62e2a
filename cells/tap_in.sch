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
C {opin.sym} 1340 110 0 0 {name=p11 lab=leaf0}
C {opin.sym} 1340 330 0 0 {name=p12 lab=leaf1}
C {opin.sym} 1340 550 0 0 {name=p13 lab=leaf2}
C {opin.sym} 1340 770 0 0 {name=p14 lab=leaf3}
C {opin.sym} 1340 990 0 0 {name=p15 lab=leaf4}
C {opin.sym} 1340 1210 0 0 {name=p16 lab=leaf5}
C {opin.sym} 1340 1430 0 0 {name=p17 lab=leaf6}
C {opin.sym} 1340 1650 0 0 {name=p18 lab=leaf7}
C {iopin.sym} 0 -240 0 0 {name=p19 lab=vdd}
C {iopin.sym} 0 -210 0 0 {name=p20 lab=vss}
T {Tap splitters} 100 -120 0 0 0.3 0.3 {}
T {Polarity leaves} 1000 -120 0 0 0.3 0.3 {}
C {mux_split.sym} 300 0 0 0 {name=xsplit0}
T {xsplit0} 230 -55 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -80 0 1 {name=l2 lab=vss}
N 0 0 200 0 {}
N 420 -20 420 -50 {}
C {wire_clk.sym} 420 -30 0 0 {name=CW1}
N 420 20 420 50 {}
C {wire_clk.sym} 420 70 0 0 {name=CW2}
C {mux_split.sym} 300 220 0 0 {name=xsplit1}
T {xsplit1} 230 165 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 140 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 140 0 1 {name=l4 lab=vss}
N 0 220 200 220 {}
N 420 200 420 170 {}
C {wire_clk.sym} 420 190 0 0 {name=CW3}
N 420 240 420 270 {}
C {wire_clk.sym} 420 290 0 0 {name=CW4}
C {mux_split.sym} 300 440 0 0 {name=xsplit2}
T {xsplit2} 230 385 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 360 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 360 0 1 {name=l6 lab=vss}
N 0 440 200 440 {}
N 420 420 420 390 {}
C {wire_clk.sym} 420 410 0 0 {name=CW5}
N 420 460 420 490 {}
C {wire_clk.sym} 420 510 0 0 {name=CW6}
C {mux_split.sym} 300 660 0 0 {name=xsplit3}
T {xsplit3} 230 605 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 580 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 580 0 1 {name=l8 lab=vss}
N 0 660 200 660 {}
N 420 640 420 610 {}
C {wire_clk.sym} 420 630 0 0 {name=CW7}
N 420 680 420 710 {}
C {wire_clk.sym} 420 730 0 0 {name=CW8}
C {mux_split.sym} 300 880 0 0 {name=xsplit4}
T {xsplit4} 230 825 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 800 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 800 0 1 {name=l10 lab=vss}
N 0 880 200 880 {}
N 420 860 420 830 {}
C {wire_clk.sym} 420 850 0 0 {name=CW9}
N 420 900 420 930 {}
C {wire_clk.sym} 420 950 0 0 {name=CW10}
C {mux_split.sym} 300 1100 0 0 {name=xsplit5}
T {xsplit5} 230 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1020 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 1020 0 1 {name=l12 lab=vss}
N 0 1100 200 1100 {}
N 420 1080 420 1050 {}
C {wire_clk.sym} 420 1070 0 0 {name=CW11}
N 420 1120 420 1150 {}
C {wire_clk.sym} 420 1170 0 0 {name=CW12}
C {mux_split.sym} 300 1320 0 0 {name=xsplit6}
T {xsplit6} 230 1265 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1240 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 1240 0 1 {name=l14 lab=vss}
N 0 1320 200 1320 {}
N 420 1300 420 1270 {}
C {wire_clk.sym} 420 1290 0 0 {name=CW13}
N 420 1340 420 1370 {}
C {wire_clk.sym} 420 1390 0 0 {name=CW14}
C {mux_split.sym} 300 1540 0 0 {name=xsplit7}
T {xsplit7} 230 1485 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1460 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 1460 0 1 {name=l16 lab=vss}
N 0 1540 200 1540 {}
N 420 1520 420 1490 {}
C {wire_clk.sym} 420 1510 0 0 {name=CW15}
N 420 1560 420 1590 {}
C {wire_clk.sym} 420 1610 0 0 {name=CW16}
C {mux_select.sym} 1100 110 0 0 {name=xleaf0}
T {xleaf0} 1030 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l18 lab=vss}
N 400 -20 420 -20 {}
N 420 -20 460 -20 {}
N 460 -20 460 90 {}
N 460 90 1000 90 {}
C {lab_wire.sym} 400 -20 0 0 {name=l19 lab=true0}
N 400 1560 420 1560 {}
N 420 1560 760 1560 {}
N 760 1560 760 130 {}
N 760 130 1000 130 {}
C {lab_wire.sym} 400 1560 0 0 {name=l20 lab=comp7}
C {lab_pin.sym} 1080 190 0 0 {name=l21 lab=select3}
C {lab_pin.sym} 1120 190 0 1 {name=l22 lab=select_n3}
N 1200 110 1340 110 {}
N 1260 110 1260 150 {}
C {wire_clk.sym} 1260 170 0 0 {name=CW17}
C {mux_select.sym} 1100 330 0 0 {name=xleaf1}
T {xleaf1} 1030 275 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 250 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 250 0 1 {name=l24 lab=vss}
N 400 200 420 200 {}
N 420 200 500 200 {}
N 500 200 500 310 {}
N 500 310 1000 310 {}
C {lab_wire.sym} 400 200 0 0 {name=l25 lab=true1}
N 400 1340 420 1340 {}
N 420 1340 720 1340 {}
N 720 1340 720 350 {}
N 720 350 1000 350 {}
C {lab_wire.sym} 400 1340 0 0 {name=l26 lab=comp6}
C {lab_pin.sym} 1080 410 0 0 {name=l27 lab=select3}
C {lab_pin.sym} 1120 410 0 1 {name=l28 lab=select_n3}
N 1200 330 1340 330 {}
N 1260 330 1260 370 {}
C {wire_clk.sym} 1260 390 0 0 {name=CW18}
C {mux_select.sym} 1100 550 0 0 {name=xleaf2}
T {xleaf2} 1030 495 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 470 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1120 470 0 1 {name=l30 lab=vss}
N 400 640 420 640 {}
N 420 640 580 640 {}
N 580 640 580 530 {}
N 580 530 1000 530 {}
C {lab_wire.sym} 400 640 0 0 {name=l31 lab=true3}
N 400 900 420 900 {}
N 420 900 640 900 {}
N 640 900 640 570 {}
N 640 570 1000 570 {}
C {lab_wire.sym} 400 900 0 0 {name=l32 lab=comp4}
C {lab_pin.sym} 1080 630 0 0 {name=l33 lab=select3}
C {lab_pin.sym} 1120 630 0 1 {name=l34 lab=select_n3}
N 1200 550 1340 550 {}
N 1260 550 1260 590 {}
C {wire_clk.sym} 1260 610 0 0 {name=CW19}
C {mux_select.sym} 1100 770 0 0 {name=xleaf3}
T {xleaf3} 1030 715 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 690 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1120 690 0 1 {name=l36 lab=vss}
N 400 420 420 420 {}
N 420 420 540 420 {}
N 540 420 540 750 {}
N 540 750 1000 750 {}
C {lab_wire.sym} 400 420 0 0 {name=l37 lab=true2}
N 400 1120 420 1120 {}
N 420 1120 680 1120 {}
N 680 1120 680 790 {}
N 680 790 1000 790 {}
C {lab_wire.sym} 400 1120 0 0 {name=l38 lab=comp5}
C {lab_pin.sym} 1080 850 0 0 {name=l39 lab=select3}
C {lab_pin.sym} 1120 850 0 1 {name=l40 lab=select_n3}
N 1200 770 1340 770 {}
N 1260 770 1260 810 {}
C {wire_clk.sym} 1260 830 0 0 {name=CW20}
C {mux_select.sym} 1100 990 0 0 {name=xleaf4}
T {xleaf4} 1030 935 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 910 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 910 0 1 {name=l42 lab=vss}
N 400 1520 420 1520 {}
N 420 1520 740 1520 {}
N 740 1520 740 970 {}
N 740 970 1000 970 {}
C {lab_wire.sym} 400 1520 0 0 {name=l43 lab=true7}
N 400 20 420 20 {}
N 420 20 480 20 {}
N 480 20 480 1010 {}
N 480 1010 1000 1010 {}
C {lab_wire.sym} 400 20 0 0 {name=l44 lab=comp0}
C {lab_pin.sym} 1080 1070 0 0 {name=l45 lab=select3}
C {lab_pin.sym} 1120 1070 0 1 {name=l46 lab=select_n3}
N 1200 990 1340 990 {}
N 1260 990 1260 1030 {}
C {wire_clk.sym} 1260 1050 0 0 {name=CW21}
C {mux_select.sym} 1100 1210 0 0 {name=xleaf5}
T {xleaf5} 1030 1155 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 1130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 1130 0 1 {name=l48 lab=vss}
N 400 1300 420 1300 {}
N 420 1300 700 1300 {}
N 700 1300 700 1190 {}
N 700 1190 1000 1190 {}
C {lab_wire.sym} 400 1300 0 0 {name=l49 lab=true6}
N 400 240 420 240 {}
N 420 240 520 240 {}
N 520 240 520 1230 {}
N 520 1230 1000 1230 {}
C {lab_wire.sym} 400 240 0 0 {name=l50 lab=comp1}
C {lab_pin.sym} 1080 1290 0 0 {name=l51 lab=select3}
C {lab_pin.sym} 1120 1290 0 1 {name=l52 lab=select_n3}
N 1200 1210 1340 1210 {}
N 1260 1210 1260 1250 {}
C {wire_clk.sym} 1260 1270 0 0 {name=CW22}
C {mux_select.sym} 1100 1430 0 0 {name=xleaf6}
T {xleaf6} 1030 1375 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 1350 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 1350 0 1 {name=l54 lab=vss}
N 400 860 420 860 {}
N 420 860 620 860 {}
N 620 860 620 1410 {}
N 620 1410 1000 1410 {}
C {lab_wire.sym} 400 860 0 0 {name=l55 lab=true4}
N 400 680 420 680 {}
N 420 680 600 680 {}
N 600 680 600 1450 {}
N 600 1450 1000 1450 {}
C {lab_wire.sym} 400 680 0 0 {name=l56 lab=comp3}
C {lab_pin.sym} 1080 1510 0 0 {name=l57 lab=select3}
C {lab_pin.sym} 1120 1510 0 1 {name=l58 lab=select_n3}
N 1200 1430 1340 1430 {}
N 1260 1430 1260 1470 {}
C {wire_clk.sym} 1260 1490 0 0 {name=CW23}
C {mux_select.sym} 1100 1650 0 0 {name=xleaf7}
T {xleaf7} 1030 1595 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 1570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1120 1570 0 1 {name=l60 lab=vss}
N 400 1080 420 1080 {}
N 420 1080 660 1080 {}
N 660 1080 660 1630 {}
N 660 1630 1000 1630 {}
C {lab_wire.sym} 400 1080 0 0 {name=l61 lab=true5}
N 400 460 420 460 {}
N 420 460 560 460 {}
N 560 460 560 1670 {}
N 560 1670 1000 1670 {}
C {lab_wire.sym} 400 460 0 0 {name=l62 lab=comp2}
C {lab_pin.sym} 1080 1730 0 0 {name=l63 lab=select3}
C {lab_pin.sym} 1120 1730 0 1 {name=l64 lab=select_n3}
N 1200 1650 1340 1650 {}
N 1260 1650 1260 1690 {}
C {wire_clk.sym} 1260 1710 0 0 {name=CW24}
T {The input network of tap_mux and the load that each of its three multiplexers puts on a tap.
Leaf g holds position n < 8 and position 15 - n, where g = n ^ (n >> 1) on p[2:0],
and select3, the polarity, picks tap n or the complement of tap 7 - n.
The leaf outputs carry their wire load here and tap_tree adds none. 96 transistors.} 0 1900 0 0 0.2 0.2 {}
