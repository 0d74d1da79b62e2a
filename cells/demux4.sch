v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -560 1700 -560 {}
T {demux4.sch    1:4 demultiplexer on two clocks} -100 -540 0 0 0.4 0.4 {}
L 4 -100 -480 1700 -480 {}
T {Ports} -100 -440 0 0 0.3 0.3 {}
L 4 -100 -405 200 -405 {}
C {ipin.sym} -100 -370 0 0 {name=p1 lab=d}
C {ipin.sym} -100 -340 0 0 {name=p2 lab=clk}
C {ipin.sym} -100 -310 0 0 {name=p3 lab=clk2g}
C {opin.sym} 50 -370 0 0 {name=p4 lab=q0}
C {opin.sym} 50 -340 0 0 {name=p5 lab=q1}
C {opin.sym} 50 -310 0 0 {name=p6 lab=q2}
C {opin.sym} 50 -280 0 0 {name=p7 lab=q3}
C {iopin.sym} 50 -250 0 0 {name=p8 lab=vdd}
C {iopin.sym} 50 -220 0 0 {name=p9 lab=vss}
T {Notes} 350 -440 0 0 0.3 0.3 {}
L 4 350 -405 1250 -405 {}
T {Every flop is two clocked inverters with no keeper. Its nodes hold their charge only while both clocks
run (see demux4_hold for the slowest clock that still holds).
Stage 1 takes d on the falling clk edge. The master's NMOS gate sits on the clk pin and its PMOS gate
one inverter later, so the hold time stays below the sampler's clock-to-output on the instance whose
sampler launches on that same edge.
Stage 2 takes both stage 1 outputs on the rising clk2g edge and moves q0 and q1 on to q2 and q3. Each
flop feeds the next from its slave node and the outputs through one inverter, so q0 to q3 are true.} 350 -390 0 0 0.2 0.2 {}
T {Clock phases} -100 -220 0 0 0.3 0.3 {}
L 4 -100 -185 150 -185 {}
C {pfet.sym} 150 230 2 1 {name=NPC1 model=pmos_lvt L=20n nfin=2}
T {2 fins: four 2-fin clock gates} 0 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 230 0 1 {name=l1 lab=vdd}
C {nfet.sym} 150 320 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=2}
T {2 fins: four 2-fin clock gates} 0 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 320 0 1 {name=l2 lab=vss}
N 170 260 170 290 {}
C {lab_pin.sym} 170 200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 170 350 0 1 {name=l4 lab=vss}
N 130 230 100 230 {}
N 100 230 100 120 {}
N 100 120 660 120 {}
N 100 320 130 320 {}
N 100 230 100 320 {}
N 20 120 100 120 {}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=clk}
N 170 275 230 275 {}
N 230 275 230 150 {}
N 230 150 700 150 {}
C {pfet.sym} 150 560 2 1 {name=NPC2 model=pmos_lvt L=20n nfin=2}
T {2 fins: eight 1-fin clock gates} 0 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 560 0 1 {name=l6 lab=vdd}
C {nfet.sym} 150 650 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=2}
T {2 fins: eight 1-fin clock gates} 0 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 650 0 1 {name=l7 lab=vss}
N 170 590 170 620 {}
C {lab_pin.sym} 170 530 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 170 680 0 1 {name=l9 lab=vss}
N 130 560 100 560 {}
N 100 560 100 650 {}
N 100 650 130 650 {}
N 20 605 100 605 {}
C {lab_pin.sym} 20 605 0 0 {name=l10 lab=clk2g}
N 170 605 1000 605 {}
N 1000 605 1000 180 {}
N 980 160 980 550 {}
C {lab_pin.sym} 980 160 0 0 {name=l11 lab=clk2g}
T {Stage 1, falling clk} 300 -220 0 0 0.3 0.3 {}
L 4 300 -185 800 -185 {}
C {dyn_flop4g.sym} 400 0 0 0 {name=XS0}
C {lab_pin.sym} 400 -80 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 440 80 0 1 {name=l13 lab=vss}
C {dyn_flop4g.sym} 700 0 0 0 {name=XS1}
C {lab_pin.sym} 700 -80 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 740 80 0 1 {name=l15 lab=vss}
N 280 -20 320 -20 {}
C {lab_pin.sym} 280 -20 0 0 {name=l16 lab=d}
N 480 -20 620 -20 {}
N 360 80 360 120 {}
N 400 80 400 150 {}
N 660 80 660 120 {}
N 700 80 700 150 {}
N 780 -20 840 -20 {}
C {wire.sym} 840 0 0 0 {name=CW1}
T {Stage 2, rising clk2g} 1000 -220 0 0 0.3 0.3 {}
L 4 1000 -185 1600 -185 {}
C {dyn_flop2g.sym} 1100 0 0 0 {name=XQ0}
C {lab_pin.sym} 1100 -80 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1140 80 0 1 {name=l18 lab=vss}
C {dyn_flop2g.sym} 1400 0 0 0 {name=XQ2}
C {lab_pin.sym} 1400 -80 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1440 80 0 1 {name=l20 lab=vss}
C {dyn_flop2g.sym} 1100 360 0 0 {name=XQ1}
C {lab_pin.sym} 1100 280 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1140 440 0 1 {name=l22 lab=vss}
C {dyn_flop2g.sym} 1400 360 0 0 {name=XQ3}
C {lab_pin.sym} 1400 280 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1440 440 0 1 {name=l24 lab=vss}
N 480 20 540 20 {}
N 540 20 540 -120 {}
N 540 -120 990 -120 {}
N 990 -120 990 -20 {}
N 990 -20 1020 -20 {}
N 780 20 820 20 {}
N 820 20 820 340 {}
N 820 340 1020 340 {}
N 1180 -20 1320 -20 {}
N 1180 340 1320 340 {}
N 1000 180 1060 180 {}
N 1060 180 1360 180 {}
N 980 210 1100 210 {}
N 1100 210 1400 210 {}
N 1060 80 1060 180 {}
N 1100 80 1100 210 {}
N 1360 80 1360 180 {}
N 1400 80 1400 210 {}
N 1000 520 1060 520 {}
N 1060 520 1360 520 {}
N 980 550 1100 550 {}
N 1100 550 1400 550 {}
N 1060 440 1060 520 {}
N 1100 440 1100 550 {}
N 1360 440 1360 520 {}
N 1400 440 1400 550 {}
N 1180 20 1230 20 {}
C {lab_pin.sym} 1230 20 0 1 {name=l25 lab=q0}
N 1180 380 1230 380 {}
C {lab_pin.sym} 1230 380 0 1 {name=l26 lab=q1}
N 1480 20 1530 20 {}
C {lab_pin.sym} 1530 20 0 1 {name=l27 lab=q2}
N 1480 380 1530 380 {}
C {lab_pin.sym} 1530 380 0 1 {name=l28 lab=q3}
N 1480 -20 1540 -20 {}
C {wire.sym} 1540 0 0 0 {name=CW2}
N 1480 340 1540 340 {}
C {wire.sym} 1540 360 0 0 {name=CW3}
C {wire.sym} 200 295 0 0 {name=CW4}
C {wire.sym} 600 625 0 0 {name=CW5}
C {wire.sym} 560 0 0 0 {name=CW6}
C {wire.sym} 700 -100 0 0 {name=CW7}
C {wire.sym} 820 220 0 0 {name=CW8}
C {wire.sym} 1240 0 0 0 {name=CW9}
C {wire.sym} 1240 360 0 0 {name=CW10}
C {lab_wire.sym} 230 200 0 0 {name=l29 sig_type=std_logic lab=clk_bar}
C {lab_wire.sym} 400 605 0 0 {name=l30 sig_type=std_logic lab=clk2g_bar}
C {lab_wire.sym} 600 -20 0 0 {name=l31 sig_type=std_logic lab=s0_slave}
C {lab_wire.sym} 810 -20 0 0 {name=l32 sig_type=std_logic lab=s1_slave}
C {lab_wire.sym} 750 -120 0 0 {name=l33 sig_type=std_logic lab=s0_bar}
C {lab_wire.sym} 820 250 0 0 {name=l34 sig_type=std_logic lab=s1_bar}
C {lab_wire.sym} 1270 -20 0 0 {name=l35 sig_type=std_logic lab=q0_slave}
C {lab_wire.sym} 1270 340 0 0 {name=l36 sig_type=std_logic lab=q1_slave}
C {lab_wire.sym} 1510 -20 0 0 {name=l37 sig_type=std_logic lab=q2_slave}
C {lab_wire.sym} 1510 340 0 0 {name=l38 sig_type=std_logic lab=q3_slave}
