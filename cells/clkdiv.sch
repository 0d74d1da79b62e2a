v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
clkdiv.sch    divide by 2 and 4, reset synchronised
------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -550 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=rst_n}
C {opin.sym} -400 -490 0 0 {name=p3 lab=clk2g}
C {opin.sym} -400 -460 0 0 {name=p4 lab=clk1g}
C {iopin.sym} -400 -430 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {Reset} -40 -90 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NPR0 model=pmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=reset}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 110 0 0 {name=NMR0 model=nmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=reset}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=rst_n}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=vss}
T {Synchroniser, falling ck} 640 -90 0 0 0.3 0.3 {}
C {nfet.sym} 680 0 0 0 {name=NMR1_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=r1_a}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 680 110 0 0 {name=NMR1_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 80 0 1 {name=l13 lab=r1_x}
C {lab_pin.sym} 660 110 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 700 140 0 1 {name=l15 lab=r1_a}
C {lab_pin.sym} 700 110 0 1 {name=l16 lab=vss}
C {pfet.sym} 680 220 0 0 {name=NPR1_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 190 0 1 {name=l17 lab=r1_x}
C {lab_pin.sym} 660 220 0 0 {name=l18 lab=rst_n}
C {lab_pin.sym} 700 250 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 700 220 0 1 {name=l20 lab=vdd}
C {nfet.sym} 680 330 0 0 {name=NMR1_3 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 300 0 1 {name=l21 lab=r1_y}
C {lab_pin.sym} 660 330 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 700 360 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 700 330 0 1 {name=l24 lab=vss}
C {pfet.sym} 680 440 0 0 {name=NPR1_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 410 0 1 {name=l25 lab=r1_y}
C {lab_pin.sym} 660 440 0 0 {name=l26 lab=r1_x}
C {lab_pin.sym} 700 470 0 1 {name=l27 lab=r1_b}
C {lab_pin.sym} 700 440 0 1 {name=l28 lab=vdd}
C {pfet.sym} 680 550 0 0 {name=NPR1_3 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 520 0 1 {name=l29 lab=r1_b}
C {lab_pin.sym} 660 550 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 700 580 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 700 550 0 1 {name=l32 lab=vdd}
C {nfet.sym} 680 660 0 0 {name=NMR1_4 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 630 0 1 {name=l33 lab=sync1}
C {lab_pin.sym} 660 660 0 0 {name=l34 lab=r1_y}
C {lab_pin.sym} 700 690 0 1 {name=l35 lab=r1_d}
C {lab_pin.sym} 700 660 0 1 {name=l36 lab=vss}
C {nfet.sym} 680 770 0 0 {name=NMR1_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: clear, in series} 740 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 740 0 1 {name=l37 lab=r1_d}
C {lab_pin.sym} 660 770 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} 700 800 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 700 770 0 1 {name=l40 lab=vss}
C {pfet.sym} 680 880 0 0 {name=NPR1_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: clear} 740 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 850 0 1 {name=l41 lab=sync1}
C {lab_pin.sym} 660 880 0 0 {name=l42 lab=rst_n}
C {lab_pin.sym} 700 910 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 700 880 0 1 {name=l44 lab=vdd}
C {pfet.sym} 680 990 0 0 {name=NPR1_4 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 960 0 1 {name=l45 lab=sync1}
C {lab_pin.sym} 660 990 0 0 {name=l46 lab=r1_y}
C {lab_pin.sym} 700 1020 0 1 {name=l47 lab=r1_c}
C {lab_pin.sym} 700 990 0 1 {name=l48 lab=vdd}
C {pfet.sym} 680 1100 0 0 {name=NPR1_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, one flop input} 740 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1070 0 1 {name=l49 lab=r1_c}
C {lab_pin.sym} 660 1100 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 700 1130 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 700 1100 0 1 {name=l52 lab=vdd}
C {nfet.sym} 1360 0 0 0 {name=NMR2_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -30 0 1 {name=l53 lab=r2_a}
C {lab_pin.sym} 1340 0 0 0 {name=l54 lab=sync1}
C {lab_pin.sym} 1380 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l56 lab=vss}
C {nfet.sym} 1360 110 0 0 {name=NMR2_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 80 0 1 {name=l57 lab=r2_x}
C {lab_pin.sym} 1340 110 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 1380 140 0 1 {name=l59 lab=r2_a}
C {lab_pin.sym} 1380 110 0 1 {name=l60 lab=vss}
C {pfet.sym} 1360 220 0 0 {name=NPR2_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 190 0 1 {name=l61 lab=r2_x}
C {lab_pin.sym} 1340 220 0 0 {name=l62 lab=sync1}
C {lab_pin.sym} 1380 250 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1380 220 0 1 {name=l64 lab=vdd}
C {nfet.sym} 1360 330 0 0 {name=NMR2_3 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 300 0 1 {name=l65 lab=r2_y}
C {lab_pin.sym} 1340 330 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1380 360 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1380 330 0 1 {name=l68 lab=vss}
C {pfet.sym} 1360 440 0 0 {name=NPR2_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 410 0 1 {name=l69 lab=r2_y}
C {lab_pin.sym} 1340 440 0 0 {name=l70 lab=r2_x}
C {lab_pin.sym} 1380 470 0 1 {name=l71 lab=r2_b}
C {lab_pin.sym} 1380 440 0 1 {name=l72 lab=vdd}
C {pfet.sym} 1360 550 0 0 {name=NPR2_3 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 520 0 1 {name=l73 lab=r2_b}
C {lab_pin.sym} 1340 550 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1380 580 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1380 550 0 1 {name=l76 lab=vdd}
C {nfet.sym} 1360 660 0 0 {name=NMR2_4 model=nmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 630 0 1 {name=l77 lab=release_n}
C {lab_pin.sym} 1340 660 0 0 {name=l78 lab=r2_y}
C {lab_pin.sym} 1380 690 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1380 660 0 1 {name=l80 lab=vss}
C {nfet.sym} 1360 770 0 0 {name=NMR2_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: clear} 1420 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 740 0 1 {name=l81 lab=release_n}
C {lab_pin.sym} 1340 770 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 1380 800 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1380 770 0 1 {name=l84 lab=vss}
C {pfet.sym} 1360 880 0 0 {name=NPR2_4 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 850 0 1 {name=l85 lab=release_n}
C {lab_pin.sym} 1340 880 0 0 {name=l86 lab=r2_y}
C {lab_pin.sym} 1380 910 0 1 {name=l87 lab=r2_c}
C {lab_pin.sym} 1380 880 0 1 {name=l88 lab=vdd}
C {pfet.sym} 1360 990 0 0 {name=NPR2_5 model=pmos_lvt L=20n nfin=1}
T {1 fin: 4 GHz, two clear gates} 1420 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 960 0 1 {name=l89 lab=r2_c}
C {lab_pin.sym} 1340 990 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1380 1020 0 1 {name=l91 lab=r2_e}
C {lab_pin.sym} 1380 990 0 1 {name=l92 lab=vdd}
C {pfet.sym} 1360 1100 0 0 {name=NPR2_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: clear, in series} 1420 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 1070 0 1 {name=l93 lab=r2_e}
C {lab_pin.sym} 1340 1100 0 0 {name=l94 lab=reset}
C {lab_pin.sym} 1380 1130 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1380 1100 0 1 {name=l96 lab=vdd}
T {Divide by 2, rising ck} 2000 -90 0 0 0.3 0.3 {}
C {pfet.sym} 2040 0 0 0 {name=NPH_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 -30 0 1 {name=l97 lab=h_a}
C {lab_pin.sym} 2020 0 0 0 {name=l98 lab=half}
C {lab_pin.sym} 2060 30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2060 0 0 1 {name=l100 lab=vdd}
C {pfet.sym} 2040 110 0 0 {name=NPH_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 80 0 1 {name=l101 lab=h_x}
C {lab_pin.sym} 2020 110 0 0 {name=l102 lab=ck}
C {lab_pin.sym} 2060 140 0 1 {name=l103 lab=h_a}
C {lab_pin.sym} 2060 110 0 1 {name=l104 lab=vdd}
C {nfet.sym} 2040 220 0 0 {name=NMH_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 190 0 1 {name=l105 lab=h_x}
C {lab_pin.sym} 2020 220 0 0 {name=l106 lab=half}
C {lab_pin.sym} 2060 250 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2060 220 0 1 {name=l108 lab=vss}
C {pfet.sym} 2040 330 0 0 {name=NPH_3 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 300 0 1 {name=l109 lab=h_y}
C {lab_pin.sym} 2020 330 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 2060 360 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2060 330 0 1 {name=l112 lab=vdd}
C {nfet.sym} 2040 440 0 0 {name=NMH_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 410 0 1 {name=l113 lab=h_y}
C {lab_pin.sym} 2020 440 0 0 {name=l114 lab=h_x}
C {lab_pin.sym} 2060 470 0 1 {name=l115 lab=h_b}
C {lab_pin.sym} 2060 440 0 1 {name=l116 lab=vss}
C {nfet.sym} 2040 550 0 0 {name=NMH_3 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 520 0 1 {name=l117 lab=h_b}
C {lab_pin.sym} 2020 550 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 2060 580 0 1 {name=l119 lab=h_d}
C {lab_pin.sym} 2060 550 0 1 {name=l120 lab=vss}
C {nfet.sym} 2040 660 0 0 {name=NMH_6 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear, in series} 2100 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 630 0 1 {name=l121 lab=h_d}
C {lab_pin.sym} 2020 660 0 0 {name=l122 lab=release_n}
C {lab_pin.sym} 2060 690 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2060 660 0 1 {name=l124 lab=vss}
C {pfet.sym} 2040 770 0 0 {name=NPH_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: clear} 2100 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 740 0 1 {name=l125 lab=h_y}
C {lab_pin.sym} 2020 770 0 0 {name=l126 lab=release_n}
C {lab_pin.sym} 2060 800 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2060 770 0 1 {name=l128 lab=vdd}
C {pfet.sym} 2040 880 0 0 {name=NPH_4 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 850 0 1 {name=l129 lab=half}
C {lab_pin.sym} 2020 880 0 0 {name=l130 lab=h_y}
C {lab_pin.sym} 2060 910 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2060 880 0 1 {name=l132 lab=vdd}
C {nfet.sym} 2040 990 0 0 {name=NMH_4 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 960 0 1 {name=l133 lab=half}
C {lab_pin.sym} 2020 990 0 0 {name=l134 lab=h_y}
C {lab_pin.sym} 2060 1020 0 1 {name=l135 lab=h_c}
C {lab_pin.sym} 2060 990 0 1 {name=l136 lab=vss}
C {nfet.sym} 2040 1100 0 0 {name=NMH_5 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 2100 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 1070 0 1 {name=l137 lab=h_c}
C {lab_pin.sym} 2020 1100 0 0 {name=l138 lab=ck}
C {lab_pin.sym} 2060 1130 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2060 1100 0 1 {name=l140 lab=vss}
C {pfet.sym} 2720 0 0 0 {name=NPH7 model=pmos_lvt L=20n nfin=4}
T {4 fins: drives the 16-fin stage} 2780 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 -30 0 1 {name=l141 lab=half_drive}
C {lab_pin.sym} 2700 0 0 0 {name=l142 lab=half}
C {lab_pin.sym} 2740 30 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l144 lab=vdd}
C {nfet.sym} 2720 110 0 0 {name=NMH7 model=nmos_lvt L=20n nfin=4}
T {4 fins: drives the 16-fin stage} 2780 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 80 0 1 {name=l145 lab=half_drive}
C {lab_pin.sym} 2700 110 0 0 {name=l146 lab=half}
C {lab_pin.sym} 2740 140 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2740 110 0 1 {name=l148 lab=vss}
C {pfet.sym} 2720 220 0 0 {name=NPH8 model=pmos_lvt L=20n nfin=16}
T {16 fins: four demux4 and a kit INVx2} 2780 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 190 0 1 {name=l149 lab=clk2g}
C {lab_pin.sym} 2700 220 0 0 {name=l150 lab=half_drive}
C {lab_pin.sym} 2740 250 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2740 220 0 1 {name=l152 lab=vdd}
C {nfet.sym} 2720 330 0 0 {name=NMH8 model=nmos_lvt L=20n nfin=16}
T {16 fins: four demux4 and a kit INVx2} 2780 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 300 0 1 {name=l153 lab=clk2g}
C {lab_pin.sym} 2700 330 0 0 {name=l154 lab=half_drive}
C {lab_pin.sym} 2740 360 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2740 330 0 1 {name=l156 lab=vss}
T {Divide by 4, rising clk2g} 3360 -90 0 0 0.3 0.3 {}
C {pfet.sym} 3400 0 0 0 {name=NPQ_1 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 -30 0 1 {name=l157 lab=q_a}
C {lab_pin.sym} 3380 0 0 0 {name=l158 lab=quarter}
C {lab_pin.sym} 3420 30 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3420 0 0 1 {name=l160 lab=vdd}
C {pfet.sym} 3400 110 0 0 {name=NPQ_2 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 80 0 1 {name=l161 lab=q_x}
C {lab_pin.sym} 3380 110 0 0 {name=l162 lab=clk2g}
C {lab_pin.sym} 3420 140 0 1 {name=l163 lab=q_a}
C {lab_pin.sym} 3420 110 0 1 {name=l164 lab=vdd}
C {nfet.sym} 3400 220 0 0 {name=NMQ_1 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 190 0 1 {name=l165 lab=q_x}
C {lab_pin.sym} 3380 220 0 0 {name=l166 lab=quarter}
C {lab_pin.sym} 3420 250 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3420 220 0 1 {name=l168 lab=vss}
C {pfet.sym} 3400 330 0 0 {name=NPQ_3 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 300 0 1 {name=l169 lab=q_y}
C {lab_pin.sym} 3380 330 0 0 {name=l170 lab=clk2g}
C {lab_pin.sym} 3420 360 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3420 330 0 1 {name=l172 lab=vdd}
C {nfet.sym} 3400 440 0 0 {name=NMQ_2 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 410 0 1 {name=l173 lab=q_y}
C {lab_pin.sym} 3380 440 0 0 {name=l174 lab=q_x}
C {lab_pin.sym} 3420 470 0 1 {name=l175 lab=q_b}
C {lab_pin.sym} 3420 440 0 1 {name=l176 lab=vss}
C {nfet.sym} 3400 550 0 0 {name=NMQ_3 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 520 0 1 {name=l177 lab=q_b}
C {lab_pin.sym} 3380 550 0 0 {name=l178 lab=clk2g}
C {lab_pin.sym} 3420 580 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3420 550 0 1 {name=l180 lab=vss}
C {pfet.sym} 3400 660 0 0 {name=NPQ_6 model=pmos_lvt L=20n nfin=1}
T {1 fin: clear, in series} 3460 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 630 0 1 {name=l181 lab=q_e}
C {lab_pin.sym} 3380 660 0 0 {name=l182 lab=reset}
C {lab_pin.sym} 3420 690 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 3420 660 0 1 {name=l184 lab=vdd}
C {pfet.sym} 3400 770 0 0 {name=NPQ_4 model=pmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 740 0 1 {name=l185 lab=quarter}
C {lab_pin.sym} 3380 770 0 0 {name=l186 lab=q_y}
C {lab_pin.sym} 3420 800 0 1 {name=l187 lab=q_e}
C {lab_pin.sym} 3420 770 0 1 {name=l188 lab=vdd}
C {nfet.sym} 3400 880 0 0 {name=NMQ_6 model=nmos_lvt L=20n nfin=1}
T {1 fin: clear} 3460 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 850 0 1 {name=l189 lab=quarter}
C {lab_pin.sym} 3380 880 0 0 {name=l190 lab=reset}
C {lab_pin.sym} 3420 910 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3420 880 0 1 {name=l192 lab=vss}
C {nfet.sym} 3400 990 0 0 {name=NMQ_4 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 960 0 1 {name=l193 lab=quarter}
C {lab_pin.sym} 3380 990 0 0 {name=l194 lab=q_y}
C {lab_pin.sym} 3420 1020 0 1 {name=l195 lab=q_c}
C {lab_pin.sym} 3420 990 0 1 {name=l196 lab=vss}
C {nfet.sym} 3400 1100 0 0 {name=NMQ_5 model=nmos_lvt L=20n nfin=1}
T {1 fin: 2 GHz toggle} 3460 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 1070 0 1 {name=l197 lab=q_c}
C {lab_pin.sym} 3380 1100 0 0 {name=l198 lab=clk2g}
C {lab_pin.sym} 3420 1130 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3420 1100 0 1 {name=l200 lab=vss}
C {pfet.sym} 4080 0 0 0 {name=NPQ7 model=pmos_lvt L=20n nfin=1}
T {1 fin: one stage} 4140 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 -30 0 1 {name=l201 lab=quarter_drive}
C {lab_pin.sym} 4060 0 0 0 {name=l202 lab=quarter}
C {lab_pin.sym} 4100 30 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 4100 0 0 1 {name=l204 lab=vdd}
C {nfet.sym} 4080 110 0 0 {name=NMQ7 model=nmos_lvt L=20n nfin=1}
T {1 fin: one stage} 4140 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 80 0 1 {name=l205 lab=quarter_drive}
C {lab_pin.sym} 4060 110 0 0 {name=l206 lab=quarter}
C {lab_pin.sym} 4100 140 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4100 110 0 1 {name=l208 lab=vss}
C {pfet.sym} 4080 220 0 0 {name=NPQ8 model=pmos_lvt L=20n nfin=4}
T {4 fins: kit INVx2} 4140 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 190 0 1 {name=l209 lab=clk1g}
C {lab_pin.sym} 4060 220 0 0 {name=l210 lab=quarter_drive}
C {lab_pin.sym} 4100 250 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4100 220 0 1 {name=l212 lab=vdd}
C {nfet.sym} 4080 330 0 0 {name=NMQ8 model=nmos_lvt L=20n nfin=4}
T {4 fins: kit INVx2} 4140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 300 0 1 {name=l213 lab=clk1g}
C {lab_pin.sym} 4060 330 0 0 {name=l214 lab=quarter_drive}
C {lab_pin.sym} 4100 360 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4100 330 0 1 {name=l216 lab=vss}
T {Wire loads} -40 1100 0 0 0.3 0.3 {}
C {wire.sym} 0 1190 0 0 {name=CW1}
C {lab_pin.sym} 0 1170 0 0 {name=l217 lab=reset}
C {wire.sym} 120 1190 0 0 {name=CW2}
C {lab_pin.sym} 120 1170 0 0 {name=l218 lab=r1_a}
C {wire.sym} 240 1190 0 0 {name=CW3}
C {lab_pin.sym} 240 1170 0 0 {name=l219 lab=r1_x}
C {wire.sym} 360 1190 0 0 {name=CW4}
C {lab_pin.sym} 360 1170 0 0 {name=l220 lab=r1_y}
C {wire.sym} 480 1190 0 0 {name=CW5}
C {lab_pin.sym} 480 1170 0 0 {name=l221 lab=r1_b}
C {wire.sym} 600 1190 0 0 {name=CW6}
C {lab_pin.sym} 600 1170 0 0 {name=l222 lab=sync1}
C {wire.sym} 720 1190 0 0 {name=CW7}
C {lab_pin.sym} 720 1170 0 0 {name=l223 lab=r1_d}
C {wire.sym} 840 1190 0 0 {name=CW8}
C {lab_pin.sym} 840 1170 0 0 {name=l224 lab=r1_c}
C {wire.sym} 960 1190 0 0 {name=CW9}
C {lab_pin.sym} 960 1170 0 0 {name=l225 lab=r2_a}
C {wire.sym} 1080 1190 0 0 {name=CW10}
C {lab_pin.sym} 1080 1170 0 0 {name=l226 lab=r2_x}
C {wire.sym} 1200 1190 0 0 {name=CW11}
C {lab_pin.sym} 1200 1170 0 0 {name=l227 lab=r2_y}
C {wire.sym} 1320 1190 0 0 {name=CW12}
C {lab_pin.sym} 1320 1170 0 0 {name=l228 lab=r2_b}
C {wire.sym} 0 1270 0 0 {name=CW13}
C {lab_pin.sym} 0 1250 0 0 {name=l229 lab=release_n}
C {wire.sym} 120 1270 0 0 {name=CW14}
C {lab_pin.sym} 120 1250 0 0 {name=l230 lab=r2_c}
C {wire.sym} 240 1270 0 0 {name=CW15}
C {lab_pin.sym} 240 1250 0 0 {name=l231 lab=r2_e}
C {wire.sym} 360 1270 0 0 {name=CW16}
C {lab_pin.sym} 360 1250 0 0 {name=l232 lab=h_a}
C {wire.sym} 480 1270 0 0 {name=CW17}
C {lab_pin.sym} 480 1250 0 0 {name=l233 lab=h_x}
C {wire.sym} 600 1270 0 0 {name=CW18}
C {lab_pin.sym} 600 1250 0 0 {name=l234 lab=h_y}
C {wire.sym} 720 1270 0 0 {name=CW19}
C {lab_pin.sym} 720 1250 0 0 {name=l235 lab=h_b}
C {wire.sym} 840 1270 0 0 {name=CW20}
C {lab_pin.sym} 840 1250 0 0 {name=l236 lab=h_d}
C {wire.sym} 960 1270 0 0 {name=CW21}
C {lab_pin.sym} 960 1250 0 0 {name=l237 lab=half}
C {wire.sym} 1080 1270 0 0 {name=CW22}
C {lab_pin.sym} 1080 1250 0 0 {name=l238 lab=h_c}
C {wire.sym} 1200 1270 0 0 {name=CW23}
C {lab_pin.sym} 1200 1250 0 0 {name=l239 lab=half_drive}
C {wire.sym} 1320 1270 0 0 {name=CW24}
C {lab_pin.sym} 1320 1250 0 0 {name=l240 lab=q_a}
C {wire.sym} 0 1350 0 0 {name=CW25}
C {lab_pin.sym} 0 1330 0 0 {name=l241 lab=q_x}
C {wire.sym} 120 1350 0 0 {name=CW26}
C {lab_pin.sym} 120 1330 0 0 {name=l242 lab=q_y}
C {wire.sym} 240 1350 0 0 {name=CW27}
C {lab_pin.sym} 240 1330 0 0 {name=l243 lab=q_b}
C {wire.sym} 360 1350 0 0 {name=CW28}
C {lab_pin.sym} 360 1330 0 0 {name=l244 lab=q_e}
C {wire.sym} 480 1350 0 0 {name=CW29}
C {lab_pin.sym} 480 1330 0 0 {name=l245 lab=quarter}
C {wire.sym} 600 1350 0 0 {name=CW30}
C {lab_pin.sym} 600 1330 0 0 {name=l246 lab=q_c}
C {wire.sym} 720 1350 0 0 {name=CW31}
C {lab_pin.sym} 720 1330 0 0 {name=l247 lab=quarter_drive}
T {Notes} 4760 -90 0 0 0.3 0.3 {}
T {The drawing is written by cells/gen/clkdiv.py.
Every flop is a true single-phase flop with no keeper, so ck must run.
rst_n clears the synchroniser and the divide-by-4 flop at once. The
synchroniser releases on two falling ck edges, so the divide-by-2 flop
sees its clear removed half a period before the rising edge it starts on.
The divide-by-2 flop is cleared through its precharge node and needs
one ck high phase to reach its reset state, which holds clk2g low.
sync1 pulses high after every falling edge once released (the usual
output glitch of this flop). sync2 samples on that same edge and has
closed by then, so the pulse does not pass.} 4760 -40 0 0 0.2 0.2 {}
