v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
duty_det    Integrate-and-dump duty detector of tap t4
------------------------------------------------------------
Drawing written by cells/gen/duty_det.py.} -420 -300 0 0 0.3 0.3 {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=t4}
C {ipin.sym} -420 -160 0 0 {name=p2 lab=dump}
C {ipin.sym} -420 -120 0 0 {name=p3 lab=clk}
C {opin.sym} -420 -80 0 0 {name=p4 lab=dup}
C {iopin.sym} -420 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -420 0 0 0 {name=p6 lab=vss}
T {---- matched complement ----} -60 200 0 0 0.25 0.25 {}
C {pfet.sym} 0 300 0 0 {name=NPI model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=t4}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
T {1 fin: tap load limit} 40 340 0 0 0.15 0.15 {}
C {nfet.sym} 220 300 0 0 {name=NMI model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 270 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 200 300 0 0 {name=l6 lab=t4}
C {lab_pin.sym} 240 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 300 0 0 {name=l8 lab=vss}
T {1 fin: tap load limit} 260 340 0 0 0.15 0.15 {}
C {pfet.sym} 440 300 0 0 {name=NPA model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 460 270 0 0 {name=l9 lab=ta}
C {lab_pin.sym} 420 300 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 460 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l12 lab=vdd}
T {3 fins: drives one integrator side} 480 340 0 0 0.15 0.15 {}
C {nfet.sym} 660 300 0 0 {name=NMA model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 680 270 0 0 {name=l13 lab=ta}
C {lab_pin.sym} 640 300 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 680 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l16 lab=vss}
T {3 fins: drives one integrator side} 700 340 0 0 0.15 0.15 {}
C {pfet.sym} 880 300 0 0 {name=NPG model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 900 270 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 860 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 900 330 0 0 {name=l19 lab=tb}
C {lab_pin.sym} 900 300 0 0 {name=l20 lab=vdd}
T {3 fins: matches the NPA/NMA delay} 920 340 0 0 0.15 0.15 {}
C {nfet.sym} 1100 300 0 0 {name=NMG model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 1120 270 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 1080 300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 330 0 0 {name=l23 lab=tb}
C {lab_pin.sym} 1120 300 0 0 {name=l24 lab=vss}
T {3 fins: matches the NPA/NMA delay} 1140 340 0 0 0.15 0.15 {}
T {---- commutated integrator ----} -60 500 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=CI value="'100f*cspread'" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=x}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=y}
T {100 fF: ripple 100 mV at 2 GHz} 20 640 0 0 0.15 0.15 {}
C {pfet.sym} 220 600 0 0 {name=NPX model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 240 570 0 0 {name=l27 lab=x}
C {lab_pin.sym} 200 600 0 0 {name=l28 lab=tb}
C {lab_pin.sym} 240 630 0 0 {name=l29 lab=cx}
C {lab_pin.sym} 240 600 0 0 {name=l30 lab=vdd}
T {2 fins: holds x at vdd, stacked for low leakage} 260 640 0 0 0.15 0.15 {}
C {pfet.sym} 440 600 0 0 {name=NPX2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 460 570 0 0 {name=l31 lab=cx}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=tb}
C {lab_pin.sym} 460 630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 460 600 0 0 {name=l34 lab=vdd}
T {2 fins: stack of NPX} 480 640 0 0 0.15 0.15 {}
C {pfet.sym} 660 600 0 0 {name=NPY model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 680 570 0 0 {name=l35 lab=y}
C {lab_pin.sym} 640 600 0 0 {name=l36 lab=ta}
C {lab_pin.sym} 680 630 0 0 {name=l37 lab=cy}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=vdd}
T {2 fins: holds y at vdd, stacked for low leakage} 700 640 0 0 0.15 0.15 {}
C {pfet.sym} 880 600 0 0 {name=NPY2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 900 570 0 0 {name=l39 lab=cy}
C {lab_pin.sym} 860 600 0 0 {name=l40 lab=ta}
C {lab_pin.sym} 900 630 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 900 600 0 0 {name=l42 lab=vdd}
T {2 fins: stack of NPY} 920 640 0 0 0.15 0.15 {}
C {nfet.sym} 1100 600 0 0 {name=NNY model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1120 570 0 0 {name=l43 lab=y}
C {lab_pin.sym} 1080 600 0 0 {name=l44 lab=ta}
C {lab_pin.sym} 1120 630 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1120 600 0 0 {name=l46 lab=vss}
T {4 fins: cascode, steers while t4 is high} 1140 640 0 0 0.15 0.15 {}
C {nfet.sym} 1320 600 0 0 {name=NNX model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1340 570 0 0 {name=l47 lab=x}
C {lab_pin.sym} 1300 600 0 0 {name=l48 lab=tb}
C {lab_pin.sym} 1340 630 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 1340 600 0 0 {name=l50 lab=vss}
T {4 fins: cascode, steers while t4 is low} 1360 640 0 0 0.15 0.15 {}
C {nfet.sym} 1540 600 0 0 {name=NNS model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1560 570 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1520 600 0 0 {name=l52 lab=bias}
C {lab_pin.sym} 1560 630 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1560 600 0 0 {name=l54 lab=vss}
T {2 fins: integration current} 1580 640 0 0 0.15 0.15 {}
C {nfet.sym} 1760 600 0 0 {name=NND model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1780 570 0 0 {name=l55 lab=bias}
C {lab_pin.sym} 1740 600 0 0 {name=l56 lab=bias}
C {lab_pin.sym} 1780 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l58 lab=vss}
T {1 fin: mirror of NNS} 1800 640 0 0 0.15 0.15 {}
C {res.sym} 1980 600 0 0 {name=RB value="'10k*rspread'" m=1}
C {lab_pin.sym} 1980 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1980 630 0 0 {name=l60 lab=bias}
T {10k: sets the mirror current} 2000 640 0 0 0.15 0.15 {}
C {pfet.sym} 2200 600 0 0 {name=NPE model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 2220 570 0 0 {name=l61 lab=tail}
C {lab_pin.sym} 2180 600 0 0 {name=l62 lab=en}
C {lab_pin.sym} 2220 630 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=l64 lab=vdd}
T {8 fins: feeds NNS outside the window} 2240 640 0 0 0.15 0.15 {}
T {---- window and dump ----} -60 800 0 0 0.25 0.25 {}
C {pfet.sym} 0 900 0 0 {name=NPN1 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=en1}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=dump}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
T {4 fins: fast window start} 40 940 0 0 0.15 0.15 {}
C {pfet.sym} 220 900 0 0 {name=NPN2 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 240 870 0 0 {name=l69 lab=en}
C {lab_pin.sym} 200 900 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 240 930 0 0 {name=l71 lab=en1}
C {lab_pin.sym} 240 900 0 0 {name=l72 lab=vdd}
T {4 fins: fast window start} 260 940 0 0 0.15 0.15 {}
C {nfet.sym} 440 900 0 0 {name=NMN1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 460 870 0 0 {name=l73 lab=en}
C {lab_pin.sym} 420 900 0 0 {name=l74 lab=dump}
C {lab_pin.sym} 460 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 460 900 0 0 {name=l76 lab=vss}
T {1 fin: window end} 480 940 0 0 0.15 0.15 {}
C {nfet.sym} 660 900 0 0 {name=NMN2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 680 870 0 0 {name=l77 lab=en}
C {lab_pin.sym} 640 900 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 680 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 680 900 0 0 {name=l80 lab=vss}
T {1 fin: window end} 700 940 0 0 0.15 0.15 {}
C {pfet.sym} 880 900 0 0 {name=NPD model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 900 870 0 0 {name=l81 lab=dumpb}
C {lab_pin.sym} 860 900 0 0 {name=l82 lab=dump}
C {lab_pin.sym} 900 930 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 900 900 0 0 {name=l84 lab=vdd}
T {1 fin: static control} 920 940 0 0 0.15 0.15 {}
C {nfet.sym} 1100 900 0 0 {name=NMD model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 870 0 0 {name=l85 lab=dumpb}
C {lab_pin.sym} 1080 900 0 0 {name=l86 lab=dump}
C {lab_pin.sym} 1120 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l88 lab=vss}
T {1 fin: static control} 1140 940 0 0 0.15 0.15 {}
C {pfet.sym} 1320 900 0 0 {name=NPR1 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1340 870 0 0 {name=l89 lab=x}
C {lab_pin.sym} 1300 900 0 0 {name=l90 lab=dumpb}
C {lab_pin.sym} 1340 930 0 0 {name=l91 lab=r1}
C {lab_pin.sym} 1340 900 0 0 {name=l92 lab=vdd}
T {4 fins: dumps 100 fF in 2 ns} 1360 940 0 0 0.15 0.15 {}
C {pfet.sym} 1540 900 0 0 {name=NPR2 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1560 870 0 0 {name=l93 lab=r1}
C {lab_pin.sym} 1520 900 0 0 {name=l94 lab=dumpb}
C {lab_pin.sym} 1560 930 0 0 {name=l95 lab=y}
C {lab_pin.sym} 1560 900 0 0 {name=l96 lab=vdd}
T {4 fins: stacked for low leakage} 1580 940 0 0 0.15 0.15 {}
T {---- comparator ----} -60 1100 0 0 0.25 0.25 {}
C {nfet.sym} 0 1200 0 0 {name=NNT model=nmos_lvt L=20n nfin=6}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=ct}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
T {6 fins: tail} 40 1240 0 0 0.15 0.15 {}
C {nfet.sym} 220 1200 0 0 {name=NNIP model=nmos_lvt L=20n nfin=12}
C {lab_pin.sym} 240 1170 0 0 {name=l101 lab=dp}
C {lab_pin.sym} 200 1200 0 0 {name=l102 lab=y}
C {lab_pin.sym} 240 1230 0 0 {name=l103 lab=ct}
C {lab_pin.sym} 240 1200 0 0 {name=l104 lab=vss}
T {12 fins: offset 3 sigma 32 mV} 260 1240 0 0 0.15 0.15 {}
C {nfet.sym} 440 1200 0 0 {name=NNIN model=nmos_lvt L=20n nfin=12}
C {lab_pin.sym} 460 1170 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 420 1200 0 0 {name=l106 lab=x}
C {lab_pin.sym} 460 1230 0 0 {name=l107 lab=ct}
C {lab_pin.sym} 460 1200 0 0 {name=l108 lab=vss}
T {12 fins: offset 3 sigma 32 mV} 480 1240 0 0 0.15 0.15 {}
C {nfet.sym} 660 1200 0 0 {name=NNLP model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 680 1170 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 640 1200 0 0 {name=l110 lab=outn}
C {lab_pin.sym} 680 1230 0 0 {name=l111 lab=dp}
C {lab_pin.sym} 680 1200 0 0 {name=l112 lab=vss}
T {2 fins: latch} 700 1240 0 0 0.15 0.15 {}
C {nfet.sym} 880 1200 0 0 {name=NNLN model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 900 1170 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 860 1200 0 0 {name=l114 lab=outp}
C {lab_pin.sym} 900 1230 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 900 1200 0 0 {name=l116 lab=vss}
T {2 fins: latch} 920 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1100 1200 0 0 {name=NPLP model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 1170 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 1080 1200 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1120 1230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1120 1200 0 0 {name=l120 lab=vdd}
T {2 fins: latch} 1140 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1320 1200 0 0 {name=NPLN model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1340 1170 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 1300 1200 0 0 {name=l122 lab=outp}
C {lab_pin.sym} 1340 1230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1340 1200 0 0 {name=l124 lab=vdd}
T {2 fins: latch} 1360 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1540 1200 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 1520 1200 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 1560 1230 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1560 1200 0 0 {name=l128 lab=vdd}
T {1 fin: precharge} 1580 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1760 1200 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1780 1170 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 1740 1200 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 1780 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l132 lab=vdd}
T {1 fin: precharge} 1800 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1980 1200 0 0 {name=NPC3 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l133 lab=dp}
C {lab_pin.sym} 1960 1200 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 2000 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2000 1200 0 0 {name=l136 lab=vdd}
T {1 fin: precharge} 2020 1240 0 0 0.15 0.15 {}
C {pfet.sym} 2200 1200 0 0 {name=NPC4 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2220 1170 0 0 {name=l137 lab=dn}
C {lab_pin.sym} 2180 1200 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 2220 1230 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2220 1200 0 0 {name=l140 lab=vdd}
T {1 fin: precharge} 2240 1240 0 0 0.15 0.15 {}
T {---- hold latch ----} -60 1400 0 0 0.25 0.25 {}
C {pfet.sym} 0 1500 0 0 {name=NPS1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l141 lab=dup}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=outp}
C {lab_pin.sym} 20 1530 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l144 lab=vdd}
T {1 fin: static hold} 40 1540 0 0 0.15 0.15 {}
C {pfet.sym} 220 1500 0 0 {name=NPS2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 1470 0 0 {name=l145 lab=dup}
C {lab_pin.sym} 200 1500 0 0 {name=l146 lab=dupb}
C {lab_pin.sym} 240 1530 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 240 1500 0 0 {name=l148 lab=vdd}
T {1 fin: static hold} 260 1540 0 0 0.15 0.15 {}
C {nfet.sym} 440 1500 0 0 {name=NMS1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 460 1470 0 0 {name=l149 lab=dup}
C {lab_pin.sym} 420 1500 0 0 {name=l150 lab=outp}
C {lab_pin.sym} 460 1530 0 0 {name=l151 lab=s1}
C {lab_pin.sym} 460 1500 0 0 {name=l152 lab=vss}
T {1 fin: static hold} 480 1540 0 0 0.15 0.15 {}
C {nfet.sym} 660 1500 0 0 {name=NMS2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 680 1470 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 640 1500 0 0 {name=l154 lab=dupb}
C {lab_pin.sym} 680 1530 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 680 1500 0 0 {name=l156 lab=vss}
T {1 fin: static hold} 700 1540 0 0 0.15 0.15 {}
C {pfet.sym} 880 1500 0 0 {name=NPS3 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 900 1470 0 0 {name=l157 lab=dupb}
C {lab_pin.sym} 860 1500 0 0 {name=l158 lab=outn}
C {lab_pin.sym} 900 1530 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 900 1500 0 0 {name=l160 lab=vdd}
T {1 fin: static hold} 920 1540 0 0 0.15 0.15 {}
C {pfet.sym} 1100 1500 0 0 {name=NPS4 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 1470 0 0 {name=l161 lab=dupb}
C {lab_pin.sym} 1080 1500 0 0 {name=l162 lab=dup}
C {lab_pin.sym} 1120 1530 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1120 1500 0 0 {name=l164 lab=vdd}
T {1 fin: static hold} 1140 1540 0 0 0.15 0.15 {}
C {nfet.sym} 1320 1500 0 0 {name=NMS3 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1340 1470 0 0 {name=l165 lab=dupb}
C {lab_pin.sym} 1300 1500 0 0 {name=l166 lab=outn}
C {lab_pin.sym} 1340 1530 0 0 {name=l167 lab=s2}
C {lab_pin.sym} 1340 1500 0 0 {name=l168 lab=vss}
T {1 fin: static hold} 1360 1540 0 0 0.15 0.15 {}
C {nfet.sym} 1540 1500 0 0 {name=NMS4 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1560 1470 0 0 {name=l169 lab=s2}
C {lab_pin.sym} 1520 1500 0 0 {name=l170 lab=dup}
C {lab_pin.sym} 1560 1530 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1560 1500 0 0 {name=l172 lab=vss}
T {1 fin: static hold} 1580 1540 0 0 0.15 0.15 {}
T {---- wire loads ----} -60 1700 0 0 0.25 0.25 {}
C {wire.sym} 0 1800 0 0 {name=CW1}
C {lab_pin.sym} 0 1780 0 0 {name=l173 lab=n1}
C {wire.sym} 80 1800 0 0 {name=CW2}
C {lab_pin.sym} 80 1780 0 0 {name=l174 lab=ta}
C {wire.sym} 160 1800 0 0 {name=CW3}
C {lab_pin.sym} 160 1780 0 0 {name=l175 lab=tb}
C {wire.sym} 240 1800 0 0 {name=CW4}
C {lab_pin.sym} 240 1780 0 0 {name=l176 lab=x}
C {wire.sym} 320 1800 0 0 {name=CW5}
C {lab_pin.sym} 320 1780 0 0 {name=l177 lab=y}
C {wire.sym} 400 1800 0 0 {name=CW6}
C {lab_pin.sym} 400 1780 0 0 {name=l178 lab=cx}
C {wire.sym} 480 1800 0 0 {name=CW7}
C {lab_pin.sym} 480 1780 0 0 {name=l179 lab=cy}
C {wire.sym} 560 1800 0 0 {name=CW8}
C {lab_pin.sym} 560 1780 0 0 {name=l180 lab=tail}
C {wire.sym} 640 1800 0 0 {name=CW9}
C {lab_pin.sym} 640 1780 0 0 {name=l181 lab=bias}
C {wire.sym} 720 1800 0 0 {name=CW10}
C {lab_pin.sym} 720 1780 0 0 {name=l182 lab=en}
C {wire.sym} 800 1800 0 0 {name=CW11}
C {lab_pin.sym} 800 1780 0 0 {name=l183 lab=en1}
C {wire.sym} 880 1800 0 0 {name=CW12}
C {lab_pin.sym} 880 1780 0 0 {name=l184 lab=dumpb}
C {wire.sym} 0 1900 0 0 {name=CW13}
C {lab_pin.sym} 0 1880 0 0 {name=l185 lab=r1}
C {wire.sym} 80 1900 0 0 {name=CW14}
C {lab_pin.sym} 80 1880 0 0 {name=l186 lab=ct}
C {wire.sym} 160 1900 0 0 {name=CW15}
C {lab_pin.sym} 160 1880 0 0 {name=l187 lab=dp}
C {wire.sym} 240 1900 0 0 {name=CW16}
C {lab_pin.sym} 240 1880 0 0 {name=l188 lab=dn}
C {wire.sym} 320 1900 0 0 {name=CW17}
C {lab_pin.sym} 320 1880 0 0 {name=l189 lab=outp}
C {wire.sym} 400 1900 0 0 {name=CW18}
C {lab_pin.sym} 400 1880 0 0 {name=l190 lab=outn}
C {wire.sym} 480 1900 0 0 {name=CW19}
C {lab_pin.sym} 480 1880 0 0 {name=l191 lab=dupb}
C {wire.sym} 560 1900 0 0 {name=CW20}
C {lab_pin.sym} 560 1880 0 0 {name=l192 lab=s1}
C {wire.sym} 640 1900 0 0 {name=CW21}
C {lab_pin.sym} 640 1880 0 0 {name=l193 lab=s2}
C {wire.sym} 720 1900 0 0 {name=CW22}
C {lab_pin.sym} 720 1880 0 0 {name=l194 lab=dup}
