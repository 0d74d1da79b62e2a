v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
demux4.sch    1:4 demultiplexer on two clocks
------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -550 0 0 {name=p7 lab=d}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=clk}
C {ipin.sym} -400 -490 0 0 {name=p9 lab=clk2g}
C {opin.sym} -400 -460 0 0 {name=p10 lab=q0}
C {opin.sym} -400 -430 0 0 {name=p11 lab=q1}
C {opin.sym} -400 -400 0 0 {name=p12 lab=q2}
C {opin.sym} -400 -370 0 0 {name=p13 lab=q3}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p15 lab=vss}
T {Clock phases} -440 -120 0 0 0.3 0.3 {}
C {pfet.sym} -400 0 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=4}
T {4 fins: 12 fins of gates} -340 10 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=clk_bar}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} -400 110 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=4}
T {4 fins: 12 fins of gates} -340 120 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 80 0 1 {name=l5 lab=clk_bar}
C {lab_pin.sym} -420 110 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -380 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 110 0 1 {name=l8 lab=vss}
C {pfet.sym} -400 280 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=6}
T {6 fins: 24 fins of gates} -340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 250 0 1 {name=l9 lab=clk2g_bar}
C {lab_pin.sym} -420 280 0 0 {name=l10 lab=clk2g}
C {lab_pin.sym} -380 310 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -380 280 0 1 {name=l12 lab=vdd}
C {nfet.sym} -400 390 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=6}
T {6 fins: 24 fins of gates} -340 400 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 360 0 1 {name=l13 lab=clk2g_bar}
C {lab_pin.sym} -420 390 0 0 {name=l14 lab=clk2g}
C {lab_pin.sym} -380 420 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 390 0 1 {name=l16 lab=vss}
T {Stage 1, falling clk} -40 -90 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NPS0_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=s0_in_bar}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 110 0 0 {name=NMS0_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 80 0 1 {name=l21 lab=s0_in_bar}
C {lab_pin.sym} -20 110 0 0 {name=l22 lab=d}
C {lab_pin.sym} 20 140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l24 lab=vss}
C {nfet.sym} 0 220 0 0 {name=NMS0_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=s0_master}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=s0_in_bar}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
C {pfet.sym} 0 330 0 0 {name=NPS0_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 60 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 300 0 1 {name=l29 lab=s0_master}
C {lab_pin.sym} -20 330 0 0 {name=l30 lab=clk_bar}
C {lab_pin.sym} 20 360 0 1 {name=l31 lab=s0_in_bar}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=vdd}
C {pfet.sym} 0 440 0 0 {name=NPS0_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=s0_master_bar}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=s0_master}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
C {nfet.sym} 0 550 0 0 {name=NMS0_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 60 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 520 0 1 {name=l37 lab=s0_master_bar}
C {lab_pin.sym} -20 550 0 0 {name=l38 lab=s0_master}
C {lab_pin.sym} 20 580 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l40 lab=vss}
C {pfet.sym} 0 660 0 0 {name=NPS0_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=s0_master_up}
C {lab_pin.sym} -20 660 0 0 {name=l42 lab=s0_master_bar}
C {lab_pin.sym} 20 690 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l44 lab=vdd}
C {pfet.sym} 0 770 0 0 {name=NPS0_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 740 0 1 {name=l45 lab=s0_master}
C {lab_pin.sym} -20 770 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 20 800 0 1 {name=l47 lab=s0_master_up}
C {lab_pin.sym} 20 770 0 1 {name=l48 lab=vdd}
C {nfet.sym} 0 880 0 0 {name=NMS0_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l49 lab=s0_master}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=clk_bar}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=s0_master_down}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=vss}
C {nfet.sym} 0 990 0 0 {name=NMS0_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 960 0 1 {name=l53 lab=s0_master_down}
C {lab_pin.sym} -20 990 0 0 {name=l54 lab=s0_master_bar}
C {lab_pin.sym} 20 1020 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 990 0 1 {name=l56 lab=vss}
C {nfet.sym} 320 0 0 0 {name=NMS0_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 380 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 1 {name=l57 lab=s0_slave}
C {lab_pin.sym} 300 0 0 0 {name=l58 lab=clk_bar}
C {lab_pin.sym} 340 30 0 1 {name=l59 lab=s0_master_bar}
C {lab_pin.sym} 340 0 0 1 {name=l60 lab=vss}
C {pfet.sym} 320 110 0 0 {name=NPS0_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 380 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 80 0 1 {name=l61 lab=s0_slave}
C {lab_pin.sym} 300 110 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 340 140 0 1 {name=l63 lab=s0_master_bar}
C {lab_pin.sym} 340 110 0 1 {name=l64 lab=vdd}
C {pfet.sym} 320 220 0 0 {name=NPS0_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 380 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 190 0 1 {name=l65 lab=s0_slave_bar}
C {lab_pin.sym} 300 220 0 0 {name=l66 lab=s0_slave}
C {lab_pin.sym} 340 250 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 340 220 0 1 {name=l68 lab=vdd}
C {nfet.sym} 320 330 0 0 {name=NMS0_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 380 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 300 0 1 {name=l69 lab=s0_slave_bar}
C {lab_pin.sym} 300 330 0 0 {name=l70 lab=s0_slave}
C {lab_pin.sym} 340 360 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 340 330 0 1 {name=l72 lab=vss}
C {pfet.sym} 320 440 0 0 {name=NPS0_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 410 0 1 {name=l73 lab=s0_slave_up}
C {lab_pin.sym} 300 440 0 0 {name=l74 lab=s0_slave_bar}
C {lab_pin.sym} 340 470 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 340 440 0 1 {name=l76 lab=vdd}
C {pfet.sym} 320 550 0 0 {name=NPS0_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 520 0 1 {name=l77 lab=s0_slave}
C {lab_pin.sym} 300 550 0 0 {name=l78 lab=clk_bar}
C {lab_pin.sym} 340 580 0 1 {name=l79 lab=s0_slave_up}
C {lab_pin.sym} 340 550 0 1 {name=l80 lab=vdd}
C {nfet.sym} 320 660 0 0 {name=NMS0_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 1 {name=l81 lab=s0_slave}
C {lab_pin.sym} 300 660 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 340 690 0 1 {name=l83 lab=s0_slave_down}
C {lab_pin.sym} 340 660 0 1 {name=l84 lab=vss}
C {nfet.sym} 320 770 0 0 {name=NMS0_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 740 0 1 {name=l85 lab=s0_slave_down}
C {lab_pin.sym} 300 770 0 0 {name=l86 lab=s0_slave_bar}
C {lab_pin.sym} 340 800 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 340 770 0 1 {name=l88 lab=vss}
C {pfet.sym} 320 880 0 0 {name=NPS0_12 model=pmos_lvt L=20n nfin=2}
T {2 fins: next stage} 380 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 850 0 1 {name=l89 lab=s0}
C {lab_pin.sym} 300 880 0 0 {name=l90 lab=s0_slave_bar}
C {lab_pin.sym} 340 910 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 340 880 0 1 {name=l92 lab=vdd}
C {nfet.sym} 320 990 0 0 {name=NMS0_12 model=nmos_lvt L=20n nfin=2}
T {2 fins: next stage} 380 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 960 0 1 {name=l93 lab=s0}
C {lab_pin.sym} 300 990 0 0 {name=l94 lab=s0_slave_bar}
C {lab_pin.sym} 340 1020 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 340 990 0 1 {name=l96 lab=vss}
T {} 660 -90 0 0 0.3 0.3 {}
C {pfet.sym} 700 0 0 0 {name=NPS1_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 760 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l97 lab=s1_in_bar}
C {lab_pin.sym} 680 0 0 0 {name=l98 lab=s0}
C {lab_pin.sym} 720 30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l100 lab=vdd}
C {nfet.sym} 700 110 0 0 {name=NMS1_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 760 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 80 0 1 {name=l101 lab=s1_in_bar}
C {lab_pin.sym} 680 110 0 0 {name=l102 lab=s0}
C {lab_pin.sym} 720 140 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 720 110 0 1 {name=l104 lab=vss}
C {nfet.sym} 700 220 0 0 {name=NMS1_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 760 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 190 0 1 {name=l105 lab=s1_master}
C {lab_pin.sym} 680 220 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 720 250 0 1 {name=l107 lab=s1_in_bar}
C {lab_pin.sym} 720 220 0 1 {name=l108 lab=vss}
C {pfet.sym} 700 330 0 0 {name=NPS1_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 760 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 300 0 1 {name=l109 lab=s1_master}
C {lab_pin.sym} 680 330 0 0 {name=l110 lab=clk_bar}
C {lab_pin.sym} 720 360 0 1 {name=l111 lab=s1_in_bar}
C {lab_pin.sym} 720 330 0 1 {name=l112 lab=vdd}
C {pfet.sym} 700 440 0 0 {name=NPS1_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 760 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 410 0 1 {name=l113 lab=s1_master_bar}
C {lab_pin.sym} 680 440 0 0 {name=l114 lab=s1_master}
C {lab_pin.sym} 720 470 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 720 440 0 1 {name=l116 lab=vdd}
C {nfet.sym} 700 550 0 0 {name=NMS1_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 760 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 520 0 1 {name=l117 lab=s1_master_bar}
C {lab_pin.sym} 680 550 0 0 {name=l118 lab=s1_master}
C {lab_pin.sym} 720 580 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 720 550 0 1 {name=l120 lab=vss}
C {pfet.sym} 700 660 0 0 {name=NPS1_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 630 0 1 {name=l121 lab=s1_master_up}
C {lab_pin.sym} 680 660 0 0 {name=l122 lab=s1_master_bar}
C {lab_pin.sym} 720 690 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 720 660 0 1 {name=l124 lab=vdd}
C {pfet.sym} 700 770 0 0 {name=NPS1_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 740 0 1 {name=l125 lab=s1_master}
C {lab_pin.sym} 680 770 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 720 800 0 1 {name=l127 lab=s1_master_up}
C {lab_pin.sym} 720 770 0 1 {name=l128 lab=vdd}
C {nfet.sym} 700 880 0 0 {name=NMS1_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 850 0 1 {name=l129 lab=s1_master}
C {lab_pin.sym} 680 880 0 0 {name=l130 lab=clk_bar}
C {lab_pin.sym} 720 910 0 1 {name=l131 lab=s1_master_down}
C {lab_pin.sym} 720 880 0 1 {name=l132 lab=vss}
C {nfet.sym} 700 990 0 0 {name=NMS1_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 960 0 1 {name=l133 lab=s1_master_down}
C {lab_pin.sym} 680 990 0 0 {name=l134 lab=s1_master_bar}
C {lab_pin.sym} 720 1020 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 720 990 0 1 {name=l136 lab=vss}
C {nfet.sym} 1020 0 0 0 {name=NMS1_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 1080 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -30 0 1 {name=l137 lab=s1_slave}
C {lab_pin.sym} 1000 0 0 0 {name=l138 lab=clk_bar}
C {lab_pin.sym} 1040 30 0 1 {name=l139 lab=s1_master_bar}
C {lab_pin.sym} 1040 0 0 1 {name=l140 lab=vss}
C {pfet.sym} 1020 110 0 0 {name=NPS1_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 1080 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 80 0 1 {name=l141 lab=s1_slave}
C {lab_pin.sym} 1000 110 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 1040 140 0 1 {name=l143 lab=s1_master_bar}
C {lab_pin.sym} 1040 110 0 1 {name=l144 lab=vdd}
C {pfet.sym} 1020 220 0 0 {name=NPS1_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1080 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 190 0 1 {name=l145 lab=s1_slave_bar}
C {lab_pin.sym} 1000 220 0 0 {name=l146 lab=s1_slave}
C {lab_pin.sym} 1040 250 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1040 220 0 1 {name=l148 lab=vdd}
C {nfet.sym} 1020 330 0 0 {name=NMS1_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1080 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 300 0 1 {name=l149 lab=s1_slave_bar}
C {lab_pin.sym} 1000 330 0 0 {name=l150 lab=s1_slave}
C {lab_pin.sym} 1040 360 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1040 330 0 1 {name=l152 lab=vss}
C {pfet.sym} 1020 440 0 0 {name=NPS1_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 410 0 1 {name=l153 lab=s1_slave_up}
C {lab_pin.sym} 1000 440 0 0 {name=l154 lab=s1_slave_bar}
C {lab_pin.sym} 1040 470 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1040 440 0 1 {name=l156 lab=vdd}
C {pfet.sym} 1020 550 0 0 {name=NPS1_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 520 0 1 {name=l157 lab=s1_slave}
C {lab_pin.sym} 1000 550 0 0 {name=l158 lab=clk_bar}
C {lab_pin.sym} 1040 580 0 1 {name=l159 lab=s1_slave_up}
C {lab_pin.sym} 1040 550 0 1 {name=l160 lab=vdd}
C {nfet.sym} 1020 660 0 0 {name=NMS1_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 630 0 1 {name=l161 lab=s1_slave}
C {lab_pin.sym} 1000 660 0 0 {name=l162 lab=clk}
C {lab_pin.sym} 1040 690 0 1 {name=l163 lab=s1_slave_down}
C {lab_pin.sym} 1040 660 0 1 {name=l164 lab=vss}
C {nfet.sym} 1020 770 0 0 {name=NMS1_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 740 0 1 {name=l165 lab=s1_slave_down}
C {lab_pin.sym} 1000 770 0 0 {name=l166 lab=s1_slave_bar}
C {lab_pin.sym} 1040 800 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1040 770 0 1 {name=l168 lab=vss}
C {pfet.sym} 1020 880 0 0 {name=NPS1_12 model=pmos_lvt L=20n nfin=2}
T {2 fins: next stage} 1080 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 850 0 1 {name=l169 lab=s1}
C {lab_pin.sym} 1000 880 0 0 {name=l170 lab=s1_slave_bar}
C {lab_pin.sym} 1040 910 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1040 880 0 1 {name=l172 lab=vdd}
C {nfet.sym} 1020 990 0 0 {name=NMS1_12 model=nmos_lvt L=20n nfin=2}
T {2 fins: next stage} 1080 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 960 0 1 {name=l173 lab=s1}
C {lab_pin.sym} 1000 990 0 0 {name=l174 lab=s1_slave_bar}
C {lab_pin.sym} 1040 1020 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1040 990 0 1 {name=l176 lab=vss}
T {Stage 2, rising clk2g} 1360 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1400 0 0 0 {name=NPQ0_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 1460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l177 lab=q0_in_bar}
C {lab_pin.sym} 1380 0 0 0 {name=l178 lab=s0}
C {lab_pin.sym} 1420 30 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l180 lab=vdd}
C {nfet.sym} 1400 110 0 0 {name=NMQ0_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 1460 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 80 0 1 {name=l181 lab=q0_in_bar}
C {lab_pin.sym} 1380 110 0 0 {name=l182 lab=s0}
C {lab_pin.sym} 1420 140 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1420 110 0 1 {name=l184 lab=vss}
C {nfet.sym} 1400 220 0 0 {name=NMQ0_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 1460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 190 0 1 {name=l185 lab=q0_master}
C {lab_pin.sym} 1380 220 0 0 {name=l186 lab=clk2g_bar}
C {lab_pin.sym} 1420 250 0 1 {name=l187 lab=q0_in_bar}
C {lab_pin.sym} 1420 220 0 1 {name=l188 lab=vss}
C {pfet.sym} 1400 330 0 0 {name=NPQ0_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 1460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 300 0 1 {name=l189 lab=q0_master}
C {lab_pin.sym} 1380 330 0 0 {name=l190 lab=clk2g}
C {lab_pin.sym} 1420 360 0 1 {name=l191 lab=q0_in_bar}
C {lab_pin.sym} 1420 330 0 1 {name=l192 lab=vdd}
C {pfet.sym} 1400 440 0 0 {name=NPQ0_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 1460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 410 0 1 {name=l193 lab=q0_master_bar}
C {lab_pin.sym} 1380 440 0 0 {name=l194 lab=q0_master}
C {lab_pin.sym} 1420 470 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1420 440 0 1 {name=l196 lab=vdd}
C {nfet.sym} 1400 550 0 0 {name=NMQ0_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 1460 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 520 0 1 {name=l197 lab=q0_master_bar}
C {lab_pin.sym} 1380 550 0 0 {name=l198 lab=q0_master}
C {lab_pin.sym} 1420 580 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1420 550 0 1 {name=l200 lab=vss}
C {pfet.sym} 1400 660 0 0 {name=NPQ0_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 630 0 1 {name=l201 lab=q0_master_up}
C {lab_pin.sym} 1380 660 0 0 {name=l202 lab=q0_master_bar}
C {lab_pin.sym} 1420 690 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1420 660 0 1 {name=l204 lab=vdd}
C {pfet.sym} 1400 770 0 0 {name=NPQ0_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 740 0 1 {name=l205 lab=q0_master}
C {lab_pin.sym} 1380 770 0 0 {name=l206 lab=clk2g_bar}
C {lab_pin.sym} 1420 800 0 1 {name=l207 lab=q0_master_up}
C {lab_pin.sym} 1420 770 0 1 {name=l208 lab=vdd}
C {nfet.sym} 1400 880 0 0 {name=NMQ0_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 850 0 1 {name=l209 lab=q0_master}
C {lab_pin.sym} 1380 880 0 0 {name=l210 lab=clk2g}
C {lab_pin.sym} 1420 910 0 1 {name=l211 lab=q0_master_down}
C {lab_pin.sym} 1420 880 0 1 {name=l212 lab=vss}
C {nfet.sym} 1400 990 0 0 {name=NMQ0_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 960 0 1 {name=l213 lab=q0_master_down}
C {lab_pin.sym} 1380 990 0 0 {name=l214 lab=q0_master_bar}
C {lab_pin.sym} 1420 1020 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1420 990 0 1 {name=l216 lab=vss}
C {nfet.sym} 1720 0 0 0 {name=NMQ0_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 1780 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 -30 0 1 {name=l217 lab=q0_slave}
C {lab_pin.sym} 1700 0 0 0 {name=l218 lab=clk2g}
C {lab_pin.sym} 1740 30 0 1 {name=l219 lab=q0_master_bar}
C {lab_pin.sym} 1740 0 0 1 {name=l220 lab=vss}
C {pfet.sym} 1720 110 0 0 {name=NPQ0_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 1780 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 80 0 1 {name=l221 lab=q0_slave}
C {lab_pin.sym} 1700 110 0 0 {name=l222 lab=clk2g_bar}
C {lab_pin.sym} 1740 140 0 1 {name=l223 lab=q0_master_bar}
C {lab_pin.sym} 1740 110 0 1 {name=l224 lab=vdd}
C {pfet.sym} 1720 220 0 0 {name=NPQ0_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1780 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 190 0 1 {name=l225 lab=q0_slave_bar}
C {lab_pin.sym} 1700 220 0 0 {name=l226 lab=q0_slave}
C {lab_pin.sym} 1740 250 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1740 220 0 1 {name=l228 lab=vdd}
C {nfet.sym} 1720 330 0 0 {name=NMQ0_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1780 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 300 0 1 {name=l229 lab=q0_slave_bar}
C {lab_pin.sym} 1700 330 0 0 {name=l230 lab=q0_slave}
C {lab_pin.sym} 1740 360 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1740 330 0 1 {name=l232 lab=vss}
C {pfet.sym} 1720 440 0 0 {name=NPQ0_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 410 0 1 {name=l233 lab=q0_slave_up}
C {lab_pin.sym} 1700 440 0 0 {name=l234 lab=q0_slave_bar}
C {lab_pin.sym} 1740 470 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1740 440 0 1 {name=l236 lab=vdd}
C {pfet.sym} 1720 550 0 0 {name=NPQ0_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 520 0 1 {name=l237 lab=q0_slave}
C {lab_pin.sym} 1700 550 0 0 {name=l238 lab=clk2g}
C {lab_pin.sym} 1740 580 0 1 {name=l239 lab=q0_slave_up}
C {lab_pin.sym} 1740 550 0 1 {name=l240 lab=vdd}
C {nfet.sym} 1720 660 0 0 {name=NMQ0_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 630 0 1 {name=l241 lab=q0_slave}
C {lab_pin.sym} 1700 660 0 0 {name=l242 lab=clk2g_bar}
C {lab_pin.sym} 1740 690 0 1 {name=l243 lab=q0_slave_down}
C {lab_pin.sym} 1740 660 0 1 {name=l244 lab=vss}
C {nfet.sym} 1720 770 0 0 {name=NMQ0_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 740 0 1 {name=l245 lab=q0_slave_down}
C {lab_pin.sym} 1700 770 0 0 {name=l246 lab=q0_slave_bar}
C {lab_pin.sym} 1740 800 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1740 770 0 1 {name=l248 lab=vss}
C {pfet.sym} 1720 880 0 0 {name=NPQ0_12 model=pmos_lvt L=20n nfin=3}
T {3 fins: logic load} 1780 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 850 0 1 {name=l249 lab=q0}
C {lab_pin.sym} 1700 880 0 0 {name=l250 lab=q0_slave_bar}
C {lab_pin.sym} 1740 910 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1740 880 0 1 {name=l252 lab=vdd}
C {nfet.sym} 1720 990 0 0 {name=NMQ0_12 model=nmos_lvt L=20n nfin=3}
T {3 fins: logic load} 1780 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 960 0 1 {name=l253 lab=q0}
C {lab_pin.sym} 1700 990 0 0 {name=l254 lab=q0_slave_bar}
C {lab_pin.sym} 1740 1020 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1740 990 0 1 {name=l256 lab=vss}
T {} 2060 -90 0 0 0.3 0.3 {}
C {pfet.sym} 2100 0 0 0 {name=NPQ1_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 2160 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l257 lab=q1_in_bar}
C {lab_pin.sym} 2080 0 0 0 {name=l258 lab=s1}
C {lab_pin.sym} 2120 30 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l260 lab=vdd}
C {nfet.sym} 2100 110 0 0 {name=NMQ1_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 2160 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 80 0 1 {name=l261 lab=q1_in_bar}
C {lab_pin.sym} 2080 110 0 0 {name=l262 lab=s1}
C {lab_pin.sym} 2120 140 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2120 110 0 1 {name=l264 lab=vss}
C {nfet.sym} 2100 220 0 0 {name=NMQ1_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 2160 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 190 0 1 {name=l265 lab=q1_master}
C {lab_pin.sym} 2080 220 0 0 {name=l266 lab=clk2g_bar}
C {lab_pin.sym} 2120 250 0 1 {name=l267 lab=q1_in_bar}
C {lab_pin.sym} 2120 220 0 1 {name=l268 lab=vss}
C {pfet.sym} 2100 330 0 0 {name=NPQ1_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 2160 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 300 0 1 {name=l269 lab=q1_master}
C {lab_pin.sym} 2080 330 0 0 {name=l270 lab=clk2g}
C {lab_pin.sym} 2120 360 0 1 {name=l271 lab=q1_in_bar}
C {lab_pin.sym} 2120 330 0 1 {name=l272 lab=vdd}
C {pfet.sym} 2100 440 0 0 {name=NPQ1_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 2160 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 410 0 1 {name=l273 lab=q1_master_bar}
C {lab_pin.sym} 2080 440 0 0 {name=l274 lab=q1_master}
C {lab_pin.sym} 2120 470 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2120 440 0 1 {name=l276 lab=vdd}
C {nfet.sym} 2100 550 0 0 {name=NMQ1_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 2160 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 520 0 1 {name=l277 lab=q1_master_bar}
C {lab_pin.sym} 2080 550 0 0 {name=l278 lab=q1_master}
C {lab_pin.sym} 2120 580 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2120 550 0 1 {name=l280 lab=vss}
C {pfet.sym} 2100 660 0 0 {name=NPQ1_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2160 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 630 0 1 {name=l281 lab=q1_master_up}
C {lab_pin.sym} 2080 660 0 0 {name=l282 lab=q1_master_bar}
C {lab_pin.sym} 2120 690 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2120 660 0 1 {name=l284 lab=vdd}
C {pfet.sym} 2100 770 0 0 {name=NPQ1_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2160 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 740 0 1 {name=l285 lab=q1_master}
C {lab_pin.sym} 2080 770 0 0 {name=l286 lab=clk2g_bar}
C {lab_pin.sym} 2120 800 0 1 {name=l287 lab=q1_master_up}
C {lab_pin.sym} 2120 770 0 1 {name=l288 lab=vdd}
C {nfet.sym} 2100 880 0 0 {name=NMQ1_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2160 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 850 0 1 {name=l289 lab=q1_master}
C {lab_pin.sym} 2080 880 0 0 {name=l290 lab=clk2g}
C {lab_pin.sym} 2120 910 0 1 {name=l291 lab=q1_master_down}
C {lab_pin.sym} 2120 880 0 1 {name=l292 lab=vss}
C {nfet.sym} 2100 990 0 0 {name=NMQ1_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2160 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 960 0 1 {name=l293 lab=q1_master_down}
C {lab_pin.sym} 2080 990 0 0 {name=l294 lab=q1_master_bar}
C {lab_pin.sym} 2120 1020 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2120 990 0 1 {name=l296 lab=vss}
C {nfet.sym} 2420 0 0 0 {name=NMQ1_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 2480 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 -30 0 1 {name=l297 lab=q1_slave}
C {lab_pin.sym} 2400 0 0 0 {name=l298 lab=clk2g}
C {lab_pin.sym} 2440 30 0 1 {name=l299 lab=q1_master_bar}
C {lab_pin.sym} 2440 0 0 1 {name=l300 lab=vss}
C {pfet.sym} 2420 110 0 0 {name=NPQ1_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 2480 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 80 0 1 {name=l301 lab=q1_slave}
C {lab_pin.sym} 2400 110 0 0 {name=l302 lab=clk2g_bar}
C {lab_pin.sym} 2440 140 0 1 {name=l303 lab=q1_master_bar}
C {lab_pin.sym} 2440 110 0 1 {name=l304 lab=vdd}
C {pfet.sym} 2420 220 0 0 {name=NPQ1_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 2480 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 190 0 1 {name=l305 lab=q1_slave_bar}
C {lab_pin.sym} 2400 220 0 0 {name=l306 lab=q1_slave}
C {lab_pin.sym} 2440 250 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2440 220 0 1 {name=l308 lab=vdd}
C {nfet.sym} 2420 330 0 0 {name=NMQ1_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 2480 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 300 0 1 {name=l309 lab=q1_slave_bar}
C {lab_pin.sym} 2400 330 0 0 {name=l310 lab=q1_slave}
C {lab_pin.sym} 2440 360 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2440 330 0 1 {name=l312 lab=vss}
C {pfet.sym} 2420 440 0 0 {name=NPQ1_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2480 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 410 0 1 {name=l313 lab=q1_slave_up}
C {lab_pin.sym} 2400 440 0 0 {name=l314 lab=q1_slave_bar}
C {lab_pin.sym} 2440 470 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 2440 440 0 1 {name=l316 lab=vdd}
C {pfet.sym} 2420 550 0 0 {name=NPQ1_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2480 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 520 0 1 {name=l317 lab=q1_slave}
C {lab_pin.sym} 2400 550 0 0 {name=l318 lab=clk2g}
C {lab_pin.sym} 2440 580 0 1 {name=l319 lab=q1_slave_up}
C {lab_pin.sym} 2440 550 0 1 {name=l320 lab=vdd}
C {nfet.sym} 2420 660 0 0 {name=NMQ1_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2480 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 630 0 1 {name=l321 lab=q1_slave}
C {lab_pin.sym} 2400 660 0 0 {name=l322 lab=clk2g_bar}
C {lab_pin.sym} 2440 690 0 1 {name=l323 lab=q1_slave_down}
C {lab_pin.sym} 2440 660 0 1 {name=l324 lab=vss}
C {nfet.sym} 2420 770 0 0 {name=NMQ1_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2480 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 740 0 1 {name=l325 lab=q1_slave_down}
C {lab_pin.sym} 2400 770 0 0 {name=l326 lab=q1_slave_bar}
C {lab_pin.sym} 2440 800 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 2440 770 0 1 {name=l328 lab=vss}
C {pfet.sym} 2420 880 0 0 {name=NPQ1_12 model=pmos_lvt L=20n nfin=3}
T {3 fins: logic load} 2480 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 850 0 1 {name=l329 lab=q1}
C {lab_pin.sym} 2400 880 0 0 {name=l330 lab=q1_slave_bar}
C {lab_pin.sym} 2440 910 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2440 880 0 1 {name=l332 lab=vdd}
C {nfet.sym} 2420 990 0 0 {name=NMQ1_12 model=nmos_lvt L=20n nfin=3}
T {3 fins: logic load} 2480 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 960 0 1 {name=l333 lab=q1}
C {lab_pin.sym} 2400 990 0 0 {name=l334 lab=q1_slave_bar}
C {lab_pin.sym} 2440 1020 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2440 990 0 1 {name=l336 lab=vss}
T {} 2760 -90 0 0 0.3 0.3 {}
C {pfet.sym} 2800 0 0 0 {name=NPQ2_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 2860 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l337 lab=q2_in_bar}
C {lab_pin.sym} 2780 0 0 0 {name=l338 lab=q0}
C {lab_pin.sym} 2820 30 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l340 lab=vdd}
C {nfet.sym} 2800 110 0 0 {name=NMQ2_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 2860 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 80 0 1 {name=l341 lab=q2_in_bar}
C {lab_pin.sym} 2780 110 0 0 {name=l342 lab=q0}
C {lab_pin.sym} 2820 140 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 2820 110 0 1 {name=l344 lab=vss}
C {nfet.sym} 2800 220 0 0 {name=NMQ2_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 2860 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 190 0 1 {name=l345 lab=q2_master}
C {lab_pin.sym} 2780 220 0 0 {name=l346 lab=clk2g_bar}
C {lab_pin.sym} 2820 250 0 1 {name=l347 lab=q2_in_bar}
C {lab_pin.sym} 2820 220 0 1 {name=l348 lab=vss}
C {pfet.sym} 2800 330 0 0 {name=NPQ2_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 2860 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 300 0 1 {name=l349 lab=q2_master}
C {lab_pin.sym} 2780 330 0 0 {name=l350 lab=clk2g}
C {lab_pin.sym} 2820 360 0 1 {name=l351 lab=q2_in_bar}
C {lab_pin.sym} 2820 330 0 1 {name=l352 lab=vdd}
C {pfet.sym} 2800 440 0 0 {name=NPQ2_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 2860 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 410 0 1 {name=l353 lab=q2_master_bar}
C {lab_pin.sym} 2780 440 0 0 {name=l354 lab=q2_master}
C {lab_pin.sym} 2820 470 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 2820 440 0 1 {name=l356 lab=vdd}
C {nfet.sym} 2800 550 0 0 {name=NMQ2_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 2860 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 520 0 1 {name=l357 lab=q2_master_bar}
C {lab_pin.sym} 2780 550 0 0 {name=l358 lab=q2_master}
C {lab_pin.sym} 2820 580 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2820 550 0 1 {name=l360 lab=vss}
C {pfet.sym} 2800 660 0 0 {name=NPQ2_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2860 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 630 0 1 {name=l361 lab=q2_master_up}
C {lab_pin.sym} 2780 660 0 0 {name=l362 lab=q2_master_bar}
C {lab_pin.sym} 2820 690 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2820 660 0 1 {name=l364 lab=vdd}
C {pfet.sym} 2800 770 0 0 {name=NPQ2_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2860 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 740 0 1 {name=l365 lab=q2_master}
C {lab_pin.sym} 2780 770 0 0 {name=l366 lab=clk2g_bar}
C {lab_pin.sym} 2820 800 0 1 {name=l367 lab=q2_master_up}
C {lab_pin.sym} 2820 770 0 1 {name=l368 lab=vdd}
C {nfet.sym} 2800 880 0 0 {name=NMQ2_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2860 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 850 0 1 {name=l369 lab=q2_master}
C {lab_pin.sym} 2780 880 0 0 {name=l370 lab=clk2g}
C {lab_pin.sym} 2820 910 0 1 {name=l371 lab=q2_master_down}
C {lab_pin.sym} 2820 880 0 1 {name=l372 lab=vss}
C {nfet.sym} 2800 990 0 0 {name=NMQ2_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 2860 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 960 0 1 {name=l373 lab=q2_master_down}
C {lab_pin.sym} 2780 990 0 0 {name=l374 lab=q2_master_bar}
C {lab_pin.sym} 2820 1020 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 2820 990 0 1 {name=l376 lab=vss}
C {nfet.sym} 3120 0 0 0 {name=NMQ2_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 3180 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 -30 0 1 {name=l377 lab=q2_slave}
C {lab_pin.sym} 3100 0 0 0 {name=l378 lab=clk2g}
C {lab_pin.sym} 3140 30 0 1 {name=l379 lab=q2_master_bar}
C {lab_pin.sym} 3140 0 0 1 {name=l380 lab=vss}
C {pfet.sym} 3120 110 0 0 {name=NPQ2_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 3180 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 80 0 1 {name=l381 lab=q2_slave}
C {lab_pin.sym} 3100 110 0 0 {name=l382 lab=clk2g_bar}
C {lab_pin.sym} 3140 140 0 1 {name=l383 lab=q2_master_bar}
C {lab_pin.sym} 3140 110 0 1 {name=l384 lab=vdd}
C {pfet.sym} 3120 220 0 0 {name=NPQ2_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 3180 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 190 0 1 {name=l385 lab=q2_slave_bar}
C {lab_pin.sym} 3100 220 0 0 {name=l386 lab=q2_slave}
C {lab_pin.sym} 3140 250 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 3140 220 0 1 {name=l388 lab=vdd}
C {nfet.sym} 3120 330 0 0 {name=NMQ2_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 3180 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 300 0 1 {name=l389 lab=q2_slave_bar}
C {lab_pin.sym} 3100 330 0 0 {name=l390 lab=q2_slave}
C {lab_pin.sym} 3140 360 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 3140 330 0 1 {name=l392 lab=vss}
C {pfet.sym} 3120 440 0 0 {name=NPQ2_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3180 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 410 0 1 {name=l393 lab=q2_slave_up}
C {lab_pin.sym} 3100 440 0 0 {name=l394 lab=q2_slave_bar}
C {lab_pin.sym} 3140 470 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 3140 440 0 1 {name=l396 lab=vdd}
C {pfet.sym} 3120 550 0 0 {name=NPQ2_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3180 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 520 0 1 {name=l397 lab=q2_slave}
C {lab_pin.sym} 3100 550 0 0 {name=l398 lab=clk2g}
C {lab_pin.sym} 3140 580 0 1 {name=l399 lab=q2_slave_up}
C {lab_pin.sym} 3140 550 0 1 {name=l400 lab=vdd}
C {nfet.sym} 3120 660 0 0 {name=NMQ2_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3180 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 630 0 1 {name=l401 lab=q2_slave}
C {lab_pin.sym} 3100 660 0 0 {name=l402 lab=clk2g_bar}
C {lab_pin.sym} 3140 690 0 1 {name=l403 lab=q2_slave_down}
C {lab_pin.sym} 3140 660 0 1 {name=l404 lab=vss}
C {nfet.sym} 3120 770 0 0 {name=NMQ2_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3180 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 740 0 1 {name=l405 lab=q2_slave_down}
C {lab_pin.sym} 3100 770 0 0 {name=l406 lab=q2_slave_bar}
C {lab_pin.sym} 3140 800 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 3140 770 0 1 {name=l408 lab=vss}
C {pfet.sym} 3120 880 0 0 {name=NPQ2_12 model=pmos_lvt L=20n nfin=3}
T {3 fins: logic load} 3180 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 850 0 1 {name=l409 lab=q2}
C {lab_pin.sym} 3100 880 0 0 {name=l410 lab=q2_slave_bar}
C {lab_pin.sym} 3140 910 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 3140 880 0 1 {name=l412 lab=vdd}
C {nfet.sym} 3120 990 0 0 {name=NMQ2_12 model=nmos_lvt L=20n nfin=3}
T {3 fins: logic load} 3180 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 960 0 1 {name=l413 lab=q2}
C {lab_pin.sym} 3100 990 0 0 {name=l414 lab=q2_slave_bar}
C {lab_pin.sym} 3140 1020 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 3140 990 0 1 {name=l416 lab=vss}
T {} 3460 -90 0 0 0.3 0.3 {}
C {pfet.sym} 3500 0 0 0 {name=NPQ3_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 3560 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -30 0 1 {name=l417 lab=q3_in_bar}
C {lab_pin.sym} 3480 0 0 0 {name=l418 lab=q1}
C {lab_pin.sym} 3520 30 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 3520 0 0 1 {name=l420 lab=vdd}
C {nfet.sym} 3500 110 0 0 {name=NMQ3_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 3560 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 80 0 1 {name=l421 lab=q3_in_bar}
C {lab_pin.sym} 3480 110 0 0 {name=l422 lab=q1}
C {lab_pin.sym} 3520 140 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 3520 110 0 1 {name=l424 lab=vss}
C {nfet.sym} 3500 220 0 0 {name=NMQ3_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 3560 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 190 0 1 {name=l425 lab=q3_master}
C {lab_pin.sym} 3480 220 0 0 {name=l426 lab=clk2g_bar}
C {lab_pin.sym} 3520 250 0 1 {name=l427 lab=q3_in_bar}
C {lab_pin.sym} 3520 220 0 1 {name=l428 lab=vss}
C {pfet.sym} 3500 330 0 0 {name=NPQ3_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 3560 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 300 0 1 {name=l429 lab=q3_master}
C {lab_pin.sym} 3480 330 0 0 {name=l430 lab=clk2g}
C {lab_pin.sym} 3520 360 0 1 {name=l431 lab=q3_in_bar}
C {lab_pin.sym} 3520 330 0 1 {name=l432 lab=vdd}
C {pfet.sym} 3500 440 0 0 {name=NPQ3_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 3560 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 410 0 1 {name=l433 lab=q3_master_bar}
C {lab_pin.sym} 3480 440 0 0 {name=l434 lab=q3_master}
C {lab_pin.sym} 3520 470 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 3520 440 0 1 {name=l436 lab=vdd}
C {nfet.sym} 3500 550 0 0 {name=NMQ3_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 3560 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 520 0 1 {name=l437 lab=q3_master_bar}
C {lab_pin.sym} 3480 550 0 0 {name=l438 lab=q3_master}
C {lab_pin.sym} 3520 580 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 3520 550 0 1 {name=l440 lab=vss}
C {pfet.sym} 3500 660 0 0 {name=NPQ3_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3560 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 630 0 1 {name=l441 lab=q3_master_up}
C {lab_pin.sym} 3480 660 0 0 {name=l442 lab=q3_master_bar}
C {lab_pin.sym} 3520 690 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 3520 660 0 1 {name=l444 lab=vdd}
C {pfet.sym} 3500 770 0 0 {name=NPQ3_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3560 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 740 0 1 {name=l445 lab=q3_master}
C {lab_pin.sym} 3480 770 0 0 {name=l446 lab=clk2g_bar}
C {lab_pin.sym} 3520 800 0 1 {name=l447 lab=q3_master_up}
C {lab_pin.sym} 3520 770 0 1 {name=l448 lab=vdd}
C {nfet.sym} 3500 880 0 0 {name=NMQ3_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3560 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 850 0 1 {name=l449 lab=q3_master}
C {lab_pin.sym} 3480 880 0 0 {name=l450 lab=clk2g}
C {lab_pin.sym} 3520 910 0 1 {name=l451 lab=q3_master_down}
C {lab_pin.sym} 3520 880 0 1 {name=l452 lab=vss}
C {nfet.sym} 3500 990 0 0 {name=NMQ3_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3560 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 960 0 1 {name=l453 lab=q3_master_down}
C {lab_pin.sym} 3480 990 0 0 {name=l454 lab=q3_master_bar}
C {lab_pin.sym} 3520 1020 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 3520 990 0 1 {name=l456 lab=vss}
C {nfet.sym} 3820 0 0 0 {name=NMQ3_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 3880 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 -30 0 1 {name=l457 lab=q3_slave}
C {lab_pin.sym} 3800 0 0 0 {name=l458 lab=clk2g}
C {lab_pin.sym} 3840 30 0 1 {name=l459 lab=q3_master_bar}
C {lab_pin.sym} 3840 0 0 1 {name=l460 lab=vss}
C {pfet.sym} 3820 110 0 0 {name=NPQ3_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 3880 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 80 0 1 {name=l461 lab=q3_slave}
C {lab_pin.sym} 3800 110 0 0 {name=l462 lab=clk2g_bar}
C {lab_pin.sym} 3840 140 0 1 {name=l463 lab=q3_master_bar}
C {lab_pin.sym} 3840 110 0 1 {name=l464 lab=vdd}
C {pfet.sym} 3820 220 0 0 {name=NPQ3_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 3880 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 190 0 1 {name=l465 lab=q3_slave_bar}
C {lab_pin.sym} 3800 220 0 0 {name=l466 lab=q3_slave}
C {lab_pin.sym} 3840 250 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 3840 220 0 1 {name=l468 lab=vdd}
C {nfet.sym} 3820 330 0 0 {name=NMQ3_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 3880 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 300 0 1 {name=l469 lab=q3_slave_bar}
C {lab_pin.sym} 3800 330 0 0 {name=l470 lab=q3_slave}
C {lab_pin.sym} 3840 360 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 3840 330 0 1 {name=l472 lab=vss}
C {pfet.sym} 3820 440 0 0 {name=NPQ3_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3880 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 410 0 1 {name=l473 lab=q3_slave_up}
C {lab_pin.sym} 3800 440 0 0 {name=l474 lab=q3_slave_bar}
C {lab_pin.sym} 3840 470 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 3840 440 0 1 {name=l476 lab=vdd}
C {pfet.sym} 3820 550 0 0 {name=NPQ3_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3880 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 520 0 1 {name=l477 lab=q3_slave}
C {lab_pin.sym} 3800 550 0 0 {name=l478 lab=clk2g}
C {lab_pin.sym} 3840 580 0 1 {name=l479 lab=q3_slave_up}
C {lab_pin.sym} 3840 550 0 1 {name=l480 lab=vdd}
C {nfet.sym} 3820 660 0 0 {name=NMQ3_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3880 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 630 0 1 {name=l481 lab=q3_slave}
C {lab_pin.sym} 3800 660 0 0 {name=l482 lab=clk2g_bar}
C {lab_pin.sym} 3840 690 0 1 {name=l483 lab=q3_slave_down}
C {lab_pin.sym} 3840 660 0 1 {name=l484 lab=vss}
C {nfet.sym} 3820 770 0 0 {name=NMQ3_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 3880 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 740 0 1 {name=l485 lab=q3_slave_down}
C {lab_pin.sym} 3800 770 0 0 {name=l486 lab=q3_slave_bar}
C {lab_pin.sym} 3840 800 0 1 {name=l487 lab=vss}
C {lab_pin.sym} 3840 770 0 1 {name=l488 lab=vss}
C {pfet.sym} 3820 880 0 0 {name=NPQ3_12 model=pmos_lvt L=20n nfin=3}
T {3 fins: logic load} 3880 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 850 0 1 {name=l489 lab=q3}
C {lab_pin.sym} 3800 880 0 0 {name=l490 lab=q3_slave_bar}
C {lab_pin.sym} 3840 910 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 3840 880 0 1 {name=l492 lab=vdd}
C {nfet.sym} 3820 990 0 0 {name=NMQ3_12 model=nmos_lvt L=20n nfin=3}
T {3 fins: logic load} 3880 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 960 0 1 {name=l493 lab=q3}
C {lab_pin.sym} 3800 990 0 0 {name=l494 lab=q3_slave_bar}
C {lab_pin.sym} 3840 1020 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 3840 990 0 1 {name=l496 lab=vss}
T {Wire loads} -40 1700 0 0 0.3 0.3 {}
C {wire.sym} 0 1800 0 0 {name=CW1}
C {lab_pin.sym} 0 1780 0 0 {name=l497 lab=clk_bar}
C {wire.sym} 120 1800 0 0 {name=CW2}
C {lab_pin.sym} 120 1780 0 0 {name=l498 lab=clk2g_bar}
C {wire.sym} 240 1800 0 0 {name=CW3}
C {lab_pin.sym} 240 1780 0 0 {name=l499 lab=s0_in_bar}
C {wire.sym} 360 1800 0 0 {name=CW4}
C {lab_pin.sym} 360 1780 0 0 {name=l500 lab=s0_master}
C {wire.sym} 480 1800 0 0 {name=CW5}
C {lab_pin.sym} 480 1780 0 0 {name=l501 lab=s0_master_bar}
C {wire.sym} 600 1800 0 0 {name=CW6}
C {lab_pin.sym} 600 1780 0 0 {name=l502 lab=s0_master_up}
C {wire.sym} 720 1800 0 0 {name=CW7}
C {lab_pin.sym} 720 1780 0 0 {name=l503 lab=s0_master_down}
C {wire.sym} 840 1800 0 0 {name=CW8}
C {lab_pin.sym} 840 1780 0 0 {name=l504 lab=s0_slave}
C {wire.sym} 0 1880 0 0 {name=CW9}
C {lab_pin.sym} 0 1860 0 0 {name=l505 lab=s0_slave_bar}
C {wire.sym} 120 1880 0 0 {name=CW10}
C {lab_pin.sym} 120 1860 0 0 {name=l506 lab=s0_slave_up}
C {wire.sym} 240 1880 0 0 {name=CW11}
C {lab_pin.sym} 240 1860 0 0 {name=l507 lab=s0_slave_down}
C {wire.sym} 360 1880 0 0 {name=CW12}
C {lab_pin.sym} 360 1860 0 0 {name=l508 lab=s0}
C {wire.sym} 480 1880 0 0 {name=CW13}
C {lab_pin.sym} 480 1860 0 0 {name=l509 lab=s1_in_bar}
C {wire.sym} 600 1880 0 0 {name=CW14}
C {lab_pin.sym} 600 1860 0 0 {name=l510 lab=s1_master}
C {wire.sym} 720 1880 0 0 {name=CW15}
C {lab_pin.sym} 720 1860 0 0 {name=l511 lab=s1_master_bar}
C {wire.sym} 840 1880 0 0 {name=CW16}
C {lab_pin.sym} 840 1860 0 0 {name=l512 lab=s1_master_up}
C {wire.sym} 0 1960 0 0 {name=CW17}
C {lab_pin.sym} 0 1940 0 0 {name=l513 lab=s1_master_down}
C {wire.sym} 120 1960 0 0 {name=CW18}
C {lab_pin.sym} 120 1940 0 0 {name=l514 lab=s1_slave}
C {wire.sym} 240 1960 0 0 {name=CW19}
C {lab_pin.sym} 240 1940 0 0 {name=l515 lab=s1_slave_bar}
C {wire.sym} 360 1960 0 0 {name=CW20}
C {lab_pin.sym} 360 1940 0 0 {name=l516 lab=s1_slave_up}
C {wire.sym} 480 1960 0 0 {name=CW21}
C {lab_pin.sym} 480 1940 0 0 {name=l517 lab=s1_slave_down}
C {wire.sym} 600 1960 0 0 {name=CW22}
C {lab_pin.sym} 600 1940 0 0 {name=l518 lab=s1}
C {wire.sym} 720 1960 0 0 {name=CW23}
C {lab_pin.sym} 720 1940 0 0 {name=l519 lab=q0_in_bar}
C {wire.sym} 840 1960 0 0 {name=CW24}
C {lab_pin.sym} 840 1940 0 0 {name=l520 lab=q0_master}
C {wire.sym} 0 2040 0 0 {name=CW25}
C {lab_pin.sym} 0 2020 0 0 {name=l521 lab=q0_master_bar}
C {wire.sym} 120 2040 0 0 {name=CW26}
C {lab_pin.sym} 120 2020 0 0 {name=l522 lab=q0_master_up}
C {wire.sym} 240 2040 0 0 {name=CW27}
C {lab_pin.sym} 240 2020 0 0 {name=l523 lab=q0_master_down}
C {wire.sym} 360 2040 0 0 {name=CW28}
C {lab_pin.sym} 360 2020 0 0 {name=l524 lab=q0_slave}
C {wire.sym} 480 2040 0 0 {name=CW29}
C {lab_pin.sym} 480 2020 0 0 {name=l525 lab=q0_slave_bar}
C {wire.sym} 600 2040 0 0 {name=CW30}
C {lab_pin.sym} 600 2020 0 0 {name=l526 lab=q0_slave_up}
C {wire.sym} 720 2040 0 0 {name=CW31}
C {lab_pin.sym} 720 2020 0 0 {name=l527 lab=q0_slave_down}
C {wire.sym} 840 2040 0 0 {name=CW32}
C {lab_pin.sym} 840 2020 0 0 {name=l528 lab=q1_in_bar}
C {wire.sym} 0 2120 0 0 {name=CW33}
C {lab_pin.sym} 0 2100 0 0 {name=l529 lab=q1_master}
C {wire.sym} 120 2120 0 0 {name=CW34}
C {lab_pin.sym} 120 2100 0 0 {name=l530 lab=q1_master_bar}
C {wire.sym} 240 2120 0 0 {name=CW35}
C {lab_pin.sym} 240 2100 0 0 {name=l531 lab=q1_master_up}
C {wire.sym} 360 2120 0 0 {name=CW36}
C {lab_pin.sym} 360 2100 0 0 {name=l532 lab=q1_master_down}
C {wire.sym} 480 2120 0 0 {name=CW37}
C {lab_pin.sym} 480 2100 0 0 {name=l533 lab=q1_slave}
C {wire.sym} 600 2120 0 0 {name=CW38}
C {lab_pin.sym} 600 2100 0 0 {name=l534 lab=q1_slave_bar}
C {wire.sym} 720 2120 0 0 {name=CW39}
C {lab_pin.sym} 720 2100 0 0 {name=l535 lab=q1_slave_up}
C {wire.sym} 840 2120 0 0 {name=CW40}
C {lab_pin.sym} 840 2100 0 0 {name=l536 lab=q1_slave_down}
C {wire.sym} 0 2200 0 0 {name=CW41}
C {lab_pin.sym} 0 2180 0 0 {name=l537 lab=q2_in_bar}
C {wire.sym} 120 2200 0 0 {name=CW42}
C {lab_pin.sym} 120 2180 0 0 {name=l538 lab=q2_master}
C {wire.sym} 240 2200 0 0 {name=CW43}
C {lab_pin.sym} 240 2180 0 0 {name=l539 lab=q2_master_bar}
C {wire.sym} 360 2200 0 0 {name=CW44}
C {lab_pin.sym} 360 2180 0 0 {name=l540 lab=q2_master_up}
C {wire.sym} 480 2200 0 0 {name=CW45}
C {lab_pin.sym} 480 2180 0 0 {name=l541 lab=q2_master_down}
C {wire.sym} 600 2200 0 0 {name=CW46}
C {lab_pin.sym} 600 2180 0 0 {name=l542 lab=q2_slave}
C {wire.sym} 720 2200 0 0 {name=CW47}
C {lab_pin.sym} 720 2180 0 0 {name=l543 lab=q2_slave_bar}
C {wire.sym} 840 2200 0 0 {name=CW48}
C {lab_pin.sym} 840 2180 0 0 {name=l544 lab=q2_slave_up}
C {wire.sym} 0 2280 0 0 {name=CW49}
C {lab_pin.sym} 0 2260 0 0 {name=l545 lab=q2_slave_down}
C {wire.sym} 120 2280 0 0 {name=CW50}
C {lab_pin.sym} 120 2260 0 0 {name=l546 lab=q3_in_bar}
C {wire.sym} 240 2280 0 0 {name=CW51}
C {lab_pin.sym} 240 2260 0 0 {name=l547 lab=q3_master}
C {wire.sym} 360 2280 0 0 {name=CW52}
C {lab_pin.sym} 360 2260 0 0 {name=l548 lab=q3_master_bar}
C {wire.sym} 480 2280 0 0 {name=CW53}
C {lab_pin.sym} 480 2260 0 0 {name=l549 lab=q3_master_up}
C {wire.sym} 600 2280 0 0 {name=CW54}
C {lab_pin.sym} 600 2260 0 0 {name=l550 lab=q3_master_down}
C {wire.sym} 720 2280 0 0 {name=CW55}
C {lab_pin.sym} 720 2260 0 0 {name=l551 lab=q3_slave}
C {wire.sym} 840 2280 0 0 {name=CW56}
C {lab_pin.sym} 840 2260 0 0 {name=l552 lab=q3_slave_bar}
C {wire.sym} 0 2360 0 0 {name=CW57}
C {lab_pin.sym} 0 2340 0 0 {name=l553 lab=q3_slave_up}
C {wire.sym} 120 2360 0 0 {name=CW58}
C {lab_pin.sym} 120 2340 0 0 {name=l554 lab=q3_slave_down}
