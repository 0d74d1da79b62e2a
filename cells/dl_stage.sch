v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dl_stage.sch    delay line stage with trim and half-speed load
------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=in}
C {opin.sym} -300 -420 0 0 {name=p2 lab=out}
C {opin.sym} -300 -380 0 0 {name=p3 lab=mid}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=half}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=trim4}
C {iopin.sym} -300 -340 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=vss}

T {---- Inverter pair and tap load replica ----} 0 -120 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NPI1 model=pmos_lvt L=20n nfin=7}
T {7 fins: evens mid8 edges} -20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 120 0 0 {name=NMI1 model=nmos_lvt L=20n nfin=6}
T {6 fins: step below T/15 at ss} -20 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
C {pfet.sym} 240 0 0 0 {name=NPI2 model=pmos_lvt L=20n nfin=7}
T {7 fins: evens mid8 edges} 220 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 260 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 240 120 0 0 {name=NMI2 model=nmos_lvt L=20n nfin=6}
T {6 fins: step below T/15 at ss} 220 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 90 0 0 {name=l13 lab=out}
C {lab_pin.sym} 220 120 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 260 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 120 0 0 {name=l16 lab=vss}
C {pfet.sym} 480 0 0 0 {name=NPRE model=pmos_lvt L=20n nfin=6}
T {6 fins: three tap loads} 460 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 500 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 480 120 0 0 {name=NMRE model=nmos_lvt L=20n nfin=6}
T {6 fins: three tap loads} 460 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 90 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 460 120 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 500 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 500 120 0 0 {name=l24 lab=vss}

T {---- Control complements ----} 0 220 0 0 0.3 0.3 {}
C {pfet.sym} 0 300 0 0 {name=NPC0 model=pmos_lvt L=20n nfin=1}
T {1 fin: static control} -20 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=trim0_n}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {nfet.sym} 0 420 0 0 {name=NMC0 model=nmos_lvt L=20n nfin=1}
T {1 fin: static control} -20 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 390 0 0 {name=l29 lab=trim0_n}
C {lab_pin.sym} -20 420 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l32 lab=vss}
C {wire_clk.sym} 120 540 0 0 {name=CW1}
C {lab_pin.sym} 120 520 0 0 {name=l33 lab=trim0_n}
C {pfet.sym} 240 300 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=1}
T {1 fin: static control} 220 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 270 0 0 {name=l34 lab=trim1_n}
C {lab_pin.sym} 220 300 0 0 {name=l35 lab=trim1}
C {lab_pin.sym} 260 330 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 260 300 0 0 {name=l37 lab=vdd}
C {nfet.sym} 240 420 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=1}
T {1 fin: static control} 220 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 390 0 0 {name=l38 lab=trim1_n}
C {lab_pin.sym} 220 420 0 0 {name=l39 lab=trim1}
C {lab_pin.sym} 260 450 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 260 420 0 0 {name=l41 lab=vss}
C {wire_clk.sym} 360 540 0 0 {name=CW2}
C {lab_pin.sym} 360 520 0 0 {name=l42 lab=trim1_n}
C {pfet.sym} 480 300 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=1}
T {1 fin: static control} 460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 270 0 0 {name=l43 lab=trim2_n}
C {lab_pin.sym} 460 300 0 0 {name=l44 lab=trim2}
C {lab_pin.sym} 500 330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l46 lab=vdd}
C {nfet.sym} 480 420 0 0 {name=NMC2 model=nmos_lvt L=20n nfin=1}
T {1 fin: static control} 460 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 390 0 0 {name=l47 lab=trim2_n}
C {lab_pin.sym} 460 420 0 0 {name=l48 lab=trim2}
C {lab_pin.sym} 500 450 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 500 420 0 0 {name=l50 lab=vss}
C {wire_clk.sym} 600 540 0 0 {name=CW3}
C {lab_pin.sym} 600 520 0 0 {name=l51 lab=trim2_n}
C {pfet.sym} 720 300 0 0 {name=NPC3 model=pmos_lvt L=20n nfin=1}
T {1 fin: static control} 700 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 270 0 0 {name=l52 lab=trim3_n}
C {lab_pin.sym} 700 300 0 0 {name=l53 lab=trim3}
C {lab_pin.sym} 740 330 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l55 lab=vdd}
C {nfet.sym} 720 420 0 0 {name=NMC3 model=nmos_lvt L=20n nfin=1}
T {1 fin: static control} 700 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 390 0 0 {name=l56 lab=trim3_n}
C {lab_pin.sym} 700 420 0 0 {name=l57 lab=trim3}
C {lab_pin.sym} 740 450 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 740 420 0 0 {name=l59 lab=vss}
C {wire_clk.sym} 840 540 0 0 {name=CW4}
C {lab_pin.sym} 840 520 0 0 {name=l60 lab=trim3_n}
C {pfet.sym} 960 300 0 0 {name=NPC4 model=pmos_lvt L=20n nfin=1}
T {1 fin: static control} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 270 0 0 {name=l61 lab=trim4_n}
C {lab_pin.sym} 940 300 0 0 {name=l62 lab=trim4}
C {lab_pin.sym} 980 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l64 lab=vdd}
C {nfet.sym} 960 420 0 0 {name=NMC4 model=nmos_lvt L=20n nfin=1}
T {1 fin: static control} 940 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 390 0 0 {name=l65 lab=trim4_n}
C {lab_pin.sym} 940 420 0 0 {name=l66 lab=trim4}
C {lab_pin.sym} 980 450 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 980 420 0 0 {name=l68 lab=vss}
C {wire_clk.sym} 1080 540 0 0 {name=CW5}
C {lab_pin.sym} 1080 520 0 0 {name=l69 lab=trim4_n}
C {pfet.sym} 1200 300 0 0 {name=NPCH model=pmos_lvt L=20n nfin=1}
T {1 fin: static control} 1180 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l70 lab=half_n}
C {lab_pin.sym} 1180 300 0 0 {name=l71 lab=half}
C {lab_pin.sym} 1220 330 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l73 lab=vdd}
C {nfet.sym} 1200 420 0 0 {name=NMCH model=nmos_lvt L=20n nfin=1}
T {1 fin: static control} 1180 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 390 0 0 {name=l74 lab=half_n}
C {lab_pin.sym} 1180 420 0 0 {name=l75 lab=half}
C {lab_pin.sym} 1220 450 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1220 420 0 0 {name=l77 lab=vss}
C {wire_clk.sym} 1320 540 0 0 {name=CW6}
C {lab_pin.sym} 1320 520 0 0 {name=l78 lab=half_n}

