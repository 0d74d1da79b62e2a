v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
clkdiv.sch    divide by 2 and 4 with retimed reset
------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -550 0 0 {name=p7 lab=ck}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=rst_n}
C {opin.sym} -400 -490 0 0 {name=p9 lab=clk2g}
C {opin.sym} -400 -460 0 0 {name=p10 lab=clk1g}
C {iopin.sym} -400 -430 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p12 lab=vss}
T {Clock and reset phases} -440 -120 0 0 0.3 0.3 {}
C {pfet.sym} -400 0 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=4}
T {4 fins: 13 fins of gates} -340 10 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=ck_bar}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} -400 110 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=4}
T {4 fins: 13 fins of gates} -340 120 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 80 0 1 {name=l5 lab=ck_bar}
C {lab_pin.sym} -420 110 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -380 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 110 0 1 {name=l8 lab=vss}
C {pfet.sym} -400 280 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=2}
T {2 fins: one gate} -340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 250 0 1 {name=l9 lab=reset}
C {lab_pin.sym} -420 280 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} -380 310 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -380 280 0 1 {name=l12 lab=vdd}
C {nfet.sym} -400 390 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=2}
T {2 fins: one gate} -340 400 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 360 0 1 {name=l13 lab=reset}
C {lab_pin.sym} -420 390 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} -380 420 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 390 0 1 {name=l16 lab=vss}
C {pfet.sym} -400 560 0 0 {name=NPC3 model=pmos_lvt L=20n nfin=2}
T {2 fins: 6 fins of gates} -340 570 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 530 0 1 {name=l17 lab=clk2g_bar}
C {lab_pin.sym} -420 560 0 0 {name=l18 lab=clk2g}
C {lab_pin.sym} -380 590 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -380 560 0 1 {name=l20 lab=vdd}
C {nfet.sym} -400 670 0 0 {name=NMC3 model=nmos_lvt L=20n nfin=2}
T {2 fins: 6 fins of gates} -340 680 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 640 0 1 {name=l21 lab=clk2g_bar}
C {lab_pin.sym} -420 670 0 0 {name=l22 lab=clk2g}
C {lab_pin.sym} -380 700 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -380 670 0 1 {name=l24 lab=vss}
T {Reset retiming, falling ck} -40 -90 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NPR_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=sync_in_bar}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=rst_n}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=vdd}
C {nfet.sym} 0 110 0 0 {name=NMR_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 80 0 1 {name=l29 lab=sync_in_bar}
C {lab_pin.sym} -20 110 0 0 {name=l30 lab=rst_n}
C {lab_pin.sym} 20 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l32 lab=vss}
C {nfet.sym} 0 220 0 0 {name=NMR_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=sync_master}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=sync_in_bar}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
C {pfet.sym} 0 330 0 0 {name=NPR_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 60 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 300 0 1 {name=l37 lab=sync_master}
C {lab_pin.sym} -20 330 0 0 {name=l38 lab=ck_bar}
C {lab_pin.sym} 20 360 0 1 {name=l39 lab=sync_in_bar}
C {lab_pin.sym} 20 330 0 1 {name=l40 lab=vdd}
C {pfet.sym} 0 440 0 0 {name=NPR_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=sync_master_nor}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vdd}
C {pfet.sym} 0 550 0 0 {name=NPR_4 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 60 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 520 0 1 {name=l45 lab=sync_master_bar}
C {lab_pin.sym} -20 550 0 0 {name=l46 lab=sync_master}
C {lab_pin.sym} 20 580 0 1 {name=l47 lab=sync_master_nor}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=vdd}
C {nfet.sym} 0 660 0 0 {name=NMR_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 60 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=sync_master_bar}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vss}
C {nfet.sym} 0 770 0 0 {name=NMR_4 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 60 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 740 0 1 {name=l53 lab=sync_master_bar}
C {lab_pin.sym} -20 770 0 0 {name=l54 lab=sync_master}
C {lab_pin.sym} 20 800 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=l56 lab=vss}
C {pfet.sym} 0 880 0 0 {name=NPR_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l57 lab=sync_master_up}
C {lab_pin.sym} -20 880 0 0 {name=l58 lab=sync_master_bar}
C {lab_pin.sym} 20 910 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l60 lab=vdd}
C {pfet.sym} 0 990 0 0 {name=NPR_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 960 0 1 {name=l61 lab=sync_master}
C {lab_pin.sym} -20 990 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 20 1020 0 1 {name=l63 lab=sync_master_up}
C {lab_pin.sym} 20 990 0 1 {name=l64 lab=vdd}
C {nfet.sym} 0 1100 0 0 {name=NMR_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=sync_master}
C {lab_pin.sym} -20 1100 0 0 {name=l66 lab=ck_bar}
C {lab_pin.sym} 20 1130 0 1 {name=l67 lab=sync_master_down}
C {lab_pin.sym} 20 1100 0 1 {name=l68 lab=vss}
C {nfet.sym} 0 1210 0 0 {name=NMR_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 60 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1180 0 1 {name=l69 lab=sync_master_down}
C {lab_pin.sym} -20 1210 0 0 {name=l70 lab=sync_master_bar}
C {lab_pin.sym} 20 1240 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1210 0 1 {name=l72 lab=vss}
C {nfet.sym} 320 0 0 0 {name=NMR_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 380 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 1 {name=l73 lab=sync_slave}
C {lab_pin.sym} 300 0 0 0 {name=l74 lab=ck_bar}
C {lab_pin.sym} 340 30 0 1 {name=l75 lab=sync_master_bar}
C {lab_pin.sym} 340 0 0 1 {name=l76 lab=vss}
C {pfet.sym} 320 110 0 0 {name=NPR_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 380 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 80 0 1 {name=l77 lab=sync_slave}
C {lab_pin.sym} 300 110 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 340 140 0 1 {name=l79 lab=sync_master_bar}
C {lab_pin.sym} 340 110 0 1 {name=l80 lab=vdd}
C {pfet.sym} 320 220 0 0 {name=NPR_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 380 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 190 0 1 {name=l81 lab=sync_slave_bar}
C {lab_pin.sym} 300 220 0 0 {name=l82 lab=rst_n}
C {lab_pin.sym} 340 250 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 340 220 0 1 {name=l84 lab=vdd}
C {pfet.sym} 320 330 0 0 {name=NPR_9 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 380 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 300 0 1 {name=l85 lab=sync_slave_bar}
C {lab_pin.sym} 300 330 0 0 {name=l86 lab=sync_slave}
C {lab_pin.sym} 340 360 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 340 330 0 1 {name=l88 lab=vdd}
C {nfet.sym} 320 440 0 0 {name=NMR_9 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 380 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 410 0 1 {name=l89 lab=sync_slave_bar}
C {lab_pin.sym} 300 440 0 0 {name=l90 lab=sync_slave}
C {lab_pin.sym} 340 470 0 1 {name=l91 lab=sync_slave_nand}
C {lab_pin.sym} 340 440 0 1 {name=l92 lab=vss}
C {nfet.sym} 320 550 0 0 {name=NMR_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 380 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 520 0 1 {name=l93 lab=sync_slave_nand}
C {lab_pin.sym} 300 550 0 0 {name=l94 lab=rst_n}
C {lab_pin.sym} 340 580 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 340 550 0 1 {name=l96 lab=vss}
C {pfet.sym} 320 660 0 0 {name=NPR_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 1 {name=l97 lab=sync_slave_up}
C {lab_pin.sym} 300 660 0 0 {name=l98 lab=sync_slave_bar}
C {lab_pin.sym} 340 690 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 340 660 0 1 {name=l100 lab=vdd}
C {pfet.sym} 320 770 0 0 {name=NPR_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 740 0 1 {name=l101 lab=sync_slave}
C {lab_pin.sym} 300 770 0 0 {name=l102 lab=ck_bar}
C {lab_pin.sym} 340 800 0 1 {name=l103 lab=sync_slave_up}
C {lab_pin.sym} 340 770 0 1 {name=l104 lab=vdd}
C {nfet.sym} 320 880 0 0 {name=NMR_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 850 0 1 {name=l105 lab=sync_slave}
C {lab_pin.sym} 300 880 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 340 910 0 1 {name=l107 lab=sync_slave_down}
C {lab_pin.sym} 340 880 0 1 {name=l108 lab=vss}
C {nfet.sym} 320 990 0 0 {name=NMR_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 380 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 960 0 1 {name=l109 lab=sync_slave_down}
C {lab_pin.sym} 300 990 0 0 {name=l110 lab=sync_slave_bar}
C {lab_pin.sym} 340 1020 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 340 990 0 1 {name=l112 lab=vss}
C {pfet.sym} 320 1100 0 0 {name=NPR_12 model=pmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 380 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1070 0 1 {name=l113 lab=divider_reset_n}
C {lab_pin.sym} 300 1100 0 0 {name=l114 lab=sync_slave_bar}
C {lab_pin.sym} 340 1130 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 340 1100 0 1 {name=l116 lab=vdd}
C {nfet.sym} 320 1210 0 0 {name=NMR_12 model=nmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 380 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1180 0 1 {name=l117 lab=divider_reset_n}
C {lab_pin.sym} 300 1210 0 0 {name=l118 lab=sync_slave_bar}
C {lab_pin.sym} 340 1240 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 340 1210 0 1 {name=l120 lab=vss}
T {Divider reset} -40 1600 0 0 0.3 0.3 {}
C {pfet.sym} 0 1700 0 0 {name=NPR_13 model=pmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 60 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1670 0 1 {name=l121 lab=divider_reset}
C {lab_pin.sym} -20 1700 0 0 {name=l122 lab=divider_reset_n}
C {lab_pin.sym} 20 1730 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l124 lab=vdd}
C {nfet.sym} 0 1810 0 0 {name=NMR_13 model=nmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 60 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1780 0 1 {name=l125 lab=divider_reset}
C {lab_pin.sym} -20 1810 0 0 {name=l126 lab=divider_reset_n}
C {lab_pin.sym} 20 1840 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1810 0 1 {name=l128 lab=vss}
T {Divide by 2, rising ck} 660 -90 0 0 0.3 0.3 {}
C {pfet.sym} 700 0 0 0 {name=NPH_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 760 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l129 lab=half_in_bar}
C {lab_pin.sym} 680 0 0 0 {name=l130 lab=half_slave_bar}
C {lab_pin.sym} 720 30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l132 lab=vdd}
C {nfet.sym} 700 110 0 0 {name=NMH_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 760 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 80 0 1 {name=l133 lab=half_in_bar}
C {lab_pin.sym} 680 110 0 0 {name=l134 lab=half_slave_bar}
C {lab_pin.sym} 720 140 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 720 110 0 1 {name=l136 lab=vss}
C {nfet.sym} 700 220 0 0 {name=NMH_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 760 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 190 0 1 {name=l137 lab=half_master}
C {lab_pin.sym} 680 220 0 0 {name=l138 lab=ck_bar}
C {lab_pin.sym} 720 250 0 1 {name=l139 lab=half_in_bar}
C {lab_pin.sym} 720 220 0 1 {name=l140 lab=vss}
C {pfet.sym} 700 330 0 0 {name=NPH_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 760 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 300 0 1 {name=l141 lab=half_master}
C {lab_pin.sym} 680 330 0 0 {name=l142 lab=ck}
C {lab_pin.sym} 720 360 0 1 {name=l143 lab=half_in_bar}
C {lab_pin.sym} 720 330 0 1 {name=l144 lab=vdd}
C {pfet.sym} 700 440 0 0 {name=NPH_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 760 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 410 0 1 {name=l145 lab=half_master_nor}
C {lab_pin.sym} 680 440 0 0 {name=l146 lab=divider_reset}
C {lab_pin.sym} 720 470 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 720 440 0 1 {name=l148 lab=vdd}
C {pfet.sym} 700 550 0 0 {name=NPH_4 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 760 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 520 0 1 {name=l149 lab=half_master_bar}
C {lab_pin.sym} 680 550 0 0 {name=l150 lab=half_master}
C {lab_pin.sym} 720 580 0 1 {name=l151 lab=half_master_nor}
C {lab_pin.sym} 720 550 0 1 {name=l152 lab=vdd}
C {nfet.sym} 700 660 0 0 {name=NMH_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 760 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 630 0 1 {name=l153 lab=half_master_bar}
C {lab_pin.sym} 680 660 0 0 {name=l154 lab=divider_reset}
C {lab_pin.sym} 720 690 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 720 660 0 1 {name=l156 lab=vss}
C {nfet.sym} 700 770 0 0 {name=NMH_4 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 760 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 740 0 1 {name=l157 lab=half_master_bar}
C {lab_pin.sym} 680 770 0 0 {name=l158 lab=half_master}
C {lab_pin.sym} 720 800 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 720 770 0 1 {name=l160 lab=vss}
C {pfet.sym} 700 880 0 0 {name=NPH_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 850 0 1 {name=l161 lab=half_master_up}
C {lab_pin.sym} 680 880 0 0 {name=l162 lab=half_master_bar}
C {lab_pin.sym} 720 910 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 720 880 0 1 {name=l164 lab=vdd}
C {pfet.sym} 700 990 0 0 {name=NPH_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 960 0 1 {name=l165 lab=half_master}
C {lab_pin.sym} 680 990 0 0 {name=l166 lab=ck_bar}
C {lab_pin.sym} 720 1020 0 1 {name=l167 lab=half_master_up}
C {lab_pin.sym} 720 990 0 1 {name=l168 lab=vdd}
C {nfet.sym} 700 1100 0 0 {name=NMH_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1070 0 1 {name=l169 lab=half_master}
C {lab_pin.sym} 680 1100 0 0 {name=l170 lab=ck}
C {lab_pin.sym} 720 1130 0 1 {name=l171 lab=half_master_down}
C {lab_pin.sym} 720 1100 0 1 {name=l172 lab=vss}
C {nfet.sym} 700 1210 0 0 {name=NMH_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 760 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1180 0 1 {name=l173 lab=half_master_down}
C {lab_pin.sym} 680 1210 0 0 {name=l174 lab=half_master_bar}
C {lab_pin.sym} 720 1240 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 720 1210 0 1 {name=l176 lab=vss}
C {nfet.sym} 1020 0 0 0 {name=NMH_7 model=nmos_lvt L=20n nfin=3}
T {3 fins: slave gate} 1080 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -30 0 1 {name=l177 lab=half_slave}
C {lab_pin.sym} 1000 0 0 0 {name=l178 lab=ck}
C {lab_pin.sym} 1040 30 0 1 {name=l179 lab=half_master_bar}
C {lab_pin.sym} 1040 0 0 1 {name=l180 lab=vss}
C {pfet.sym} 1020 110 0 0 {name=NPH_7 model=pmos_lvt L=20n nfin=3}
T {3 fins: slave gate} 1080 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 80 0 1 {name=l181 lab=half_slave}
C {lab_pin.sym} 1000 110 0 0 {name=l182 lab=ck_bar}
C {lab_pin.sym} 1040 140 0 1 {name=l183 lab=half_master_bar}
C {lab_pin.sym} 1040 110 0 1 {name=l184 lab=vdd}
C {pfet.sym} 1020 220 0 0 {name=NPH_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 1080 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 190 0 1 {name=l185 lab=half_slave_bar}
C {lab_pin.sym} 1000 220 0 0 {name=l186 lab=divider_reset_n}
C {lab_pin.sym} 1040 250 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1040 220 0 1 {name=l188 lab=vdd}
C {pfet.sym} 1020 330 0 0 {name=NPH_9 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1080 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 300 0 1 {name=l189 lab=half_slave_bar}
C {lab_pin.sym} 1000 330 0 0 {name=l190 lab=half_slave}
C {lab_pin.sym} 1040 360 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1040 330 0 1 {name=l192 lab=vdd}
C {nfet.sym} 1020 440 0 0 {name=NMH_9 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1080 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 410 0 1 {name=l193 lab=half_slave_bar}
C {lab_pin.sym} 1000 440 0 0 {name=l194 lab=half_slave}
C {lab_pin.sym} 1040 470 0 1 {name=l195 lab=half_slave_nand}
C {lab_pin.sym} 1040 440 0 1 {name=l196 lab=vss}
C {nfet.sym} 1020 550 0 0 {name=NMH_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 1080 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 520 0 1 {name=l197 lab=half_slave_nand}
C {lab_pin.sym} 1000 550 0 0 {name=l198 lab=divider_reset_n}
C {lab_pin.sym} 1040 580 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1040 550 0 1 {name=l200 lab=vss}
C {pfet.sym} 1020 660 0 0 {name=NPH_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 630 0 1 {name=l201 lab=half_slave_up}
C {lab_pin.sym} 1000 660 0 0 {name=l202 lab=half_slave_bar}
C {lab_pin.sym} 1040 690 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1040 660 0 1 {name=l204 lab=vdd}
C {pfet.sym} 1020 770 0 0 {name=NPH_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 740 0 1 {name=l205 lab=half_slave}
C {lab_pin.sym} 1000 770 0 0 {name=l206 lab=ck}
C {lab_pin.sym} 1040 800 0 1 {name=l207 lab=half_slave_up}
C {lab_pin.sym} 1040 770 0 1 {name=l208 lab=vdd}
C {nfet.sym} 1020 880 0 0 {name=NMH_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 850 0 1 {name=l209 lab=half_slave}
C {lab_pin.sym} 1000 880 0 0 {name=l210 lab=ck_bar}
C {lab_pin.sym} 1040 910 0 1 {name=l211 lab=half_slave_down}
C {lab_pin.sym} 1040 880 0 1 {name=l212 lab=vss}
C {nfet.sym} 1020 990 0 0 {name=NMH_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1080 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 960 0 1 {name=l213 lab=half_slave_down}
C {lab_pin.sym} 1000 990 0 0 {name=l214 lab=half_slave_bar}
C {lab_pin.sym} 1040 1020 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1040 990 0 1 {name=l216 lab=vss}
C {pfet.sym} 1020 1100 0 0 {name=NPH_12 model=pmos_lvt L=20n nfin=4}
T {4 fins: fanout 4} 1080 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1070 0 1 {name=l217 lab=half_drive}
C {lab_pin.sym} 1000 1100 0 0 {name=l218 lab=half_slave}
C {lab_pin.sym} 1040 1130 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1040 1100 0 1 {name=l220 lab=vdd}
C {nfet.sym} 1020 1210 0 0 {name=NMH_12 model=nmos_lvt L=20n nfin=4}
T {4 fins: fanout 4} 1080 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1180 0 1 {name=l221 lab=half_drive}
C {lab_pin.sym} 1000 1210 0 0 {name=l222 lab=half_slave}
C {lab_pin.sym} 1040 1240 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1040 1210 0 1 {name=l224 lab=vss}
C {pfet.sym} 1020 1320 0 0 {name=NPH_13 model=pmos_lvt L=20n nfin=16}
T {16 fins: four demux4 and logic} 1080 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1290 0 1 {name=l225 lab=clk2g}
C {lab_pin.sym} 1000 1320 0 0 {name=l226 lab=half_drive}
C {lab_pin.sym} 1040 1350 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1040 1320 0 1 {name=l228 lab=vdd}
C {nfet.sym} 1020 1430 0 0 {name=NMH_13 model=nmos_lvt L=20n nfin=16}
T {16 fins: four demux4 and logic} 1080 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1400 0 1 {name=l229 lab=clk2g}
C {lab_pin.sym} 1000 1430 0 0 {name=l230 lab=half_drive}
C {lab_pin.sym} 1040 1460 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1040 1430 0 1 {name=l232 lab=vss}
T {Divide by 4, rising clk2g} 1360 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1400 0 0 0 {name=NPQ_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 1460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l233 lab=quarter_in_bar}
C {lab_pin.sym} 1380 0 0 0 {name=l234 lab=quarter_slave_bar}
C {lab_pin.sym} 1420 30 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l236 lab=vdd}
C {nfet.sym} 1400 110 0 0 {name=NMQ_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: input buffer} 1460 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 80 0 1 {name=l237 lab=quarter_in_bar}
C {lab_pin.sym} 1380 110 0 0 {name=l238 lab=quarter_slave_bar}
C {lab_pin.sym} 1420 140 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1420 110 0 1 {name=l240 lab=vss}
C {nfet.sym} 1400 220 0 0 {name=NMQ_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: master gate} 1460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 190 0 1 {name=l241 lab=quarter_master}
C {lab_pin.sym} 1380 220 0 0 {name=l242 lab=clk2g_bar}
C {lab_pin.sym} 1420 250 0 1 {name=l243 lab=quarter_in_bar}
C {lab_pin.sym} 1420 220 0 1 {name=l244 lab=vss}
C {pfet.sym} 1400 330 0 0 {name=NPQ_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: master gate} 1460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 300 0 1 {name=l245 lab=quarter_master}
C {lab_pin.sym} 1380 330 0 0 {name=l246 lab=clk2g}
C {lab_pin.sym} 1420 360 0 1 {name=l247 lab=quarter_in_bar}
C {lab_pin.sym} 1420 330 0 1 {name=l248 lab=vdd}
C {pfet.sym} 1400 440 0 0 {name=NPQ_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 1460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 410 0 1 {name=l249 lab=quarter_master_nor}
C {lab_pin.sym} 1380 440 0 0 {name=l250 lab=divider_reset}
C {lab_pin.sym} 1420 470 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1420 440 0 1 {name=l252 lab=vdd}
C {pfet.sym} 1400 550 0 0 {name=NPQ_4 model=pmos_lvt L=20n nfin=2}
T {2 fins: master latch} 1460 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 520 0 1 {name=l253 lab=quarter_master_bar}
C {lab_pin.sym} 1380 550 0 0 {name=l254 lab=quarter_master}
C {lab_pin.sym} 1420 580 0 1 {name=l255 lab=quarter_master_nor}
C {lab_pin.sym} 1420 550 0 1 {name=l256 lab=vdd}
C {nfet.sym} 1400 660 0 0 {name=NMQ_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 1460 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 630 0 1 {name=l257 lab=quarter_master_bar}
C {lab_pin.sym} 1380 660 0 0 {name=l258 lab=divider_reset}
C {lab_pin.sym} 1420 690 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1420 660 0 1 {name=l260 lab=vss}
C {nfet.sym} 1400 770 0 0 {name=NMQ_4 model=nmos_lvt L=20n nfin=2}
T {2 fins: master latch} 1460 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 740 0 1 {name=l261 lab=quarter_master_bar}
C {lab_pin.sym} 1380 770 0 0 {name=l262 lab=quarter_master}
C {lab_pin.sym} 1420 800 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1420 770 0 1 {name=l264 lab=vss}
C {pfet.sym} 1400 880 0 0 {name=NPQ_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 850 0 1 {name=l265 lab=quarter_master_up}
C {lab_pin.sym} 1380 880 0 0 {name=l266 lab=quarter_master_bar}
C {lab_pin.sym} 1420 910 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1420 880 0 1 {name=l268 lab=vdd}
C {pfet.sym} 1400 990 0 0 {name=NPQ_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 960 0 1 {name=l269 lab=quarter_master}
C {lab_pin.sym} 1380 990 0 0 {name=l270 lab=clk2g_bar}
C {lab_pin.sym} 1420 1020 0 1 {name=l271 lab=quarter_master_up}
C {lab_pin.sym} 1420 990 0 1 {name=l272 lab=vdd}
C {nfet.sym} 1400 1100 0 0 {name=NMQ_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1070 0 1 {name=l273 lab=quarter_master}
C {lab_pin.sym} 1380 1100 0 0 {name=l274 lab=clk2g}
C {lab_pin.sym} 1420 1130 0 1 {name=l275 lab=quarter_master_down}
C {lab_pin.sym} 1420 1100 0 1 {name=l276 lab=vss}
C {nfet.sym} 1400 1210 0 0 {name=NMQ_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1460 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1180 0 1 {name=l277 lab=quarter_master_down}
C {lab_pin.sym} 1380 1210 0 0 {name=l278 lab=quarter_master_bar}
C {lab_pin.sym} 1420 1240 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1420 1210 0 1 {name=l280 lab=vss}
C {nfet.sym} 1720 0 0 0 {name=NMQ_7 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 1780 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 -30 0 1 {name=l281 lab=quarter_slave}
C {lab_pin.sym} 1700 0 0 0 {name=l282 lab=clk2g}
C {lab_pin.sym} 1740 30 0 1 {name=l283 lab=quarter_master_bar}
C {lab_pin.sym} 1740 0 0 1 {name=l284 lab=vss}
C {pfet.sym} 1720 110 0 0 {name=NPQ_7 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave gate} 1780 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 80 0 1 {name=l285 lab=quarter_slave}
C {lab_pin.sym} 1700 110 0 0 {name=l286 lab=clk2g_bar}
C {lab_pin.sym} 1740 140 0 1 {name=l287 lab=quarter_master_bar}
C {lab_pin.sym} 1740 110 0 1 {name=l288 lab=vdd}
C {pfet.sym} 1720 220 0 0 {name=NPQ_8 model=pmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 1780 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 190 0 1 {name=l289 lab=quarter_slave_bar}
C {lab_pin.sym} 1700 220 0 0 {name=l290 lab=divider_reset_n}
C {lab_pin.sym} 1740 250 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1740 220 0 1 {name=l292 lab=vdd}
C {pfet.sym} 1720 330 0 0 {name=NPQ_9 model=pmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1780 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 300 0 1 {name=l293 lab=quarter_slave_bar}
C {lab_pin.sym} 1700 330 0 0 {name=l294 lab=quarter_slave}
C {lab_pin.sym} 1740 360 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1740 330 0 1 {name=l296 lab=vdd}
C {nfet.sym} 1720 440 0 0 {name=NMQ_9 model=nmos_lvt L=20n nfin=2}
T {2 fins: slave latch} 1780 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 410 0 1 {name=l297 lab=quarter_slave_bar}
C {lab_pin.sym} 1700 440 0 0 {name=l298 lab=quarter_slave}
C {lab_pin.sym} 1740 470 0 1 {name=l299 lab=quarter_slave_nand}
C {lab_pin.sym} 1740 440 0 1 {name=l300 lab=vss}
C {nfet.sym} 1720 550 0 0 {name=NMQ_8 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear gate} 1780 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 520 0 1 {name=l301 lab=quarter_slave_nand}
C {lab_pin.sym} 1700 550 0 0 {name=l302 lab=divider_reset_n}
C {lab_pin.sym} 1740 580 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1740 550 0 1 {name=l304 lab=vss}
C {pfet.sym} 1720 660 0 0 {name=NPQ_10 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 630 0 1 {name=l305 lab=quarter_slave_up}
C {lab_pin.sym} 1700 660 0 0 {name=l306 lab=quarter_slave_bar}
C {lab_pin.sym} 1740 690 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1740 660 0 1 {name=l308 lab=vdd}
C {pfet.sym} 1720 770 0 0 {name=NPQ_11 model=pmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 740 0 1 {name=l309 lab=quarter_slave}
C {lab_pin.sym} 1700 770 0 0 {name=l310 lab=clk2g}
C {lab_pin.sym} 1740 800 0 1 {name=l311 lab=quarter_slave_up}
C {lab_pin.sym} 1740 770 0 1 {name=l312 lab=vdd}
C {nfet.sym} 1720 880 0 0 {name=NMQ_11 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 850 0 1 {name=l313 lab=quarter_slave}
C {lab_pin.sym} 1700 880 0 0 {name=l314 lab=clk2g_bar}
C {lab_pin.sym} 1740 910 0 1 {name=l315 lab=quarter_slave_down}
C {lab_pin.sym} 1740 880 0 1 {name=l316 lab=vss}
C {nfet.sym} 1720 990 0 0 {name=NMQ_10 model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1780 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 960 0 1 {name=l317 lab=quarter_slave_down}
C {lab_pin.sym} 1700 990 0 0 {name=l318 lab=quarter_slave_bar}
C {lab_pin.sym} 1740 1020 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1740 990 0 1 {name=l320 lab=vss}
C {pfet.sym} 1720 1100 0 0 {name=NPQ_12 model=pmos_lvt L=20n nfin=4}
T {4 fins: logic load} 1780 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 1070 0 1 {name=l321 lab=clk1g}
C {lab_pin.sym} 1700 1100 0 0 {name=l322 lab=quarter_slave_bar}
C {lab_pin.sym} 1740 1130 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1740 1100 0 1 {name=l324 lab=vdd}
C {nfet.sym} 1720 1210 0 0 {name=NMQ_12 model=nmos_lvt L=20n nfin=4}
T {4 fins: logic load} 1780 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 1180 0 1 {name=l325 lab=clk1g}
C {lab_pin.sym} 1700 1210 0 0 {name=l326 lab=quarter_slave_bar}
C {lab_pin.sym} 1740 1240 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1740 1210 0 1 {name=l328 lab=vss}
T {Wire loads} -40 2000 0 0 0.3 0.3 {}
C {wire.sym} 0 2100 0 0 {name=CW1}
C {lab_pin.sym} 0 2080 0 0 {name=l329 lab=ck_bar}
C {wire.sym} 120 2100 0 0 {name=CW2}
C {lab_pin.sym} 120 2080 0 0 {name=l330 lab=reset}
C {wire.sym} 240 2100 0 0 {name=CW3}
C {lab_pin.sym} 240 2080 0 0 {name=l331 lab=clk2g_bar}
C {wire.sym} 360 2100 0 0 {name=CW4}
C {lab_pin.sym} 360 2080 0 0 {name=l332 lab=sync_in_bar}
C {wire.sym} 480 2100 0 0 {name=CW5}
C {lab_pin.sym} 480 2080 0 0 {name=l333 lab=sync_master}
C {wire.sym} 600 2100 0 0 {name=CW6}
C {lab_pin.sym} 600 2080 0 0 {name=l334 lab=sync_master_nor}
C {wire.sym} 720 2100 0 0 {name=CW7}
C {lab_pin.sym} 720 2080 0 0 {name=l335 lab=sync_master_bar}
C {wire.sym} 840 2100 0 0 {name=CW8}
C {lab_pin.sym} 840 2080 0 0 {name=l336 lab=sync_master_up}
C {wire.sym} 0 2180 0 0 {name=CW9}
C {lab_pin.sym} 0 2160 0 0 {name=l337 lab=sync_master_down}
C {wire.sym} 120 2180 0 0 {name=CW10}
C {lab_pin.sym} 120 2160 0 0 {name=l338 lab=sync_slave}
C {wire.sym} 240 2180 0 0 {name=CW11}
C {lab_pin.sym} 240 2160 0 0 {name=l339 lab=sync_slave_bar}
C {wire.sym} 360 2180 0 0 {name=CW12}
C {lab_pin.sym} 360 2160 0 0 {name=l340 lab=sync_slave_nand}
C {wire.sym} 480 2180 0 0 {name=CW13}
C {lab_pin.sym} 480 2160 0 0 {name=l341 lab=sync_slave_up}
C {wire.sym} 600 2180 0 0 {name=CW14}
C {lab_pin.sym} 600 2160 0 0 {name=l342 lab=sync_slave_down}
C {wire.sym} 720 2180 0 0 {name=CW15}
C {lab_pin.sym} 720 2160 0 0 {name=l343 lab=divider_reset_n}
C {wire.sym} 840 2180 0 0 {name=CW16}
C {lab_pin.sym} 840 2160 0 0 {name=l344 lab=divider_reset}
C {wire.sym} 0 2260 0 0 {name=CW17}
C {lab_pin.sym} 0 2240 0 0 {name=l345 lab=half_in_bar}
C {wire.sym} 120 2260 0 0 {name=CW18}
C {lab_pin.sym} 120 2240 0 0 {name=l346 lab=half_slave_bar}
C {wire.sym} 240 2260 0 0 {name=CW19}
C {lab_pin.sym} 240 2240 0 0 {name=l347 lab=half_master}
C {wire.sym} 360 2260 0 0 {name=CW20}
C {lab_pin.sym} 360 2240 0 0 {name=l348 lab=half_master_nor}
C {wire.sym} 480 2260 0 0 {name=CW21}
C {lab_pin.sym} 480 2240 0 0 {name=l349 lab=half_master_bar}
C {wire.sym} 600 2260 0 0 {name=CW22}
C {lab_pin.sym} 600 2240 0 0 {name=l350 lab=half_master_up}
C {wire.sym} 720 2260 0 0 {name=CW23}
C {lab_pin.sym} 720 2240 0 0 {name=l351 lab=half_master_down}
C {wire.sym} 840 2260 0 0 {name=CW24}
C {lab_pin.sym} 840 2240 0 0 {name=l352 lab=half_slave}
C {wire.sym} 0 2340 0 0 {name=CW25}
C {lab_pin.sym} 0 2320 0 0 {name=l353 lab=half_slave_nand}
C {wire.sym} 120 2340 0 0 {name=CW26}
C {lab_pin.sym} 120 2320 0 0 {name=l354 lab=half_slave_up}
C {wire.sym} 240 2340 0 0 {name=CW27}
C {lab_pin.sym} 240 2320 0 0 {name=l355 lab=half_slave_down}
C {wire.sym} 360 2340 0 0 {name=CW28}
C {lab_pin.sym} 360 2320 0 0 {name=l356 lab=half_drive}
C {wire.sym} 480 2340 0 0 {name=CW29}
C {lab_pin.sym} 480 2320 0 0 {name=l357 lab=quarter_in_bar}
C {wire.sym} 600 2340 0 0 {name=CW30}
C {lab_pin.sym} 600 2320 0 0 {name=l358 lab=quarter_slave_bar}
C {wire.sym} 720 2340 0 0 {name=CW31}
C {lab_pin.sym} 720 2320 0 0 {name=l359 lab=quarter_master}
C {wire.sym} 840 2340 0 0 {name=CW32}
C {lab_pin.sym} 840 2320 0 0 {name=l360 lab=quarter_master_nor}
C {wire.sym} 0 2420 0 0 {name=CW33}
C {lab_pin.sym} 0 2400 0 0 {name=l361 lab=quarter_master_bar}
C {wire.sym} 120 2420 0 0 {name=CW34}
C {lab_pin.sym} 120 2400 0 0 {name=l362 lab=quarter_master_up}
C {wire.sym} 240 2420 0 0 {name=CW35}
C {lab_pin.sym} 240 2400 0 0 {name=l363 lab=quarter_master_down}
C {wire.sym} 360 2420 0 0 {name=CW36}
C {lab_pin.sym} 360 2400 0 0 {name=l364 lab=quarter_slave}
C {wire.sym} 480 2420 0 0 {name=CW37}
C {lab_pin.sym} 480 2400 0 0 {name=l365 lab=quarter_slave_nand}
C {wire.sym} 600 2420 0 0 {name=CW38}
C {lab_pin.sym} 600 2400 0 0 {name=l366 lab=quarter_slave_up}
C {wire.sym} 720 2420 0 0 {name=CW39}
C {lab_pin.sym} 720 2400 0 0 {name=l367 lab=quarter_slave_down}
