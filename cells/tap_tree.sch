v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tap_tree.sch    tap tree, outputs and Gray position register of one tap_mux
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=leaf0}
C {ipin.sym} 0 100 0 0 {name=p2 lab=leaf1}
C {ipin.sym} 0 200 0 0 {name=p3 lab=leaf2}
C {ipin.sym} 0 300 0 0 {name=p4 lab=leaf3}
C {ipin.sym} 0 400 0 0 {name=p5 lab=leaf4}
C {ipin.sym} 0 500 0 0 {name=p6 lab=leaf5}
C {ipin.sym} 0 600 0 0 {name=p7 lab=leaf6}
C {ipin.sym} 0 700 0 0 {name=p8 lab=leaf7}
C {ipin.sym} 0 1000 0 0 {name=p9 lab=p0}
C {ipin.sym} 0 1260 0 0 {name=p10 lab=p1}
C {ipin.sym} 0 1520 0 0 {name=p11 lab=p2}
C {ipin.sym} 0 1780 0 0 {name=p12 lab=p3}
C {ipin.sym} 0 2180 0 0 {name=p13 lab=rst_n}
C {opin.sym} 800 1800 0 0 {name=p14 lab=select3}
C {opin.sym} 800 1760 0 0 {name=p15 lab=select_n3}
C {opin.sym} 1560 250 0 0 {name=p16 lab=ck}
C {opin.sym} 1560 480 0 0 {name=p17 lab=ckb}
C {iopin.sym} 0 -300 0 0 {name=p18 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p19 lab=vss}
T {Tap tree} 200 -120 0 0 0.3 0.3 {}
T {Outputs} 1180 -120 0 0 0.3 0.3 {}
C {mux_pass.sym} 300 50 0 0 {name=xpair0}
T {xpair0} 230 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=vss}
N 0 0 180 0 {}
N 180 0 180 30 {}
N 180 30 200 30 {}
N 0 100 160 100 {}
N 160 100 160 70 {}
N 160 70 200 70 {}
C {lab_pin.sym} 280 130 0 0 {name=l3 lab=select0}
C {lab_pin.sym} 320 130 0 1 {name=l4 lab=select_n0}
C {mux_pass.sym} 300 250 0 0 {name=xpair1}
T {xpair1} 230 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l6 lab=vss}
N 0 200 180 200 {}
N 180 200 180 230 {}
N 180 230 200 230 {}
N 0 300 160 300 {}
N 160 300 160 270 {}
N 160 270 200 270 {}
C {lab_pin.sym} 280 330 0 0 {name=l7 lab=select0}
C {lab_pin.sym} 320 330 0 1 {name=l8 lab=select_n0}
C {mux_pass.sym} 300 450 0 0 {name=xpair2}
T {xpair2} 230 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 370 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=l10 lab=vss}
N 0 400 180 400 {}
N 180 400 180 430 {}
N 180 430 200 430 {}
N 0 500 160 500 {}
N 160 500 160 470 {}
N 160 470 200 470 {}
C {lab_pin.sym} 280 530 0 0 {name=l11 lab=select0}
C {lab_pin.sym} 320 530 0 1 {name=l12 lab=select_n0}
C {mux_pass.sym} 300 650 0 0 {name=xpair3}
T {xpair3} 230 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 570 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 570 0 1 {name=l14 lab=vss}
N 0 600 180 600 {}
N 180 600 180 630 {}
N 180 630 200 630 {}
N 0 700 160 700 {}
N 160 700 160 670 {}
N 160 670 200 670 {}
C {lab_pin.sym} 280 730 0 0 {name=l15 lab=select0}
C {lab_pin.sym} 320 730 0 1 {name=l16 lab=select_n0}
C {mux_select.sym} 700 150 0 0 {name=xquad0}
T {xquad0} 630 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 720 70 0 1 {name=l18 lab=vss}
N 400 50 560 50 {}
N 560 50 560 130 {}
N 560 130 600 130 {}
C {lab_wire.sym} 400 50 0 0 {name=l19 lab=pair0}
N 400 250 540 250 {}
N 540 250 540 170 {}
N 540 170 600 170 {}
C {lab_wire.sym} 400 250 0 0 {name=l20 lab=pair1}
C {lab_pin.sym} 680 230 0 0 {name=l21 lab=select1}
C {lab_pin.sym} 720 230 0 1 {name=l22 lab=select_n1}
N 500 50 500 80 {}
C {wire_clk.sym} 500 100 0 0 {name=CW1}
N 500 250 500 280 {}
C {wire_clk.sym} 500 300 0 0 {name=CW2}
C {mux_select.sym} 700 550 0 0 {name=xquad1}
T {xquad1} 630 495 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 470 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 470 0 1 {name=l24 lab=vss}
N 400 450 560 450 {}
N 560 450 560 530 {}
N 560 530 600 530 {}
C {lab_wire.sym} 400 450 0 0 {name=l25 lab=pair2}
N 400 650 540 650 {}
N 540 650 540 570 {}
N 540 570 600 570 {}
C {lab_wire.sym} 400 650 0 0 {name=l26 lab=pair3}
C {lab_pin.sym} 680 630 0 0 {name=l27 lab=select1}
C {lab_pin.sym} 720 630 0 1 {name=l28 lab=select_n1}
N 500 450 500 480 {}
C {wire_clk.sym} 500 500 0 0 {name=CW3}
N 500 650 500 680 {}
C {wire_clk.sym} 500 700 0 0 {name=CW4}
C {pfet.sym} 1000 0 2 1 {name=NP1 model=pmos_lvt L=20n nfin=5}
C {lab_pin.sym} 1020 0 0 1 {name=l29 lab=vdd}
T {5 fins: rise matches the fall} 1030 8 0 0 0.13 0.13 {}
C {pfet.sym} 1000 90 2 1 {name=NP2 model=pmos_lvt L=20n nfin=5}
C {lab_pin.sym} 1020 90 0 1 {name=l30 lab=vdd}
T {5 fins: rise matches the fall} 1030 98 0 0 0.13 0.13 {}
C {nfet.sym} 1000 210 0 0 {name=NM1 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1020 210 0 1 {name=l31 lab=vss}
T {4 fins: drives the output split} 1030 218 0 0 0.13 0.13 {}
C {nfet.sym} 1000 300 0 0 {name=NM2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1020 300 0 1 {name=l32 lab=vss}
T {4 fins: drives the output split} 1030 308 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l34 lab=vss}
N 1020 30 1020 45 {}
N 1020 45 1020 60 {}
C {lab_wire.sym} 1020 30 0 0 {name=l35 lab=merged_n_low_up}
N 1020 240 1020 255 {}
N 1020 255 1020 270 {}
C {lab_wire.sym} 1020 240 0 0 {name=l36 lab=merged_n_low_down}
N 1020 120 1020 180 {}
N 980 0 960 0 {}
N 960 0 960 300 {}
N 960 300 980 300 {}
C {lab_pin.sym} 980 90 0 0 {name=l37 lab=select2}
C {lab_pin.sym} 980 210 0 0 {name=l38 lab=select_n2}
N 1020 45 1050 45 {}
C {wire_clk.sym} 1050 65 0 0 {name=CW5}
N 1020 255 1050 255 {}
C {wire_clk.sym} 1050 275 0 0 {name=CW6}
N 800 150 880 150 {}
N 880 150 960 150 {}
C {lab_wire.sym} 800 150 0 0 {name=l39 lab=quad0}
N 880 150 880 180 {}
C {wire_clk.sym} 880 200 0 0 {name=CW7}
C {pfet.sym} 1000 400 2 1 {name=NP3 model=pmos_lvt L=20n nfin=5}
C {lab_pin.sym} 1020 400 0 1 {name=l40 lab=vdd}
T {5 fins: rise matches the fall} 1030 408 0 0 0.13 0.13 {}
C {pfet.sym} 1000 490 2 1 {name=NP4 model=pmos_lvt L=20n nfin=5}
C {lab_pin.sym} 1020 490 0 1 {name=l41 lab=vdd}
T {5 fins: rise matches the fall} 1030 498 0 0 0.13 0.13 {}
C {nfet.sym} 1000 610 0 0 {name=NM3 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1020 610 0 1 {name=l42 lab=vss}
T {4 fins: drives the output split} 1030 618 0 0 0.13 0.13 {}
C {nfet.sym} 1000 700 0 0 {name=NM4 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1020 700 0 1 {name=l43 lab=vss}
T {4 fins: drives the output split} 1030 708 0 0 0.13 0.13 {}
C {lab_pin.sym} 1020 370 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1020 730 0 0 {name=l45 lab=vss}
N 1020 430 1020 445 {}
N 1020 445 1020 460 {}
C {lab_wire.sym} 1020 430 0 0 {name=l46 lab=merged_n_high_up}
N 1020 640 1020 655 {}
N 1020 655 1020 670 {}
C {lab_wire.sym} 1020 640 0 0 {name=l47 lab=merged_n_high_down}
N 1020 520 1020 580 {}
N 980 400 960 400 {}
N 960 400 960 700 {}
N 960 700 980 700 {}
C {lab_pin.sym} 980 490 0 0 {name=l48 lab=select_n2}
C {lab_pin.sym} 980 610 0 0 {name=l49 lab=select2}
N 1020 445 1050 445 {}
C {wire_clk.sym} 1050 465 0 0 {name=CW8}
N 1020 655 1050 655 {}
C {wire_clk.sym} 1050 675 0 0 {name=CW9}
N 800 550 880 550 {}
N 880 550 960 550 {}
C {lab_wire.sym} 800 550 0 0 {name=l50 lab=quad1}
N 880 550 880 580 {}
C {wire_clk.sym} 880 600 0 0 {name=CW10}
N 1020 150 1060 150 {}
N 1060 150 1060 550 {}
N 1060 550 1020 550 {}
C {lab_wire.sym} 1020 150 0 0 {name=l51 lab=merged_n}
N 1060 350 1100 350 {}
N 1100 350 1140 350 {}
N 1100 350 1100 380 {}
C {wire_clk.sym} 1100 400 0 0 {name=CW11}
N 1140 250 1140 480 {}
C {nfet.sym} 1240 210 1 0 {name=NM5 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1240 230 0 0 {name=l52 lab=vss}
T {3 fins: delay matches the inverter} 1276 172 0 0 0.13 0.13 {}
C {pfet.sym} 1240 290 1 1 {name=NP5 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1240 270 0 0 {name=l53 lab=vdd}
N 1210 230 1210 270 {}
N 1270 230 1270 270 {}
C {lab_pin.sym} 1240 190 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1240 310 0 0 {name=l55 lab=vss}
N 1140 250 1210 250 {}
C {pfet.sym} 1240 420 2 1 {name=NP6 model=pmos_lvt L=20n nfin=6}
C {lab_pin.sym} 1260 420 0 1 {name=l56 lab=vdd}
T {6 fins: edge matches the pass gate} 1270 428 0 0 0.13 0.13 {}
C {nfet.sym} 1240 540 0 0 {name=NM6 model=nmos_lvt L=20n nfin=6}
C {lab_pin.sym} 1260 540 0 1 {name=l57 lab=vss}
T {6 fins: edge matches the pass gate} 1270 548 0 0 0.13 0.13 {}
N 1260 450 1260 510 {}
N 1220 420 1220 540 {}
C {lab_pin.sym} 1260 390 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1260 570 0 0 {name=l59 lab=vss}
N 1140 480 1220 480 {}
C {pfet.sym} 1440 190 2 1 {name=NP7 model=pmos_lvt L=20n nfin=10}
C {lab_pin.sym} 1460 190 0 1 {name=l60 lab=vdd}
T {10 fins: 20 fins outside, 27 of register clock} 1470 198 0 0 0.13 0.13 {}
C {nfet.sym} 1440 310 0 0 {name=NM7 model=nmos_lvt L=20n nfin=10}
C {lab_pin.sym} 1460 310 0 1 {name=l61 lab=vss}
T {10 fins: 20 fins outside, 27 of register clock} 1470 318 0 0 0.13 0.13 {}
N 1460 220 1460 280 {}
N 1420 190 1420 310 {}
C {lab_pin.sym} 1460 160 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1460 340 0 0 {name=l63 lab=vss}
N 1270 250 1340 250 {}
N 1340 250 1420 250 {}
C {lab_wire.sym} 1270 250 0 0 {name=l64 lab=ck_drive}
N 1340 250 1340 280 {}
C {wire_clk.sym} 1340 300 0 0 {name=CW12}
C {pfet.sym} 1440 420 2 1 {name=NP8 model=pmos_lvt L=20n nfin=10}
C {lab_pin.sym} 1460 420 0 1 {name=l65 lab=vdd}
T {10 fins: 20 fins outside, 28 of register clock} 1470 428 0 0 0.13 0.13 {}
C {nfet.sym} 1440 540 0 0 {name=NM8 model=nmos_lvt L=20n nfin=10}
C {lab_pin.sym} 1460 540 0 1 {name=l66 lab=vss}
T {10 fins: 20 fins outside, 28 of register clock} 1470 548 0 0 0.13 0.13 {}
N 1460 450 1460 510 {}
N 1420 420 1420 540 {}
C {lab_pin.sym} 1460 390 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1460 570 0 0 {name=l68 lab=vss}
N 1260 480 1340 480 {}
N 1340 480 1420 480 {}
C {lab_wire.sym} 1260 480 0 0 {name=l69 lab=ckb_drive}
N 1340 480 1340 510 {}
C {wire_clk.sym} 1340 530 0 0 {name=CW13}
N 1460 250 1560 250 {}
N 1460 480 1560 480 {}
T {merged_n} 1070 330 0 0 0.15 0.15 {}
T {ck_drive} 1280 230 0 0 0.15 0.15 {}
T {ckb_drive} 1280 460 0 0 0.15 0.15 {}
T {Position register} 100 870 0 0 0.3 0.3 {}
C {mux_latch.sym} 200 1000 0 0 {name=xfirst0}
T {xfirst0} 130 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 920 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 220 920 0 1 {name=l71 lab=vss}
N 0 1000 100 1000 {}
C {lab_pin.sym} 180 1080 0 0 {name=l72 lab=ckb}
C {lab_pin.sym} 220 1080 0 1 {name=l73 lab=ck}
N 300 1020 340 1020 {}
C {lab_pin.sym} 340 1020 0 1 {name=l74 lab=first_n0}
N 320 1020 320 1050 {}
C {wire.sym} 320 1070 0 0 {name=CW14}
C {mux_flop.sym} 600 1000 0 0 {name=xstore0}
T {xstore0} 530 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 920 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 920 0 1 {name=l76 lab=vss}
N 300 980 400 980 {}
N 400 980 400 1000 {}
N 400 1000 500 1000 {}
C {lab_wire.sym} 300 980 0 0 {name=l77 lab=first0}
N 400 980 400 940 {}
C {wire.sym} 400 960 0 0 {name=CW15}
T {first0} 320 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1080 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 600 1080 0 0 {name=l79 lab=ckb}
C {lab_pin.sym} 640 1080 0 1 {name=l80 lab=released}
N 700 980 800 980 {}
C {lab_pin.sym} 800 980 0 1 {name=l81 lab=select0}
N 750 980 750 950 {}
C {wire.sym} 750 970 0 0 {name=CW16}
N 700 1020 800 1020 {}
C {lab_pin.sym} 800 1020 0 1 {name=l82 lab=select_n0}
N 750 1020 750 1050 {}
C {wire.sym} 750 1070 0 0 {name=CW17}
C {mux_latch.sym} 200 1260 0 0 {name=xfirst1}
T {xfirst1} 130 1205 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1180 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1180 0 1 {name=l84 lab=vss}
N 0 1260 100 1260 {}
C {lab_pin.sym} 180 1340 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 220 1340 0 1 {name=l86 lab=ck}
N 300 1280 340 1280 {}
C {lab_pin.sym} 340 1280 0 1 {name=l87 lab=first_n1}
N 320 1280 320 1310 {}
C {wire.sym} 320 1330 0 0 {name=CW18}
C {mux_flop.sym} 600 1260 0 0 {name=xstore1}
T {xstore1} 530 1205 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 1180 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 620 1180 0 1 {name=l89 lab=vss}
N 300 1240 400 1240 {}
N 400 1240 400 1260 {}
N 400 1260 500 1260 {}
C {lab_wire.sym} 300 1240 0 0 {name=l90 lab=first1}
N 400 1240 400 1200 {}
C {wire.sym} 400 1220 0 0 {name=CW19}
T {first1} 320 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1340 0 0 {name=l91 lab=ck}
C {lab_pin.sym} 600 1340 0 0 {name=l92 lab=ckb}
C {lab_pin.sym} 640 1340 0 1 {name=l93 lab=released}
N 700 1240 800 1240 {}
C {lab_pin.sym} 800 1240 0 1 {name=l94 lab=select1}
N 750 1240 750 1210 {}
C {wire.sym} 750 1230 0 0 {name=CW20}
N 700 1280 800 1280 {}
C {lab_pin.sym} 800 1280 0 1 {name=l95 lab=select_n1}
N 750 1280 750 1310 {}
C {wire.sym} 750 1330 0 0 {name=CW21}
C {mux_latch.sym} 200 1520 0 0 {name=xfirst2}
T {xfirst2} 130 1465 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1440 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 220 1440 0 1 {name=l97 lab=vss}
N 0 1520 100 1520 {}
C {lab_pin.sym} 180 1600 0 0 {name=l98 lab=ckb}
C {lab_pin.sym} 220 1600 0 1 {name=l99 lab=ck}
N 300 1540 340 1540 {}
C {lab_pin.sym} 340 1540 0 1 {name=l100 lab=first_n2}
N 320 1540 320 1570 {}
C {wire.sym} 320 1590 0 0 {name=CW22}
C {mux_flop.sym} 600 1520 0 0 {name=xstore2}
T {xstore2} 530 1465 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 1440 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 620 1440 0 1 {name=l102 lab=vss}
N 300 1500 400 1500 {}
N 400 1500 400 1520 {}
N 400 1520 500 1520 {}
C {lab_wire.sym} 300 1500 0 0 {name=l103 lab=first2}
N 400 1500 400 1460 {}
C {wire.sym} 400 1480 0 0 {name=CW23}
T {first2} 320 1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1600 0 0 {name=l104 lab=ck}
C {lab_pin.sym} 600 1600 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 640 1600 0 1 {name=l106 lab=released}
N 700 1500 800 1500 {}
C {lab_pin.sym} 800 1500 0 1 {name=l107 lab=select2}
N 750 1500 750 1470 {}
C {wire.sym} 750 1490 0 0 {name=CW24}
N 700 1540 800 1540 {}
C {lab_pin.sym} 800 1540 0 1 {name=l108 lab=select_n2}
N 750 1540 750 1570 {}
C {wire.sym} 750 1590 0 0 {name=CW25}
C {mux_latch.sym} 200 1780 0 0 {name=xfirst3}
T {xfirst3} 130 1725 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1700 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 220 1700 0 1 {name=l110 lab=vss}
N 0 1780 100 1780 {}
C {lab_pin.sym} 180 1860 0 0 {name=l111 lab=ckb}
C {lab_pin.sym} 220 1860 0 1 {name=l112 lab=ck}
N 300 1800 340 1800 {}
C {lab_pin.sym} 340 1800 0 1 {name=l113 lab=first_n3}
N 320 1800 320 1830 {}
C {wire.sym} 320 1850 0 0 {name=CW26}
C {mux_polarity_flop.sym} 600 1780 0 0 {name=xstore3}
T {xstore3} 530 1725 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1860 0 1 {name=l114 lab=sync4}
C {lab_pin.sym} 580 1700 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 620 1700 0 1 {name=l116 lab=vss}
N 300 1760 400 1760 {}
N 400 1760 400 1780 {}
N 400 1780 500 1780 {}
C {lab_wire.sym} 300 1760 0 0 {name=l117 lab=first3}
N 400 1760 400 1720 {}
C {wire.sym} 400 1740 0 0 {name=CW27}
T {first3} 320 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1860 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 580 1860 0 0 {name=l119 lab=ckb}
C {lab_pin.sym} 620 1860 0 1 {name=l120 lab=released}
N 700 1760 800 1760 {}
N 750 1760 750 1730 {}
C {wire.sym} 750 1750 0 0 {name=CW28}
N 700 1800 800 1800 {}
N 750 1800 750 1830 {}
C {wire.sym} 750 1850 0 0 {name=CW29}
T {Each bit is captured by a static latch on the rising edge of ck, which has the high half period
to resolve a late code change, and then by a falling-edge flop that drives its select lines.
p3 and its complement come from their own slaves and reach their leaves first.} 900 960 0 0 0.2 0.2 {}
T {Reset synchroniser} 100 2010 0 0 0.3 0.3 {}
C {pfet.sym} 200 2180 2 1 {name=NP9 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 2180 0 1 {name=l121 lab=vdd}
T {3 fins: outruns the clocked pull-down} 230 2188 0 0 0.13 0.13 {}
N 0 2180 180 2180 {}
C {lab_pin.sym} 220 2150 0 0 {name=l122 lab=vdd}
C {nfet.sym} 200 2300 0 0 {name=NM9 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 220 2300 0 1 {name=l123 lab=vss}
T {1 fin: samples a constant zero} 230 2308 0 0 0.13 0.13 {}
C {lab_pin.sym} 180 2300 0 0 {name=l124 lab=ckb}
C {lab_pin.sym} 220 2330 0 0 {name=l125 lab=vss}
N 220 2210 220 2240 {}
N 220 2240 220 2270 {}
C {lab_wire.sym} 220 2210 0 0 {name=l126 lab=sync2}
N 220 2240 340 2240 {}
T {sync2} 240 2220 0 0 0.15 0.15 {}
C {pfet.sym} 360 2180 2 1 {name=NP10 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 380 2180 0 1 {name=l127 lab=vdd}
T {1 fin: synchroniser} 390 2188 0 0 0.13 0.13 {}
C {nfet.sym} 360 2300 0 0 {name=NM10 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 380 2300 0 1 {name=l128 lab=vss}
T {1 fin: synchroniser} 390 2308 0 0 0.13 0.13 {}
N 380 2210 380 2270 {}
N 340 2180 340 2300 {}
C {lab_pin.sym} 380 2150 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 380 2330 0 0 {name=l130 lab=vss}
C {nfet.sym} 480 2200 1 0 {name=NM11 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 480 2220 0 0 {name=l131 lab=vss}
T {1 fin: synchroniser} 516 2162 0 0 0.13 0.13 {}
C {pfet.sym} 480 2280 1 1 {name=NP11 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 480 2260 0 0 {name=l132 lab=vdd}
N 450 2220 450 2260 {}
N 510 2220 510 2260 {}
C {lab_pin.sym} 480 2180 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 480 2300 0 0 {name=l134 lab=ckb}
N 380 2240 450 2240 {}
C {lab_wire.sym} 380 2240 0 0 {name=l135 lab=sync2_n}
C {pfet.sym} 620 2180 2 1 {name=NP12 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 640 2180 0 1 {name=l136 lab=vdd}
T {1 fin: synchroniser} 650 2188 0 0 0.13 0.13 {}
C {nfet.sym} 620 2300 0 0 {name=NM12 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 640 2300 0 1 {name=l137 lab=vss}
T {1 fin: synchroniser} 650 2308 0 0 0.13 0.13 {}
N 640 2210 640 2270 {}
N 600 2180 600 2300 {}
C {lab_pin.sym} 640 2150 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 640 2330 0 0 {name=l139 lab=vss}
N 510 2240 600 2240 {}
C {lab_wire.sym} 510 2240 0 0 {name=l140 lab=sync3}
C {nfet.sym} 740 2200 1 0 {name=NM13 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 740 2220 0 0 {name=l141 lab=vss}
T {1 fin: synchroniser} 776 2162 0 0 0.13 0.13 {}
C {pfet.sym} 740 2280 1 1 {name=NP13 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 740 2260 0 0 {name=l142 lab=vdd}
N 710 2220 710 2260 {}
N 770 2220 770 2260 {}
C {lab_pin.sym} 740 2180 0 0 {name=l143 lab=ckb}
C {lab_pin.sym} 740 2300 0 0 {name=l144 lab=ck}
N 640 2240 710 2240 {}
C {lab_wire.sym} 640 2240 0 0 {name=l145 lab=sync3_n}
C {pfet.sym} 820 2080 2 1 {name=NP14 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 840 2080 0 1 {name=l146 lab=vdd}
T {3 fins: outruns the latch input} 850 2088 0 0 0.13 0.13 {}
C {lab_pin.sym} 840 2050 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 800 2080 0 0 {name=l148 lab=rst_n}
N 770 2240 840 2240 {}
N 840 2240 900 2240 {}
N 900 2240 940 2240 {}
N 840 2110 840 2240 {}
C {pfet.sym} 960 2180 2 1 {name=NP15 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 980 2180 0 1 {name=l149 lab=vdd}
T {2 fins: drives five resets} 990 2188 0 0 0.13 0.13 {}
C {nfet.sym} 960 2300 0 0 {name=NM14 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 980 2300 0 1 {name=l150 lab=vss}
T {2 fins: drives five resets} 990 2308 0 0 0.13 0.13 {}
N 980 2210 980 2270 {}
N 940 2180 940 2300 {}
C {lab_pin.sym} 980 2150 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 980 2330 0 0 {name=l152 lab=vss}
N 900 2240 900 2340 {}
C {lab_pin.sym} 900 2340 0 1 {name=l153 lab=sync4}
N 980 2240 1080 2240 {}
C {lab_pin.sym} 1080 2240 0 1 {name=l154 lab=released}
N 260 2240 260 2240 {}
N 400 2240 400 2270 {}
N 540 2240 540 2270 {}
N 680 2240 680 2270 {}
N 870 2240 870 2270 {}
N 1020 2240 1020 2270 {}
C {wire.sym} 400 2260 0 0 {name=CW30}
C {wire.sym} 540 2260 0 0 {name=CW31}
C {wire.sym} 680 2260 0 0 {name=CW32}
C {wire.sym} 870 2260 0 0 {name=CW33}
C {wire.sym} 1020 2260 0 0 {name=CW34}
C {wire.sym} 260 2260 0 0 {name=CW35}
T {sync2_n} 380 2220 0 0 0.15 0.15 {}
T {sync3} 510 2220 0 0 0.15 0.15 {}
T {sync3_n} 650 2220 0 0 0.15 0.15 {}
T {rst_n forces sync2 and sync4 at once, and the release follows two falling edges of ck.
The first stage samples a constant zero, so it has no master. Reset forces position 0,
so the clock that runs the register never stops.} 0 2440 0 0 0.2 0.2 {}
T {Position n (Gray code p = n ^ (n >> 1)) selects tap n for n < 8 and the complement of tap 15 - n otherwise.
Every path from a tap to ck passes the same gates and loads: splitter, leaf, pass gate, two clocked inverters, output split.
A one-step move switches exactly one 2:1 multiplexer on the selected path while its old and new inputs are both low.
154 transistors.} 0 -240 0 0 0.2 0.2 {}
