v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clk_rx    Replica-biased clock receiver with 4-bit duty trim
------------------------------------------------------------
Drawing written by cells/gen/clk_rx.py. rst_n is not used: the bias settles without it.} -420 -300 0 0 0.3 0.3 {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=pad}
C {opin.sym} -420 -160 0 0 {name=p2 lab=ck}
C {ipin.sym} -420 -120 0 0 {name=p3 lab=duty0}
C {ipin.sym} -420 -80 0 0 {name=p4 lab=duty1}
C {ipin.sym} -420 -40 0 0 {name=p5 lab=duty2}
C {ipin.sym} -420 0 0 0 {name=p6 lab=duty3}
C {ipin.sym} -420 40 0 0 {name=p7 lab=rst_n}
C {iopin.sym} -420 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -420 120 0 0 {name=p9 lab=vss}
T {---- coupling and replica bias ----} -60 200 0 0 0.25 0.25 {}
C {capa.sym} 0 300 0 0 {name=C1 value="'100f*cspread'" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 330 0 0 {name=l2 lab=in}
T {100 fF: corner far below 2 GHz} 20 340 0 0 0.15 0.15 {}
C {res.sym} 220 300 0 0 {name=R1 value="'5k*rspread'" m=1}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=in}
C {lab_pin.sym} 220 330 0 0 {name=l4 lab=rep}
T {5k: bias settles in 6 ns} 240 340 0 0 0.15 0.15 {}
C {pfet.sym} 440 300 0 0 {name=NPR model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 460 270 0 0 {name=l5 lab=rep}
C {lab_pin.sym} 420 300 0 0 {name=l6 lab=rep}
C {lab_pin.sym} 460 330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l8 lab=vdd}
T {4 fins: copy of NP1} 480 340 0 0 0.15 0.15 {}
C {nfet.sym} 660 300 0 0 {name=NMR model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 680 270 0 0 {name=l9 lab=rep}
C {lab_pin.sym} 640 300 0 0 {name=l10 lab=rep}
C {lab_pin.sym} 680 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l12 lab=vss}
T {4 fins: copy of NM1} 700 340 0 0 0.15 0.15 {}
T {---- first stage ----} -60 500 0 0 0.25 0.25 {}
C {pfet.sym} 0 600 0 0 {name=NP1 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=amp}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vdd}
T {4 fins: small pad load} 40 640 0 0 0.15 0.15 {}
C {nfet.sym} 220 600 0 0 {name=NM1 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 240 570 0 0 {name=l17 lab=amp}
C {lab_pin.sym} 200 600 0 0 {name=l18 lab=in}
C {lab_pin.sym} 240 630 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 240 600 0 0 {name=l20 lab=vss}
T {4 fins: small pad load} 260 640 0 0 0.15 0.15 {}
T {---- second stage and duty trim ----} -60 800 0 0 0.25 0.25 {}
C {pfet.sym} 0 900 0 0 {name=NP2 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 870 0 0 {name=l21 lab=swing}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=amp}
C {lab_pin.sym} 20 930 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l24 lab=vdd}
T {4 fins: sets the trim step} 40 940 0 0 0.15 0.15 {}
C {nfet.sym} 220 900 0 0 {name=NM2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 240 870 0 0 {name=l25 lab=swing}
C {lab_pin.sym} 200 900 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 240 930 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 240 900 0 0 {name=l28 lab=vss}
T {4 fins: sets the trim step} 260 940 0 0 0.15 0.15 {}
C {pfet.sym} 440 900 0 0 {name=NPB0 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 460 870 0 0 {name=l29 lab=db0}
C {lab_pin.sym} 420 900 0 0 {name=l30 lab=duty0}
C {lab_pin.sym} 460 930 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 460 900 0 0 {name=l32 lab=vdd}
T {1 fin: static code} 480 940 0 0 0.15 0.15 {}
C {nfet.sym} 660 900 0 0 {name=NMB0 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 680 870 0 0 {name=l33 lab=db0}
C {lab_pin.sym} 640 900 0 0 {name=l34 lab=duty0}
C {lab_pin.sym} 680 930 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 680 900 0 0 {name=l36 lab=vss}
T {1 fin: static code} 700 940 0 0 0.15 0.15 {}
C {pfet.sym} 880 900 0 0 {name=NPB1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 900 870 0 0 {name=l37 lab=db1}
C {lab_pin.sym} 860 900 0 0 {name=l38 lab=duty1}
C {lab_pin.sym} 900 930 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 900 900 0 0 {name=l40 lab=vdd}
T {1 fin: static code} 920 940 0 0 0.15 0.15 {}
C {nfet.sym} 1100 900 0 0 {name=NMB1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 870 0 0 {name=l41 lab=db1}
C {lab_pin.sym} 1080 900 0 0 {name=l42 lab=duty1}
C {lab_pin.sym} 1120 930 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l44 lab=vss}
T {1 fin: static code} 1140 940 0 0 0.15 0.15 {}
C {pfet.sym} 1320 900 0 0 {name=NPB2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1340 870 0 0 {name=l45 lab=db2}
C {lab_pin.sym} 1300 900 0 0 {name=l46 lab=duty2}
C {lab_pin.sym} 1340 930 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1340 900 0 0 {name=l48 lab=vdd}
T {1 fin: static code} 1360 940 0 0 0.15 0.15 {}
C {nfet.sym} 1540 900 0 0 {name=NMB2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1560 870 0 0 {name=l49 lab=db2}
C {lab_pin.sym} 1520 900 0 0 {name=l50 lab=duty2}
C {lab_pin.sym} 1560 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1560 900 0 0 {name=l52 lab=vss}
T {1 fin: static code} 1580 940 0 0 0.15 0.15 {}
C {pfet.sym} 1760 900 0 0 {name=NPB3 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1780 870 0 0 {name=l53 lab=db3}
C {lab_pin.sym} 1740 900 0 0 {name=l54 lab=duty3}
C {lab_pin.sym} 1780 930 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l56 lab=vdd}
T {1 fin: static code} 1800 940 0 0 0.15 0.15 {}
C {nfet.sym} 1980 900 0 0 {name=NMB3 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2000 870 0 0 {name=l57 lab=db3}
C {lab_pin.sym} 1960 900 0 0 {name=l58 lab=duty3}
C {lab_pin.sym} 2000 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2000 900 0 0 {name=l60 lab=vss}
T {1 fin: static code} 2020 940 0 0 0.15 0.15 {}
C {pfet.sym} 2200 900 0 0 {name=NPT0 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2220 870 0 0 {name=l61 lab=pu0}
C {lab_pin.sym} 2180 900 0 0 {name=l62 lab=amp}
C {lab_pin.sym} 2220 930 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2220 900 0 0 {name=l64 lab=vdd}
T {1 fin: bit 0 weight} 2240 940 0 0 0.15 0.15 {}
C {pfet.sym} 2420 900 0 0 {name=NPS0 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2440 870 0 0 {name=l65 lab=swing}
C {lab_pin.sym} 2400 900 0 0 {name=l66 lab=db0}
C {lab_pin.sym} 2440 930 0 0 {name=l67 lab=pu0}
C {lab_pin.sym} 2440 900 0 0 {name=l68 lab=vdd}
T {1 fin: bit 0 weight, on at 1} 2460 940 0 0 0.15 0.15 {}
C {nfet.sym} 2640 900 0 0 {name=NNT0 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2660 870 0 0 {name=l69 lab=pd0}
C {lab_pin.sym} 2620 900 0 0 {name=l70 lab=amp}
C {lab_pin.sym} 2660 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2660 900 0 0 {name=l72 lab=vss}
T {1 fin: bit 0 weight} 2680 940 0 0 0.15 0.15 {}
C {nfet.sym} 2860 900 0 0 {name=NNS0 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2880 870 0 0 {name=l73 lab=swing}
C {lab_pin.sym} 2840 900 0 0 {name=l74 lab=db0}
C {lab_pin.sym} 2880 930 0 0 {name=l75 lab=pd0}
C {lab_pin.sym} 2880 900 0 0 {name=l76 lab=vss}
T {1 fin: bit 0 weight, on at 0} 2900 940 0 0 0.15 0.15 {}
C {pfet.sym} 3080 900 0 0 {name=NPT1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3100 870 0 0 {name=l77 lab=pu1}
C {lab_pin.sym} 3060 900 0 0 {name=l78 lab=amp}
C {lab_pin.sym} 3100 930 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 3100 900 0 0 {name=l80 lab=vdd}
T {2 fins: bit 1 weight} 3120 940 0 0 0.15 0.15 {}
C {pfet.sym} 3300 900 0 0 {name=NPS1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3320 870 0 0 {name=l81 lab=swing}
C {lab_pin.sym} 3280 900 0 0 {name=l82 lab=db1}
C {lab_pin.sym} 3320 930 0 0 {name=l83 lab=pu1}
C {lab_pin.sym} 3320 900 0 0 {name=l84 lab=vdd}
T {2 fins: bit 1 weight, on at 1} 3340 940 0 0 0.15 0.15 {}
C {nfet.sym} 3520 900 0 0 {name=NNT1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3540 870 0 0 {name=l85 lab=pd1}
C {lab_pin.sym} 3500 900 0 0 {name=l86 lab=amp}
C {lab_pin.sym} 3540 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3540 900 0 0 {name=l88 lab=vss}
T {2 fins: bit 1 weight} 3560 940 0 0 0.15 0.15 {}
C {nfet.sym} 3740 900 0 0 {name=NNS1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3760 870 0 0 {name=l89 lab=swing}
C {lab_pin.sym} 3720 900 0 0 {name=l90 lab=db1}
C {lab_pin.sym} 3760 930 0 0 {name=l91 lab=pd1}
C {lab_pin.sym} 3760 900 0 0 {name=l92 lab=vss}
T {2 fins: bit 1 weight, on at 0} 3780 940 0 0 0.15 0.15 {}
C {pfet.sym} 3960 900 0 0 {name=NPT2 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 3980 870 0 0 {name=l93 lab=pu2}
C {lab_pin.sym} 3940 900 0 0 {name=l94 lab=amp}
C {lab_pin.sym} 3980 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 3980 900 0 0 {name=l96 lab=vdd}
T {4 fins: bit 2 weight} 4000 940 0 0 0.15 0.15 {}
C {pfet.sym} 4180 900 0 0 {name=NPS2 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 4200 870 0 0 {name=l97 lab=swing}
C {lab_pin.sym} 4160 900 0 0 {name=l98 lab=db2}
C {lab_pin.sym} 4200 930 0 0 {name=l99 lab=pu2}
C {lab_pin.sym} 4200 900 0 0 {name=l100 lab=vdd}
T {4 fins: bit 2 weight, on at 1} 4220 940 0 0 0.15 0.15 {}
C {nfet.sym} 4400 900 0 0 {name=NNT2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 4420 870 0 0 {name=l101 lab=pd2}
C {lab_pin.sym} 4380 900 0 0 {name=l102 lab=amp}
C {lab_pin.sym} 4420 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 4420 900 0 0 {name=l104 lab=vss}
T {4 fins: bit 2 weight} 4440 940 0 0 0.15 0.15 {}
C {nfet.sym} 4620 900 0 0 {name=NNS2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 4640 870 0 0 {name=l105 lab=swing}
C {lab_pin.sym} 4600 900 0 0 {name=l106 lab=db2}
C {lab_pin.sym} 4640 930 0 0 {name=l107 lab=pd2}
C {lab_pin.sym} 4640 900 0 0 {name=l108 lab=vss}
T {4 fins: bit 2 weight, on at 0} 4660 940 0 0 0.15 0.15 {}
C {pfet.sym} 4840 900 0 0 {name=NPT3 model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 4860 870 0 0 {name=l109 lab=pu3}
C {lab_pin.sym} 4820 900 0 0 {name=l110 lab=amp}
C {lab_pin.sym} 4860 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 4860 900 0 0 {name=l112 lab=vdd}
T {8 fins: bit 3 weight} 4880 940 0 0 0.15 0.15 {}
C {pfet.sym} 5060 900 0 0 {name=NPS3 model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 5080 870 0 0 {name=l113 lab=swing}
C {lab_pin.sym} 5040 900 0 0 {name=l114 lab=db3}
C {lab_pin.sym} 5080 930 0 0 {name=l115 lab=pu3}
C {lab_pin.sym} 5080 900 0 0 {name=l116 lab=vdd}
T {8 fins: bit 3 weight, on at 1} 5100 940 0 0 0.15 0.15 {}
C {nfet.sym} 5280 900 0 0 {name=NNT3 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 5300 870 0 0 {name=l117 lab=pd3}
C {lab_pin.sym} 5260 900 0 0 {name=l118 lab=amp}
C {lab_pin.sym} 5300 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 5300 900 0 0 {name=l120 lab=vss}
T {8 fins: bit 3 weight} 5320 940 0 0 0.15 0.15 {}
C {nfet.sym} 5500 900 0 0 {name=NNS3 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 5520 870 0 0 {name=l121 lab=swing}
C {lab_pin.sym} 5480 900 0 0 {name=l122 lab=db3}
C {lab_pin.sym} 5520 930 0 0 {name=l123 lab=pd3}
C {lab_pin.sym} 5520 900 0 0 {name=l124 lab=vss}
T {8 fins: bit 3 weight, on at 0} 5540 940 0 0 0.15 0.15 {}
T {---- output buffer ----} -60 1100 0 0 0.25 0.25 {}
C {pfet.sym} 0 1200 0 0 {name=NP3 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 1170 0 0 {name=l125 lab=ckb}
C {lab_pin.sym} -20 1200 0 0 {name=l126 lab=swing}
C {lab_pin.sym} 20 1230 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l128 lab=vdd}
T {4 fins: restores full swing} 40 1240 0 0 0.15 0.15 {}
C {nfet.sym} 220 1200 0 0 {name=NM3 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 240 1170 0 0 {name=l129 lab=ckb}
C {lab_pin.sym} 200 1200 0 0 {name=l130 lab=swing}
C {lab_pin.sym} 240 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 240 1200 0 0 {name=l132 lab=vss}
T {4 fins: restores full swing} 260 1240 0 0 0.15 0.15 {}
C {pfet.sym} 440 1200 0 0 {name=NP4 model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 460 1170 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 420 1200 0 0 {name=l134 lab=ckb}
C {lab_pin.sym} 460 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 460 1200 0 0 {name=l136 lab=vdd}
T {16 fins: drives 148 fins of stage 0, edges under 12 ps at ss} 480 1240 0 0 0.15 0.15 {}
C {nfet.sym} 660 1200 0 0 {name=NM4 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 680 1170 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 640 1200 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 680 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 680 1200 0 0 {name=l140 lab=vss}
T {16 fins: drives 148 fins of stage 0, edges under 12 ps at ss} 700 1240 0 0 0.15 0.15 {}
T {---- wire loads ----} -60 1400 0 0 0.25 0.25 {}
C {wire.sym} 0 1500 0 0 {name=CW1}
C {lab_pin.sym} 0 1480 0 0 {name=l141 lab=in}
C {wire.sym} 80 1500 0 0 {name=CW2}
C {lab_pin.sym} 80 1480 0 0 {name=l142 lab=rep}
C {wire.sym} 160 1500 0 0 {name=CW3}
C {lab_pin.sym} 160 1480 0 0 {name=l143 lab=amp}
C {wire.sym} 240 1500 0 0 {name=CW4}
C {lab_pin.sym} 240 1480 0 0 {name=l144 lab=swing}
C {wire.sym} 320 1500 0 0 {name=CW5}
C {lab_pin.sym} 320 1480 0 0 {name=l145 lab=ckb}
C {wire.sym} 400 1500 0 0 {name=CW6}
C {lab_pin.sym} 400 1480 0 0 {name=l146 lab=db0}
C {wire.sym} 480 1500 0 0 {name=CW7}
C {lab_pin.sym} 480 1480 0 0 {name=l147 lab=pu0}
C {wire.sym} 560 1500 0 0 {name=CW8}
C {lab_pin.sym} 560 1480 0 0 {name=l148 lab=pd0}
C {wire.sym} 640 1500 0 0 {name=CW9}
C {lab_pin.sym} 640 1480 0 0 {name=l149 lab=db1}
C {wire.sym} 720 1500 0 0 {name=CW10}
C {lab_pin.sym} 720 1480 0 0 {name=l150 lab=pu1}
C {wire.sym} 800 1500 0 0 {name=CW11}
C {lab_pin.sym} 800 1480 0 0 {name=l151 lab=pd1}
C {wire.sym} 880 1500 0 0 {name=CW12}
C {lab_pin.sym} 880 1480 0 0 {name=l152 lab=db2}
C {wire.sym} 0 1600 0 0 {name=CW13}
C {lab_pin.sym} 0 1580 0 0 {name=l153 lab=pu2}
C {wire.sym} 80 1600 0 0 {name=CW14}
C {lab_pin.sym} 80 1580 0 0 {name=l154 lab=pd2}
C {wire.sym} 160 1600 0 0 {name=CW15}
C {lab_pin.sym} 160 1580 0 0 {name=l155 lab=db3}
C {wire.sym} 240 1600 0 0 {name=CW16}
C {lab_pin.sym} 240 1580 0 0 {name=l156 lab=pu3}
C {wire.sym} 320 1600 0 0 {name=CW17}
C {lab_pin.sym} 320 1580 0 0 {name=l157 lab=pd3}
