v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
demux4.sch    1:4 demultiplexer on two clocks
------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -550 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=clk2g}
C {opin.sym} -400 -460 0 0 {name=p4 lab=q0}
C {opin.sym} -400 -430 0 0 {name=p5 lab=q1}
C {opin.sym} -400 -400 0 0 {name=p6 lab=q2}
C {opin.sym} -400 -370 0 0 {name=p7 lab=q3}
C {iopin.sym} -400 -340 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p9 lab=vss}
T {Clock phases} -40 -90 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=2}
T {2 fins: four 2-fin clock gates} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_bar}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 110 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=2}
T {2 fins: four 2-fin clock gates} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=clk_bar}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 220 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=2}
T {2 fins: eight 1-fin clock gates} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=clk2g_bar}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=clk2g}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 330 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=2}
T {2 fins: eight 1-fin clock gates} 60 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 300 0 1 {name=l13 lab=clk2g_bar}
C {lab_pin.sym} -20 330 0 0 {name=l14 lab=clk2g}
C {lab_pin.sym} 20 360 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=vss}
T {Stage 1, falling clk} 640 -90 0 0 0.3 0.3 {}
C {pfet.sym} 680 0 0 0 {name=NPS0M_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 1 {name=l17 lab=s0m_up}
C {lab_pin.sym} 660 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 700 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l20 lab=vdd}
C {pfet.sym} 680 110 0 0 {name=NPS0M_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 80 0 1 {name=l21 lab=s0_master}
C {lab_pin.sym} 660 110 0 0 {name=l22 lab=clk_bar}
C {lab_pin.sym} 700 140 0 1 {name=l23 lab=s0m_up}
C {lab_pin.sym} 700 110 0 1 {name=l24 lab=vdd}
C {nfet.sym} 680 220 0 0 {name=NMS0M_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 190 0 1 {name=l25 lab=s0_master}
C {lab_pin.sym} 660 220 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 700 250 0 1 {name=l27 lab=s0m_down}
C {lab_pin.sym} 700 220 0 1 {name=l28 lab=vss}
C {nfet.sym} 680 330 0 0 {name=NMS0M_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 300 0 1 {name=l29 lab=s0m_down}
C {lab_pin.sym} 660 330 0 0 {name=l30 lab=d}
C {lab_pin.sym} 700 360 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 700 330 0 1 {name=l32 lab=vss}
C {pfet.sym} 680 440 0 0 {name=NPS0S_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 410 0 1 {name=l33 lab=s0s_up}
C {lab_pin.sym} 660 440 0 0 {name=l34 lab=s0_master}
C {lab_pin.sym} 700 470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 440 0 1 {name=l36 lab=vdd}
C {pfet.sym} 680 550 0 0 {name=NPS0S_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 520 0 1 {name=l37 lab=s0_slave}
C {lab_pin.sym} 660 550 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 700 580 0 1 {name=l39 lab=s0s_up}
C {lab_pin.sym} 700 550 0 1 {name=l40 lab=vdd}
C {nfet.sym} 680 660 0 0 {name=NMS0S_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 630 0 1 {name=l41 lab=s0_slave}
C {lab_pin.sym} 660 660 0 0 {name=l42 lab=clk_bar}
C {lab_pin.sym} 700 690 0 1 {name=l43 lab=s0s_down}
C {lab_pin.sym} 700 660 0 1 {name=l44 lab=vss}
C {nfet.sym} 680 770 0 0 {name=NMS0S_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 740 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 740 0 1 {name=l45 lab=s0s_down}
C {lab_pin.sym} 660 770 0 0 {name=l46 lab=s0_master}
C {lab_pin.sym} 700 800 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 700 770 0 1 {name=l48 lab=vss}
C {pfet.sym} 1360 0 0 0 {name=NPS0O model=pmos_lvt L=20n nfin=1}
T {1 fin: one 1-fin flop input} 1420 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -30 0 1 {name=l49 lab=s0_bar}
C {lab_pin.sym} 1340 0 0 0 {name=l50 lab=s0_slave}
C {lab_pin.sym} 1380 30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l52 lab=vdd}
C {nfet.sym} 1360 110 0 0 {name=NMS0O model=nmos_lvt L=20n nfin=1}
T {1 fin: one 1-fin flop input} 1420 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 80 0 1 {name=l53 lab=s0_bar}
C {lab_pin.sym} 1340 110 0 0 {name=l54 lab=s0_slave}
C {lab_pin.sym} 1380 140 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1380 110 0 1 {name=l56 lab=vss}
C {pfet.sym} 1360 220 0 0 {name=NPS1M_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 1420 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 190 0 1 {name=l57 lab=s1m_up}
C {lab_pin.sym} 1340 220 0 0 {name=l58 lab=s0_slave}
C {lab_pin.sym} 1380 250 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1380 220 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1360 330 0 0 {name=NPS1M_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 1420 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 300 0 1 {name=l61 lab=s1_master}
C {lab_pin.sym} 1340 330 0 0 {name=l62 lab=clk_bar}
C {lab_pin.sym} 1380 360 0 1 {name=l63 lab=s1m_up}
C {lab_pin.sym} 1380 330 0 1 {name=l64 lab=vdd}
C {nfet.sym} 1360 440 0 0 {name=NMS1M_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 1420 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 410 0 1 {name=l65 lab=s1_master}
C {lab_pin.sym} 1340 440 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1380 470 0 1 {name=l67 lab=s1m_down}
C {lab_pin.sym} 1380 440 0 1 {name=l68 lab=vss}
C {nfet.sym} 1360 550 0 0 {name=NMS1M_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 1420 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 520 0 1 {name=l69 lab=s1m_down}
C {lab_pin.sym} 1340 550 0 0 {name=l70 lab=s0_slave}
C {lab_pin.sym} 1380 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1380 550 0 1 {name=l72 lab=vss}
C {pfet.sym} 1360 660 0 0 {name=NPS1S_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 1420 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 630 0 1 {name=l73 lab=s1s_up}
C {lab_pin.sym} 1340 660 0 0 {name=l74 lab=s1_master}
C {lab_pin.sym} 1380 690 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1380 660 0 1 {name=l76 lab=vdd}
C {pfet.sym} 1360 770 0 0 {name=NPS1S_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 1420 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 740 0 1 {name=l77 lab=s1_slave}
C {lab_pin.sym} 1340 770 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1380 800 0 1 {name=l79 lab=s1s_up}
C {lab_pin.sym} 1380 770 0 1 {name=l80 lab=vdd}
C {nfet.sym} 2040 0 0 0 {name=NMS1S_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 2100 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 -30 0 1 {name=l81 lab=s1_slave}
C {lab_pin.sym} 2020 0 0 0 {name=l82 lab=clk_bar}
C {lab_pin.sym} 2060 30 0 1 {name=l83 lab=s1s_down}
C {lab_pin.sym} 2060 0 0 1 {name=l84 lab=vss}
C {nfet.sym} 2040 110 0 0 {name=NMS1S_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 2100 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 80 0 1 {name=l85 lab=s1s_down}
C {lab_pin.sym} 2020 110 0 0 {name=l86 lab=s1_master}
C {lab_pin.sym} 2060 140 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2060 110 0 1 {name=l88 lab=vss}
C {pfet.sym} 2040 220 0 0 {name=NPS1O model=pmos_lvt L=20n nfin=1}
T {1 fin: one 1-fin flop input} 2100 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 190 0 1 {name=l89 lab=s1_bar}
C {lab_pin.sym} 2020 220 0 0 {name=l90 lab=s1_slave}
C {lab_pin.sym} 2060 250 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2060 220 0 1 {name=l92 lab=vdd}
C {nfet.sym} 2040 330 0 0 {name=NMS1O model=nmos_lvt L=20n nfin=1}
T {1 fin: one 1-fin flop input} 2100 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 300 0 1 {name=l93 lab=s1_bar}
C {lab_pin.sym} 2020 330 0 0 {name=l94 lab=s1_slave}
C {lab_pin.sym} 2060 360 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2060 330 0 1 {name=l96 lab=vss}
T {Stage 2, rising clk2g} 2680 -90 0 0 0.3 0.3 {}
C {pfet.sym} 2720 0 0 0 {name=NPQ0M_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 -30 0 1 {name=l97 lab=q0m_up}
C {lab_pin.sym} 2700 0 0 0 {name=l98 lab=s0_bar}
C {lab_pin.sym} 2740 30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l100 lab=vdd}
C {pfet.sym} 2720 110 0 0 {name=NPQ0M_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 80 0 1 {name=l101 lab=q0_master}
C {lab_pin.sym} 2700 110 0 0 {name=l102 lab=clk2g}
C {lab_pin.sym} 2740 140 0 1 {name=l103 lab=q0m_up}
C {lab_pin.sym} 2740 110 0 1 {name=l104 lab=vdd}
C {nfet.sym} 2720 220 0 0 {name=NMQ0M_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 190 0 1 {name=l105 lab=q0_master}
C {lab_pin.sym} 2700 220 0 0 {name=l106 lab=clk2g_bar}
C {lab_pin.sym} 2740 250 0 1 {name=l107 lab=q0m_down}
C {lab_pin.sym} 2740 220 0 1 {name=l108 lab=vss}
C {nfet.sym} 2720 330 0 0 {name=NMQ0M_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 300 0 1 {name=l109 lab=q0m_down}
C {lab_pin.sym} 2700 330 0 0 {name=l110 lab=s0_bar}
C {lab_pin.sym} 2740 360 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2740 330 0 1 {name=l112 lab=vss}
C {pfet.sym} 2720 440 0 0 {name=NPQ0S_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 410 0 1 {name=l113 lab=q0s_up}
C {lab_pin.sym} 2700 440 0 0 {name=l114 lab=q0_master}
C {lab_pin.sym} 2740 470 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2740 440 0 1 {name=l116 lab=vdd}
C {pfet.sym} 2720 550 0 0 {name=NPQ0S_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 520 0 1 {name=l117 lab=q0_slave}
C {lab_pin.sym} 2700 550 0 0 {name=l118 lab=clk2g_bar}
C {lab_pin.sym} 2740 580 0 1 {name=l119 lab=q0s_up}
C {lab_pin.sym} 2740 550 0 1 {name=l120 lab=vdd}
C {nfet.sym} 2720 660 0 0 {name=NMQ0S_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 630 0 1 {name=l121 lab=q0_slave}
C {lab_pin.sym} 2700 660 0 0 {name=l122 lab=clk2g}
C {lab_pin.sym} 2740 690 0 1 {name=l123 lab=q0s_down}
C {lab_pin.sym} 2740 660 0 1 {name=l124 lab=vss}
C {nfet.sym} 2720 770 0 0 {name=NMQ0S_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 2780 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 740 0 1 {name=l125 lab=q0s_down}
C {lab_pin.sym} 2700 770 0 0 {name=l126 lab=q0_master}
C {lab_pin.sym} 2740 800 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2740 770 0 1 {name=l128 lab=vss}
C {pfet.sym} 3400 0 0 0 {name=NPQ0O model=pmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 3460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 -30 0 1 {name=l129 lab=q0}
C {lab_pin.sym} 3380 0 0 0 {name=l130 lab=q0_slave}
C {lab_pin.sym} 3420 30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3420 0 0 1 {name=l132 lab=vdd}
C {nfet.sym} 3400 110 0 0 {name=NMQ0O model=nmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 3460 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 80 0 1 {name=l133 lab=q0}
C {lab_pin.sym} 3380 110 0 0 {name=l134 lab=q0_slave}
C {lab_pin.sym} 3420 140 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3420 110 0 1 {name=l136 lab=vss}
C {pfet.sym} 3400 220 0 0 {name=NPQ1M_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 3460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 190 0 1 {name=l137 lab=q1m_up}
C {lab_pin.sym} 3380 220 0 0 {name=l138 lab=s1_bar}
C {lab_pin.sym} 3420 250 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3420 220 0 1 {name=l140 lab=vdd}
C {pfet.sym} 3400 330 0 0 {name=NPQ1M_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 3460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 300 0 1 {name=l141 lab=q1_master}
C {lab_pin.sym} 3380 330 0 0 {name=l142 lab=clk2g}
C {lab_pin.sym} 3420 360 0 1 {name=l143 lab=q1m_up}
C {lab_pin.sym} 3420 330 0 1 {name=l144 lab=vdd}
C {nfet.sym} 3400 440 0 0 {name=NMQ1M_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 3460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 410 0 1 {name=l145 lab=q1_master}
C {lab_pin.sym} 3380 440 0 0 {name=l146 lab=clk2g_bar}
C {lab_pin.sym} 3420 470 0 1 {name=l147 lab=q1m_down}
C {lab_pin.sym} 3420 440 0 1 {name=l148 lab=vss}
C {nfet.sym} 3400 550 0 0 {name=NMQ1M_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 3460 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 520 0 1 {name=l149 lab=q1m_down}
C {lab_pin.sym} 3380 550 0 0 {name=l150 lab=s1_bar}
C {lab_pin.sym} 3420 580 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3420 550 0 1 {name=l152 lab=vss}
C {pfet.sym} 3400 660 0 0 {name=NPQ1S_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 3460 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 630 0 1 {name=l153 lab=q1s_up}
C {lab_pin.sym} 3380 660 0 0 {name=l154 lab=q1_master}
C {lab_pin.sym} 3420 690 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3420 660 0 1 {name=l156 lab=vdd}
C {pfet.sym} 3400 770 0 0 {name=NPQ1S_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 3460 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 740 0 1 {name=l157 lab=q1_slave}
C {lab_pin.sym} 3380 770 0 0 {name=l158 lab=clk2g_bar}
C {lab_pin.sym} 3420 800 0 1 {name=l159 lab=q1s_up}
C {lab_pin.sym} 3420 770 0 1 {name=l160 lab=vdd}
C {nfet.sym} 4080 0 0 0 {name=NMQ1S_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4140 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 -30 0 1 {name=l161 lab=q1_slave}
C {lab_pin.sym} 4060 0 0 0 {name=l162 lab=clk2g}
C {lab_pin.sym} 4100 30 0 1 {name=l163 lab=q1s_down}
C {lab_pin.sym} 4100 0 0 1 {name=l164 lab=vss}
C {nfet.sym} 4080 110 0 0 {name=NMQ1S_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4140 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 80 0 1 {name=l165 lab=q1s_down}
C {lab_pin.sym} 4060 110 0 0 {name=l166 lab=q1_master}
C {lab_pin.sym} 4100 140 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 4100 110 0 1 {name=l168 lab=vss}
C {pfet.sym} 4080 220 0 0 {name=NPQ1O model=pmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 4140 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 190 0 1 {name=l169 lab=q1}
C {lab_pin.sym} 4060 220 0 0 {name=l170 lab=q1_slave}
C {lab_pin.sym} 4100 250 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 4100 220 0 1 {name=l172 lab=vdd}
C {nfet.sym} 4080 330 0 0 {name=NMQ1O model=nmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 4140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 300 0 1 {name=l173 lab=q1}
C {lab_pin.sym} 4060 330 0 0 {name=l174 lab=q1_slave}
C {lab_pin.sym} 4100 360 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4100 330 0 1 {name=l176 lab=vss}
C {pfet.sym} 4080 440 0 0 {name=NPQ2M_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4140 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 410 0 1 {name=l177 lab=q2m_up}
C {lab_pin.sym} 4060 440 0 0 {name=l178 lab=q0_slave}
C {lab_pin.sym} 4100 470 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 4100 440 0 1 {name=l180 lab=vdd}
C {pfet.sym} 4080 550 0 0 {name=NPQ2M_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4140 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 520 0 1 {name=l181 lab=q2_master}
C {lab_pin.sym} 4060 550 0 0 {name=l182 lab=clk2g}
C {lab_pin.sym} 4100 580 0 1 {name=l183 lab=q2m_up}
C {lab_pin.sym} 4100 550 0 1 {name=l184 lab=vdd}
C {nfet.sym} 4080 660 0 0 {name=NMQ2M_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4140 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 630 0 1 {name=l185 lab=q2_master}
C {lab_pin.sym} 4060 660 0 0 {name=l186 lab=clk2g_bar}
C {lab_pin.sym} 4100 690 0 1 {name=l187 lab=q2m_down}
C {lab_pin.sym} 4100 660 0 1 {name=l188 lab=vss}
C {nfet.sym} 4080 770 0 0 {name=NMQ2M_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4140 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 740 0 1 {name=l189 lab=q2m_down}
C {lab_pin.sym} 4060 770 0 0 {name=l190 lab=q0_slave}
C {lab_pin.sym} 4100 800 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4100 770 0 1 {name=l192 lab=vss}
C {pfet.sym} 4760 0 0 0 {name=NPQ2S_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4820 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 -30 0 1 {name=l193 lab=q2s_up}
C {lab_pin.sym} 4740 0 0 0 {name=l194 lab=q2_master}
C {lab_pin.sym} 4780 30 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 4780 0 0 1 {name=l196 lab=vdd}
C {pfet.sym} 4760 110 0 0 {name=NPQ2S_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4820 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 80 0 1 {name=l197 lab=q2_slave}
C {lab_pin.sym} 4740 110 0 0 {name=l198 lab=clk2g_bar}
C {lab_pin.sym} 4780 140 0 1 {name=l199 lab=q2s_up}
C {lab_pin.sym} 4780 110 0 1 {name=l200 lab=vdd}
C {nfet.sym} 4760 220 0 0 {name=NMQ2S_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4820 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 190 0 1 {name=l201 lab=q2_slave}
C {lab_pin.sym} 4740 220 0 0 {name=l202 lab=clk2g}
C {lab_pin.sym} 4780 250 0 1 {name=l203 lab=q2s_down}
C {lab_pin.sym} 4780 220 0 1 {name=l204 lab=vss}
C {nfet.sym} 4760 330 0 0 {name=NMQ2S_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4820 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 300 0 1 {name=l205 lab=q2s_down}
C {lab_pin.sym} 4740 330 0 0 {name=l206 lab=q2_master}
C {lab_pin.sym} 4780 360 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4780 330 0 1 {name=l208 lab=vss}
C {pfet.sym} 4760 440 0 0 {name=NPQ2O model=pmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 4820 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 410 0 1 {name=l209 lab=q2}
C {lab_pin.sym} 4740 440 0 0 {name=l210 lab=q2_slave}
C {lab_pin.sym} 4780 470 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4780 440 0 1 {name=l212 lab=vdd}
C {nfet.sym} 4760 550 0 0 {name=NMQ2O model=nmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 4820 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 520 0 1 {name=l213 lab=q2}
C {lab_pin.sym} 4740 550 0 0 {name=l214 lab=q2_slave}
C {lab_pin.sym} 4780 580 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4780 550 0 1 {name=l216 lab=vss}
C {pfet.sym} 4760 660 0 0 {name=NPQ3M_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4820 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 630 0 1 {name=l217 lab=q3m_up}
C {lab_pin.sym} 4740 660 0 0 {name=l218 lab=q1_slave}
C {lab_pin.sym} 4780 690 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 4780 660 0 1 {name=l220 lab=vdd}
C {pfet.sym} 4760 770 0 0 {name=NPQ3M_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 4820 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 740 0 1 {name=l221 lab=q3_master}
C {lab_pin.sym} 4740 770 0 0 {name=l222 lab=clk2g}
C {lab_pin.sym} 4780 800 0 1 {name=l223 lab=q3m_up}
C {lab_pin.sym} 4780 770 0 1 {name=l224 lab=vdd}
C {nfet.sym} 5440 0 0 0 {name=NMQ3M_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 5500 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 -30 0 1 {name=l225 lab=q3_master}
C {lab_pin.sym} 5420 0 0 0 {name=l226 lab=clk2g_bar}
C {lab_pin.sym} 5460 30 0 1 {name=l227 lab=q3m_down}
C {lab_pin.sym} 5460 0 0 1 {name=l228 lab=vss}
C {nfet.sym} 5440 110 0 0 {name=NMQ3M_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 5500 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 80 0 1 {name=l229 lab=q3m_down}
C {lab_pin.sym} 5420 110 0 0 {name=l230 lab=q1_slave}
C {lab_pin.sym} 5460 140 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 5460 110 0 1 {name=l232 lab=vss}
C {pfet.sym} 5440 220 0 0 {name=NPQ3S_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 5500 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 190 0 1 {name=l233 lab=q3s_up}
C {lab_pin.sym} 5420 220 0 0 {name=l234 lab=q3_master}
C {lab_pin.sym} 5460 250 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 5460 220 0 1 {name=l236 lab=vdd}
C {pfet.sym} 5440 330 0 0 {name=NPQ3S_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 5500 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 300 0 1 {name=l237 lab=q3_slave}
C {lab_pin.sym} 5420 330 0 0 {name=l238 lab=clk2g_bar}
C {lab_pin.sym} 5460 360 0 1 {name=l239 lab=q3s_up}
C {lab_pin.sym} 5460 330 0 1 {name=l240 lab=vdd}
C {nfet.sym} 5440 440 0 0 {name=NMQ3S_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 5500 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 410 0 1 {name=l241 lab=q3_slave}
C {lab_pin.sym} 5420 440 0 0 {name=l242 lab=clk2g}
C {lab_pin.sym} 5460 470 0 1 {name=l243 lab=q3s_down}
C {lab_pin.sym} 5460 440 0 1 {name=l244 lab=vss}
C {nfet.sym} 5440 550 0 0 {name=NMQ3S_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz, half the stage 1 rate} 5500 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 520 0 1 {name=l245 lab=q3s_down}
C {lab_pin.sym} 5420 550 0 0 {name=l246 lab=q3_master}
C {lab_pin.sym} 5460 580 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 5460 550 0 1 {name=l248 lab=vss}
C {pfet.sym} 5440 660 0 0 {name=NPQ3O model=pmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 5500 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 630 0 1 {name=l249 lab=q3}
C {lab_pin.sym} 5420 660 0 0 {name=l250 lab=q3_slave}
C {lab_pin.sym} 5460 690 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 5460 660 0 1 {name=l252 lab=vdd}
C {nfet.sym} 5440 770 0 0 {name=NMQ3O model=nmos_lvt L=20n nfin=2}
T {2 fins: kit INVx1 and a wire} 5500 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 5460 740 0 1 {name=l253 lab=q3}
C {lab_pin.sym} 5420 770 0 0 {name=l254 lab=q3_slave}
C {lab_pin.sym} 5460 800 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 5460 770 0 1 {name=l256 lab=vss}
T {Wire loads} -40 1100 0 0 0.3 0.3 {}
C {wire.sym} 0 1190 0 0 {name=CW1}
C {lab_pin.sym} 0 1170 0 0 {name=l257 lab=clk_bar}
C {wire.sym} 120 1190 0 0 {name=CW2}
C {lab_pin.sym} 120 1170 0 0 {name=l258 lab=clk2g_bar}
C {wire.sym} 240 1190 0 0 {name=CW3}
C {lab_pin.sym} 240 1170 0 0 {name=l259 lab=s0m_up}
C {wire.sym} 360 1190 0 0 {name=CW4}
C {lab_pin.sym} 360 1170 0 0 {name=l260 lab=s0_master}
C {wire.sym} 480 1190 0 0 {name=CW5}
C {lab_pin.sym} 480 1170 0 0 {name=l261 lab=s0m_down}
C {wire.sym} 600 1190 0 0 {name=CW6}
C {lab_pin.sym} 600 1170 0 0 {name=l262 lab=s0s_up}
C {wire.sym} 720 1190 0 0 {name=CW7}
C {lab_pin.sym} 720 1170 0 0 {name=l263 lab=s0_slave}
C {wire.sym} 840 1190 0 0 {name=CW8}
C {lab_pin.sym} 840 1170 0 0 {name=l264 lab=s0s_down}
C {wire.sym} 960 1190 0 0 {name=CW9}
C {lab_pin.sym} 960 1170 0 0 {name=l265 lab=s0_bar}
C {wire.sym} 1080 1190 0 0 {name=CW10}
C {lab_pin.sym} 1080 1170 0 0 {name=l266 lab=s1m_up}
C {wire.sym} 1200 1190 0 0 {name=CW11}
C {lab_pin.sym} 1200 1170 0 0 {name=l267 lab=s1_master}
C {wire.sym} 1320 1190 0 0 {name=CW12}
C {lab_pin.sym} 1320 1170 0 0 {name=l268 lab=s1m_down}
C {wire.sym} 0 1270 0 0 {name=CW13}
C {lab_pin.sym} 0 1250 0 0 {name=l269 lab=s1s_up}
C {wire.sym} 120 1270 0 0 {name=CW14}
C {lab_pin.sym} 120 1250 0 0 {name=l270 lab=s1_slave}
C {wire.sym} 240 1270 0 0 {name=CW15}
C {lab_pin.sym} 240 1250 0 0 {name=l271 lab=s1s_down}
C {wire.sym} 360 1270 0 0 {name=CW16}
C {lab_pin.sym} 360 1250 0 0 {name=l272 lab=s1_bar}
C {wire.sym} 480 1270 0 0 {name=CW17}
C {lab_pin.sym} 480 1250 0 0 {name=l273 lab=q0m_up}
C {wire.sym} 600 1270 0 0 {name=CW18}
C {lab_pin.sym} 600 1250 0 0 {name=l274 lab=q0_master}
C {wire.sym} 720 1270 0 0 {name=CW19}
C {lab_pin.sym} 720 1250 0 0 {name=l275 lab=q0m_down}
C {wire.sym} 840 1270 0 0 {name=CW20}
C {lab_pin.sym} 840 1250 0 0 {name=l276 lab=q0s_up}
C {wire.sym} 960 1270 0 0 {name=CW21}
C {lab_pin.sym} 960 1250 0 0 {name=l277 lab=q0_slave}
C {wire.sym} 1080 1270 0 0 {name=CW22}
C {lab_pin.sym} 1080 1250 0 0 {name=l278 lab=q0s_down}
C {wire.sym} 1200 1270 0 0 {name=CW23}
C {lab_pin.sym} 1200 1250 0 0 {name=l279 lab=q1m_up}
C {wire.sym} 1320 1270 0 0 {name=CW24}
C {lab_pin.sym} 1320 1250 0 0 {name=l280 lab=q1_master}
C {wire.sym} 0 1350 0 0 {name=CW25}
C {lab_pin.sym} 0 1330 0 0 {name=l281 lab=q1m_down}
C {wire.sym} 120 1350 0 0 {name=CW26}
C {lab_pin.sym} 120 1330 0 0 {name=l282 lab=q1s_up}
C {wire.sym} 240 1350 0 0 {name=CW27}
C {lab_pin.sym} 240 1330 0 0 {name=l283 lab=q1_slave}
C {wire.sym} 360 1350 0 0 {name=CW28}
C {lab_pin.sym} 360 1330 0 0 {name=l284 lab=q1s_down}
C {wire.sym} 480 1350 0 0 {name=CW29}
C {lab_pin.sym} 480 1330 0 0 {name=l285 lab=q2m_up}
C {wire.sym} 600 1350 0 0 {name=CW30}
C {lab_pin.sym} 600 1330 0 0 {name=l286 lab=q2_master}
C {wire.sym} 720 1350 0 0 {name=CW31}
C {lab_pin.sym} 720 1330 0 0 {name=l287 lab=q2m_down}
C {wire.sym} 840 1350 0 0 {name=CW32}
C {lab_pin.sym} 840 1330 0 0 {name=l288 lab=q2s_up}
C {wire.sym} 960 1350 0 0 {name=CW33}
C {lab_pin.sym} 960 1330 0 0 {name=l289 lab=q2_slave}
C {wire.sym} 1080 1350 0 0 {name=CW34}
C {lab_pin.sym} 1080 1330 0 0 {name=l290 lab=q2s_down}
C {wire.sym} 1200 1350 0 0 {name=CW35}
C {lab_pin.sym} 1200 1330 0 0 {name=l291 lab=q3m_up}
C {wire.sym} 1320 1350 0 0 {name=CW36}
C {lab_pin.sym} 1320 1330 0 0 {name=l292 lab=q3_master}
C {wire.sym} 0 1430 0 0 {name=CW37}
C {lab_pin.sym} 0 1410 0 0 {name=l293 lab=q3m_down}
C {wire.sym} 120 1430 0 0 {name=CW38}
C {lab_pin.sym} 120 1410 0 0 {name=l294 lab=q3s_up}
C {wire.sym} 240 1430 0 0 {name=CW39}
C {lab_pin.sym} 240 1410 0 0 {name=l295 lab=q3_slave}
C {wire.sym} 360 1430 0 0 {name=CW40}
C {lab_pin.sym} 360 1410 0 0 {name=l296 lab=q3s_down}
T {Notes} 6120 -90 0 0 0.3 0.3 {}
T {The drawing is written by cells/gen/demux4.py.
Every flop is two clocked inverters with no keeper. Its nodes hold
their charge only while both clocks run (see demux4_hold for the
slowest clock that still holds).
Stage 1 takes d on the falling clk edge. The master's NMOS gate sits
on the clk pin and its PMOS gate one inverter later, so the hold time
stays below the sampler's clock-to-output on the instance whose
sampler launches on that same edge.
Stage 2 takes both stage 1 outputs on the rising clk2g edge and moves
q0 and q1 on to q2 and q3. Each flop feeds the next from its slave
node and the outputs through one inverter, so q0 to q3 are true.} 6120 -40 0 0 0.2 0.2 {}