T {---- Trim load on mid ----} 0 600 0 0 0.3 0.3 {}
T {Bits 0 and 1 are varactors switched at source and drain, so they add no inner node whose wire load would upset the binary weights.} 0 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=NVA0M model=nmos_lvt L=20n nfin=3}
T {3 fins: one LSB} -20 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 0 {name=l79 lab=trim0_n}
C {lab_pin.sym} -20 700 0 0 {name=l80 lab=mid}
C {lab_pin.sym} 20 730 0 0 {name=l81 lab=trim0_n}
C {lab_pin.sym} 20 700 0 0 {name=l82 lab=vss}
C {nfet.sym} 240 700 0 0 {name=NVA1M model=nmos_lvt L=20n nfin=6}
T {6 fins: two LSB} 220 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 670 0 0 {name=l83 lab=trim1_n}
C {lab_pin.sym} 220 700 0 0 {name=l84 lab=mid}
C {lab_pin.sym} 260 730 0 0 {name=l85 lab=trim1_n}
C {lab_pin.sym} 260 700 0 0 {name=l86 lab=vss}
C {nfet.sym} 480 700 0 0 {name=NSA2M model=nmos_lvt L=20n nfin=2}
T {2 fins: switch RC} 460 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 670 0 0 {name=l87 lab=mid}
C {lab_pin.sym} 460 700 0 0 {name=l88 lab=trim2}
C {lab_pin.sym} 500 730 0 0 {name=l89 lab=mid_trim2}
C {lab_pin.sym} 500 700 0 0 {name=l90 lab=vss}
C {pfet.sym} 720 700 0 0 {name=NCA2M model=pmos_lvt L=20n nfin=5}
T {5 fins: four LSB with wire} 700 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 670 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 700 700 0 0 {name=l92 lab=mid_trim2}
C {lab_pin.sym} 740 730 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l94 lab=vdd}
C {nfet.sym} 480 820 0 0 {name=NKA2M model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 460 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 790 0 0 {name=l95 lab=mid_trim2}
C {lab_pin.sym} 460 820 0 0 {name=l96 lab=trim2_n}
C {lab_pin.sym} 500 850 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 500 820 0 0 {name=l98 lab=vss}
C {wire_clk.sym} 720 840 0 0 {name=CW7}
C {lab_pin.sym} 720 820 0 0 {name=l99 lab=mid_trim2}
C {nfet.sym} 960 700 0 0 {name=NSA3M model=nmos_lvt L=20n nfin=3}
T {3 fins: switch RC} 940 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 670 0 0 {name=l100 lab=mid}
C {lab_pin.sym} 940 700 0 0 {name=l101 lab=trim3}
C {lab_pin.sym} 980 730 0 0 {name=l102 lab=mid_trim3}
C {lab_pin.sym} 980 700 0 0 {name=l103 lab=vss}
C {pfet.sym} 1200 700 0 0 {name=NCA3M model=pmos_lvt L=20n nfin=12}
T {12 fins: eight LSB with wire} 1180 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 670 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=l105 lab=mid_trim3}
C {lab_pin.sym} 1220 730 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l107 lab=vdd}
C {nfet.sym} 960 820 0 0 {name=NKA3M model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 940 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 790 0 0 {name=l108 lab=mid_trim3}
C {lab_pin.sym} 940 820 0 0 {name=l109 lab=trim3_n}
C {lab_pin.sym} 980 850 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 980 820 0 0 {name=l111 lab=vss}
C {wire_clk.sym} 1200 840 0 0 {name=CW8}
C {lab_pin.sym} 1200 820 0 0 {name=l112 lab=mid_trim3}
C {nfet.sym} 1440 700 0 0 {name=NSA4M model=nmos_lvt L=20n nfin=6}
T {6 fins: switch RC} 1420 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 670 0 0 {name=l113 lab=mid}
C {lab_pin.sym} 1420 700 0 0 {name=l114 lab=trim4}
C {lab_pin.sym} 1460 730 0 0 {name=l115 lab=mid_trim4}
C {lab_pin.sym} 1460 700 0 0 {name=l116 lab=vss}
C {pfet.sym} 1680 700 0 0 {name=NCA4M model=pmos_lvt L=20n nfin=25}
T {25 fins: sixteen LSB with wire} 1660 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 670 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1660 700 0 0 {name=l118 lab=mid_trim4}
C {lab_pin.sym} 1700 730 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1700 700 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1440 820 0 0 {name=NKA4M model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1420 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 790 0 0 {name=l121 lab=mid_trim4}
C {lab_pin.sym} 1420 820 0 0 {name=l122 lab=trim4_n}
C {lab_pin.sym} 1460 850 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1460 820 0 0 {name=l124 lab=vss}
C {wire_clk.sym} 1680 840 0 0 {name=CW9}
C {lab_pin.sym} 1680 820 0 0 {name=l125 lab=mid_trim4}

T {---- Half-speed load on mid ----} 0 920 0 0 0.3 0.3 {}
T {The half-speed node carries a copy of the whole trim load, so half = 1 doubles every code and one code trims both speeds.} 0 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1050 0 0 {name=NSHM model=nmos_lvt L=20n nfin=8}
T {8 fins: passes half load} -20 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1020 0 0 {name=l126 lab=mid}
C {lab_pin.sym} -20 1050 0 0 {name=l127 lab=half}
C {lab_pin.sym} 20 1080 0 0 {name=l128 lab=mid_half}
C {lab_pin.sym} 20 1050 0 0 {name=l129 lab=vss}
C {pfet.sym} 240 1050 0 0 {name=NPHM model=pmos_lvt L=20n nfin=8}
T {8 fins: passes half load} 220 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1020 0 0 {name=l130 lab=mid}
C {lab_pin.sym} 220 1050 0 0 {name=l131 lab=half_n}
C {lab_pin.sym} 260 1080 0 0 {name=l132 lab=mid_half}
C {lab_pin.sym} 260 1050 0 0 {name=l133 lab=vdd}
C {pfet.sym} 480 1050 0 0 {name=NCHM model=pmos_lvt L=20n nfin=22}
T {22 fins: doubles stage load} 460 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1020 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 460 1050 0 0 {name=l135 lab=mid_half}
C {lab_pin.sym} 500 1080 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 500 1050 0 0 {name=l137 lab=vdd}
C {nfet.sym} 720 1050 0 0 {name=NKHM model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 700 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1020 0 0 {name=l138 lab=mid_half}
C {lab_pin.sym} 700 1050 0 0 {name=l139 lab=half_n}
C {lab_pin.sym} 740 1080 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 740 1050 0 0 {name=l141 lab=vss}
C {wire_clk.sym} 960 1070 0 0 {name=CW10}
C {lab_pin.sym} 960 1050 0 0 {name=l142 lab=mid_half}
C {nfet.sym} 0 1250 0 0 {name=NVB0M model=nmos_lvt L=20n nfin=3}
T {3 fins: one LSB} -20 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 0 {name=l143 lab=trim0_n}
C {lab_pin.sym} -20 1250 0 0 {name=l144 lab=mid_half}
C {lab_pin.sym} 20 1280 0 0 {name=l145 lab=trim0_n}
C {lab_pin.sym} 20 1250 0 0 {name=l146 lab=vss}
C {nfet.sym} 240 1250 0 0 {name=NVB1M model=nmos_lvt L=20n nfin=6}
T {6 fins: two LSB} 220 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1220 0 0 {name=l147 lab=trim1_n}
C {lab_pin.sym} 220 1250 0 0 {name=l148 lab=mid_half}
C {lab_pin.sym} 260 1280 0 0 {name=l149 lab=trim1_n}
C {lab_pin.sym} 260 1250 0 0 {name=l150 lab=vss}
C {nfet.sym} 480 1250 0 0 {name=NSB2M model=nmos_lvt L=20n nfin=2}
T {2 fins: switch RC} 460 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1220 0 0 {name=l151 lab=mid_half}
C {lab_pin.sym} 460 1250 0 0 {name=l152 lab=trim2}
C {lab_pin.sym} 500 1280 0 0 {name=l153 lab=mid_half_trim2}
C {lab_pin.sym} 500 1250 0 0 {name=l154 lab=vss}
C {pfet.sym} 720 1250 0 0 {name=NCB2M model=pmos_lvt L=20n nfin=5}
T {5 fins: four LSB with wire} 700 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1220 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 700 1250 0 0 {name=l156 lab=mid_half_trim2}
C {lab_pin.sym} 740 1280 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 740 1250 0 0 {name=l158 lab=vdd}
C {nfet.sym} 480 1370 0 0 {name=NKB2M model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 460 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1340 0 0 {name=l159 lab=mid_half_trim2}
C {lab_pin.sym} 460 1370 0 0 {name=l160 lab=trim2_n}
C {lab_pin.sym} 500 1400 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 500 1370 0 0 {name=l162 lab=vss}
C {wire_clk.sym} 720 1390 0 0 {name=CW11}
C {lab_pin.sym} 720 1370 0 0 {name=l163 lab=mid_half_trim2}
C {nfet.sym} 960 1250 0 0 {name=NSB3M model=nmos_lvt L=20n nfin=3}
T {3 fins: switch RC} 940 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1220 0 0 {name=l164 lab=mid_half}
C {lab_pin.sym} 940 1250 0 0 {name=l165 lab=trim3}
C {lab_pin.sym} 980 1280 0 0 {name=l166 lab=mid_half_trim3}
C {lab_pin.sym} 980 1250 0 0 {name=l167 lab=vss}
C {pfet.sym} 1200 1250 0 0 {name=NCB3M model=pmos_lvt L=20n nfin=12}
T {12 fins: eight LSB with wire} 1180 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1220 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 1180 1250 0 0 {name=l169 lab=mid_half_trim3}
C {lab_pin.sym} 1220 1280 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1220 1250 0 0 {name=l171 lab=vdd}
C {nfet.sym} 960 1370 0 0 {name=NKB3M model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 940 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1340 0 0 {name=l172 lab=mid_half_trim3}
C {lab_pin.sym} 940 1370 0 0 {name=l173 lab=trim3_n}
C {lab_pin.sym} 980 1400 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 980 1370 0 0 {name=l175 lab=vss}
C {wire_clk.sym} 1200 1390 0 0 {name=CW12}
C {lab_pin.sym} 1200 1370 0 0 {name=l176 lab=mid_half_trim3}
C {nfet.sym} 1440 1250 0 0 {name=NSB4M model=nmos_lvt L=20n nfin=6}
T {6 fins: switch RC} 1420 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1220 0 0 {name=l177 lab=mid_half}
C {lab_pin.sym} 1420 1250 0 0 {name=l178 lab=trim4}
C {lab_pin.sym} 1460 1280 0 0 {name=l179 lab=mid_half_trim4}
C {lab_pin.sym} 1460 1250 0 0 {name=l180 lab=vss}
C {pfet.sym} 1680 1250 0 0 {name=NCB4M model=pmos_lvt L=20n nfin=25}
T {25 fins: sixteen LSB with wire} 1660 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1220 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1660 1250 0 0 {name=l182 lab=mid_half_trim4}
C {lab_pin.sym} 1700 1280 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1700 1250 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1440 1370 0 0 {name=NKB4M model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1420 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1340 0 0 {name=l185 lab=mid_half_trim4}
C {lab_pin.sym} 1420 1370 0 0 {name=l186 lab=trim4_n}
C {lab_pin.sym} 1460 1400 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1460 1370 0 0 {name=l188 lab=vss}
C {wire_clk.sym} 1680 1390 0 0 {name=CW13}
C {lab_pin.sym} 1680 1370 0 0 {name=l189 lab=mid_half_trim4}

T {---- Trim load on out ----} 0 1600 0 0 0.3 0.3 {}
C {nfet.sym} 0 1700 0 0 {name=NVA0O model=nmos_lvt L=20n nfin=3}
T {3 fins: one LSB} -20 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1670 0 0 {name=l190 lab=trim0_n}
C {lab_pin.sym} -20 1700 0 0 {name=l191 lab=out}
C {lab_pin.sym} 20 1730 0 0 {name=l192 lab=trim0_n}
C {lab_pin.sym} 20 1700 0 0 {name=l193 lab=vss}
C {nfet.sym} 240 1700 0 0 {name=NVA1O model=nmos_lvt L=20n nfin=6}
T {6 fins: two LSB} 220 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1670 0 0 {name=l194 lab=trim1_n}
C {lab_pin.sym} 220 1700 0 0 {name=l195 lab=out}
C {lab_pin.sym} 260 1730 0 0 {name=l196 lab=trim1_n}
C {lab_pin.sym} 260 1700 0 0 {name=l197 lab=vss}
C {nfet.sym} 480 1700 0 0 {name=NSA2O model=nmos_lvt L=20n nfin=2}
T {2 fins: switch RC} 460 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1670 0 0 {name=l198 lab=out}
C {lab_pin.sym} 460 1700 0 0 {name=l199 lab=trim2}
C {lab_pin.sym} 500 1730 0 0 {name=l200 lab=out_trim2}
C {lab_pin.sym} 500 1700 0 0 {name=l201 lab=vss}
C {pfet.sym} 720 1700 0 0 {name=NCA2O model=pmos_lvt L=20n nfin=5}
T {5 fins: four LSB with wire} 700 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1670 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 700 1700 0 0 {name=l203 lab=out_trim2}
C {lab_pin.sym} 740 1730 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 740 1700 0 0 {name=l205 lab=vdd}
C {nfet.sym} 480 1820 0 0 {name=NKA2O model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 460 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1790 0 0 {name=l206 lab=out_trim2}
C {lab_pin.sym} 460 1820 0 0 {name=l207 lab=trim2_n}
C {lab_pin.sym} 500 1850 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 500 1820 0 0 {name=l209 lab=vss}
C {wire_clk.sym} 720 1840 0 0 {name=CW14}
C {lab_pin.sym} 720 1820 0 0 {name=l210 lab=out_trim2}
C {nfet.sym} 960 1700 0 0 {name=NSA3O model=nmos_lvt L=20n nfin=3}
T {3 fins: switch RC} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1670 0 0 {name=l211 lab=out}
C {lab_pin.sym} 940 1700 0 0 {name=l212 lab=trim3}
C {lab_pin.sym} 980 1730 0 0 {name=l213 lab=out_trim3}
C {lab_pin.sym} 980 1700 0 0 {name=l214 lab=vss}
C {pfet.sym} 1200 1700 0 0 {name=NCA3O model=pmos_lvt L=20n nfin=12}
T {12 fins: eight LSB with wire} 1180 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1670 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1180 1700 0 0 {name=l216 lab=out_trim3}
C {lab_pin.sym} 1220 1730 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1220 1700 0 0 {name=l218 lab=vdd}
C {nfet.sym} 960 1820 0 0 {name=NKA3O model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 940 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1790 0 0 {name=l219 lab=out_trim3}
C {lab_pin.sym} 940 1820 0 0 {name=l220 lab=trim3_n}
C {lab_pin.sym} 980 1850 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 980 1820 0 0 {name=l222 lab=vss}
C {wire_clk.sym} 1200 1840 0 0 {name=CW15}
C {lab_pin.sym} 1200 1820 0 0 {name=l223 lab=out_trim3}
C {nfet.sym} 1440 1700 0 0 {name=NSA4O model=nmos_lvt L=20n nfin=6}
T {6 fins: switch RC} 1420 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1670 0 0 {name=l224 lab=out}
C {lab_pin.sym} 1420 1700 0 0 {name=l225 lab=trim4}
C {lab_pin.sym} 1460 1730 0 0 {name=l226 lab=out_trim4}
C {lab_pin.sym} 1460 1700 0 0 {name=l227 lab=vss}
C {pfet.sym} 1680 1700 0 0 {name=NCA4O model=pmos_lvt L=20n nfin=25}
T {25 fins: sixteen LSB with wire} 1660 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1670 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 1660 1700 0 0 {name=l229 lab=out_trim4}
C {lab_pin.sym} 1700 1730 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1700 1700 0 0 {name=l231 lab=vdd}
C {nfet.sym} 1440 1820 0 0 {name=NKA4O model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1420 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1790 0 0 {name=l232 lab=out_trim4}
C {lab_pin.sym} 1420 1820 0 0 {name=l233 lab=trim4_n}
C {lab_pin.sym} 1460 1850 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 1460 1820 0 0 {name=l235 lab=vss}
C {wire_clk.sym} 1680 1840 0 0 {name=CW16}
C {lab_pin.sym} 1680 1820 0 0 {name=l236 lab=out_trim4}

T {---- Half-speed load on out ----} 0 1920 0 0 0.3 0.3 {}
C {nfet.sym} 0 2050 0 0 {name=NSHO model=nmos_lvt L=20n nfin=8}
T {8 fins: passes half load} -20 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2020 0 0 {name=l237 lab=out}
C {lab_pin.sym} -20 2050 0 0 {name=l238 lab=half}
C {lab_pin.sym} 20 2080 0 0 {name=l239 lab=out_half}
C {lab_pin.sym} 20 2050 0 0 {name=l240 lab=vss}
C {pfet.sym} 240 2050 0 0 {name=NPHO model=pmos_lvt L=20n nfin=8}
T {8 fins: passes half load} 220 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 2020 0 0 {name=l241 lab=out}
C {lab_pin.sym} 220 2050 0 0 {name=l242 lab=half_n}
C {lab_pin.sym} 260 2080 0 0 {name=l243 lab=out_half}
C {lab_pin.sym} 260 2050 0 0 {name=l244 lab=vdd}
C {pfet.sym} 480 2050 0 0 {name=NCHO model=pmos_lvt L=20n nfin=22}
T {22 fins: doubles stage load} 460 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2020 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 460 2050 0 0 {name=l246 lab=out_half}
C {lab_pin.sym} 500 2080 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 500 2050 0 0 {name=l248 lab=vdd}
C {nfet.sym} 720 2050 0 0 {name=NKHO model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 700 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2020 0 0 {name=l249 lab=out_half}
C {lab_pin.sym} 700 2050 0 0 {name=l250 lab=half_n}
C {lab_pin.sym} 740 2080 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 740 2050 0 0 {name=l252 lab=vss}
C {wire_clk.sym} 960 2070 0 0 {name=CW17}
C {lab_pin.sym} 960 2050 0 0 {name=l253 lab=out_half}
C {nfet.sym} 0 2250 0 0 {name=NVB0O model=nmos_lvt L=20n nfin=3}
T {3 fins: one LSB} -20 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2220 0 0 {name=l254 lab=trim0_n}
C {lab_pin.sym} -20 2250 0 0 {name=l255 lab=out_half}
C {lab_pin.sym} 20 2280 0 0 {name=l256 lab=trim0_n}
C {lab_pin.sym} 20 2250 0 0 {name=l257 lab=vss}
C {nfet.sym} 240 2250 0 0 {name=NVB1O model=nmos_lvt L=20n nfin=6}
T {6 fins: two LSB} 220 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 2220 0 0 {name=l258 lab=trim1_n}
C {lab_pin.sym} 220 2250 0 0 {name=l259 lab=out_half}
C {lab_pin.sym} 260 2280 0 0 {name=l260 lab=trim1_n}
C {lab_pin.sym} 260 2250 0 0 {name=l261 lab=vss}
C {nfet.sym} 480 2250 0 0 {name=NSB2O model=nmos_lvt L=20n nfin=2}
T {2 fins: switch RC} 460 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2220 0 0 {name=l262 lab=out_half}
C {lab_pin.sym} 460 2250 0 0 {name=l263 lab=trim2}
C {lab_pin.sym} 500 2280 0 0 {name=l264 lab=out_half_trim2}
C {lab_pin.sym} 500 2250 0 0 {name=l265 lab=vss}
C {pfet.sym} 720 2250 0 0 {name=NCB2O model=pmos_lvt L=20n nfin=5}
T {5 fins: four LSB with wire} 700 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2220 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 700 2250 0 0 {name=l267 lab=out_half_trim2}
C {lab_pin.sym} 740 2280 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 740 2250 0 0 {name=l269 lab=vdd}
C {nfet.sym} 480 2370 0 0 {name=NKB2O model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 460 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2340 0 0 {name=l270 lab=out_half_trim2}
C {lab_pin.sym} 460 2370 0 0 {name=l271 lab=trim2_n}
C {lab_pin.sym} 500 2400 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 500 2370 0 0 {name=l273 lab=vss}
C {wire_clk.sym} 720 2390 0 0 {name=CW18}
C {lab_pin.sym} 720 2370 0 0 {name=l274 lab=out_half_trim2}
C {nfet.sym} 960 2250 0 0 {name=NSB3O model=nmos_lvt L=20n nfin=3}
T {3 fins: switch RC} 940 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2220 0 0 {name=l275 lab=out_half}
C {lab_pin.sym} 940 2250 0 0 {name=l276 lab=trim3}
C {lab_pin.sym} 980 2280 0 0 {name=l277 lab=out_half_trim3}
C {lab_pin.sym} 980 2250 0 0 {name=l278 lab=vss}
C {pfet.sym} 1200 2250 0 0 {name=NCB3O model=pmos_lvt L=20n nfin=12}
T {12 fins: eight LSB with wire} 1180 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2220 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1180 2250 0 0 {name=l280 lab=out_half_trim3}
C {lab_pin.sym} 1220 2280 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1220 2250 0 0 {name=l282 lab=vdd}
C {nfet.sym} 960 2370 0 0 {name=NKB3O model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 940 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2340 0 0 {name=l283 lab=out_half_trim3}
C {lab_pin.sym} 940 2370 0 0 {name=l284 lab=trim3_n}
C {lab_pin.sym} 980 2400 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 980 2370 0 0 {name=l286 lab=vss}
C {wire_clk.sym} 1200 2390 0 0 {name=CW19}
C {lab_pin.sym} 1200 2370 0 0 {name=l287 lab=out_half_trim3}
C {nfet.sym} 1440 2250 0 0 {name=NSB4O model=nmos_lvt L=20n nfin=6}
T {6 fins: switch RC} 1420 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2220 0 0 {name=l288 lab=out_half}
C {lab_pin.sym} 1420 2250 0 0 {name=l289 lab=trim4}
C {lab_pin.sym} 1460 2280 0 0 {name=l290 lab=out_half_trim4}
C {lab_pin.sym} 1460 2250 0 0 {name=l291 lab=vss}
C {pfet.sym} 1680 2250 0 0 {name=NCB4O model=pmos_lvt L=20n nfin=25}
T {25 fins: sixteen LSB with wire} 1660 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2220 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 1660 2250 0 0 {name=l293 lab=out_half_trim4}
C {lab_pin.sym} 1700 2280 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 1700 2250 0 0 {name=l295 lab=vdd}
C {nfet.sym} 1440 2370 0 0 {name=NKB4O model=nmos_lvt L=20n nfin=1}
T {1 fin: keeper} 1420 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2340 0 0 {name=l296 lab=out_half_trim4}
C {lab_pin.sym} 1420 2370 0 0 {name=l297 lab=trim4_n}
C {lab_pin.sym} 1460 2400 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1460 2370 0 0 {name=l299 lab=vss}
C {wire_clk.sym} 1680 2390 0 0 {name=CW20}
C {lab_pin.sym} 1680 2370 0 0 {name=l300 lab=out_half_trim4}
