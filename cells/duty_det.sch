v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
duty_det    Integrate-and-dump duty detector of tap t4
------------------------------------------------------------
Drawing written by cells/gen/duty_det.py.
The sink integrates from the first rise of t4 after dump falls and the source from the fall
after it, each for 16 whole periods. Both then see the same ramp in either half period, and
the decision does not depend on the phase of t4. Outside its window each current is split
evenly over x and y, which keeps its cascode node charged. The comparator fires after the
source window closes, up to 1.5 periods after clk rises.} -420 -300 0 0 0.3 0.3 {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=t4}
C {ipin.sym} -420 -160 0 0 {name=p2 lab=dump}
C {ipin.sym} -420 -120 0 0 {name=p3 lab=clk}
C {opin.sym} -420 -80 0 0 {name=p4 lab=dup}
C {iopin.sym} -420 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -420 0 0 0 {name=p6 lab=vss}
T {---- tap buffer and matched complement ----} -60 200 0 0 0.25 0.25 {}
C {pfet.sym} 0 300 0 0 {name=NPI model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=t4}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
T {1 fin: tap load limit} 40 340 0 0 0.15 0.15 {}
C {nfet.sym} 220 300 0 0 {name=NNI model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 270 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 200 300 0 0 {name=l6 lab=t4}
C {lab_pin.sym} 240 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 300 0 0 {name=l8 lab=vss}
T {1 fin: tap load limit} 260 340 0 0 0.15 0.15 {}
C {pfet.sym} 440 300 0 0 {name=NPB model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 460 270 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 420 300 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 460 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l12 lab=vdd}
T {3 fins: drives both steering drivers} 480 340 0 0 0.15 0.15 {}
C {nfet.sym} 660 300 0 0 {name=NNB model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 680 270 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 640 300 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 680 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l16 lab=vss}
T {3 fins: drives both steering drivers} 700 340 0 0 0.15 0.15 {}
C {pfet.sym} 880 300 0 0 {name=NPA model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 900 270 0 0 {name=l17 lab=pa}
C {lab_pin.sym} 860 300 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 900 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 900 300 0 0 {name=l20 lab=vdd}
T {3 fins: early rise of pa, trims the duty seen by the bridge} 920 340 0 0 0.15 0.15 {}
C {nfet.sym} 1100 300 0 0 {name=NNA model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 270 0 0 {name=l21 lab=pa}
C {lab_pin.sym} 1080 300 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1120 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l24 lab=vss}
T {2 fins: drives the ta inverter} 1140 340 0 0 0.15 0.15 {}
C {pfet.sym} 1320 300 0 0 {name=NPG model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1340 270 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1300 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1340 330 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1340 300 0 0 {name=l28 lab=vdd}
T {1 fin: delays pb to match pa} 1360 340 0 0 0.15 0.15 {}
C {nfet.sym} 1540 300 0 0 {name=NNG model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1560 270 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 1520 300 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1560 330 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 1560 300 0 0 {name=l32 lab=vss}
T {1 fin: delays pb to match pa} 1580 340 0 0 0.15 0.15 {}
C {pfet.sym} 1760 300 0 0 {name=NPTA model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1780 270 0 0 {name=l33 lab=ta}
C {lab_pin.sym} 1740 300 0 0 {name=l34 lab=pa}
C {lab_pin.sym} 1780 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l36 lab=vdd}
T {4 fins: drives 8 fins of steering, same as tb} 1800 340 0 0 0.15 0.15 {}
C {nfet.sym} 1980 300 0 0 {name=NNTA model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 2000 270 0 0 {name=l37 lab=ta}
C {lab_pin.sym} 1960 300 0 0 {name=l38 lab=pa}
C {lab_pin.sym} 2000 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2000 300 0 0 {name=l40 lab=vss}
T {4 fins: drives 8 fins of steering, same as tb} 2020 340 0 0 0.15 0.15 {}
C {pfet.sym} 2200 300 0 0 {name=NPTB model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 2220 270 0 0 {name=l41 lab=tb}
C {lab_pin.sym} 2180 300 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 2220 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l44 lab=vdd}
T {4 fins: drives 8 fins of steering, same as ta} 2240 340 0 0 0.15 0.15 {}
C {nfet.sym} 2420 300 0 0 {name=NNTB model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 2440 270 0 0 {name=l45 lab=tb}
C {lab_pin.sym} 2400 300 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 2440 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2440 300 0 0 {name=l48 lab=vss}
T {4 fins: drives 8 fins of steering, same as ta} 2460 340 0 0 0.15 0.15 {}
C {pfet.sym} 2640 300 0 0 {name=NPK model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2660 270 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 2620 300 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 2660 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2660 300 0 0 {name=l52 lab=vdd}
T {2 fins: inverse clock of both flops} 2680 340 0 0 0.15 0.15 {}
C {nfet.sym} 2860 300 0 0 {name=NNK model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2880 270 0 0 {name=l53 lab=n3}
C {lab_pin.sym} 2840 300 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 2880 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2880 300 0 0 {name=l56 lab=vss}
T {2 fins: inverse clock of both flops} 2900 340 0 0 0.15 0.15 {}
T {---- window flops on t4 ----} -60 500 0 0 0.25 0.25 {}
C {pfet.sym} 0 600 0 0 {name=NPF1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=fa}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=dmb5}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
T {1 fin: master} 40 640 0 0 0.15 0.15 {}
C {pfet.sym} 220 600 0 0 {name=NPF2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 570 0 0 {name=l61 lab=fm}
C {lab_pin.sym} 200 600 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 240 630 0 0 {name=l63 lab=fa}
C {lab_pin.sym} 240 600 0 0 {name=l64 lab=vdd}
T {1 fin: master} 260 640 0 0 0.15 0.15 {}
C {nfet.sym} 440 600 0 0 {name=NNF2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 460 570 0 0 {name=l65 lab=fm}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=n3}
C {lab_pin.sym} 460 630 0 0 {name=l67 lab=fb}
C {lab_pin.sym} 460 600 0 0 {name=l68 lab=vss}
T {1 fin: master} 480 640 0 0 0.15 0.15 {}
C {nfet.sym} 660 600 0 0 {name=NNF1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 680 570 0 0 {name=l69 lab=fb}
C {lab_pin.sym} 640 600 0 0 {name=l70 lab=dmb5}
C {lab_pin.sym} 680 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l72 lab=vss}
T {1 fin: master} 700 640 0 0 0.15 0.15 {}
C {pfet.sym} 880 600 0 0 {name=NPF3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 900 570 0 0 {name=l73 lab=fc}
C {lab_pin.sym} 860 600 0 0 {name=l74 lab=fm}
C {lab_pin.sym} 900 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 900 600 0 0 {name=l76 lab=vdd}
T {2 fins: drives the sink enable} 920 640 0 0 0.15 0.15 {}
C {pfet.sym} 1100 600 0 0 {name=NPF4 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 570 0 0 {name=l77 lab=e1}
C {lab_pin.sym} 1080 600 0 0 {name=l78 lab=n3}
C {lab_pin.sym} 1120 630 0 0 {name=l79 lab=fc}
C {lab_pin.sym} 1120 600 0 0 {name=l80 lab=vdd}
T {2 fins: drives the sink enable} 1140 640 0 0 0.15 0.15 {}
C {nfet.sym} 1320 600 0 0 {name=NNF4 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1340 570 0 0 {name=l81 lab=e1}
C {lab_pin.sym} 1300 600 0 0 {name=l82 lab=n2}
C {lab_pin.sym} 1340 630 0 0 {name=l83 lab=fd}
C {lab_pin.sym} 1340 600 0 0 {name=l84 lab=vss}
T {2 fins: drives the sink enable} 1360 640 0 0 0.15 0.15 {}
C {nfet.sym} 1540 600 0 0 {name=NNF3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1560 570 0 0 {name=l85 lab=fd}
C {lab_pin.sym} 1520 600 0 0 {name=l86 lab=fm}
C {lab_pin.sym} 1560 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1560 600 0 0 {name=l88 lab=vss}
T {2 fins: drives the sink enable} 1580 640 0 0 0.15 0.15 {}
C {pfet.sym} 1760 600 0 0 {name=NPW1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1780 570 0 0 {name=l89 lab=wa}
C {lab_pin.sym} 1740 600 0 0 {name=l90 lab=e1b}
C {lab_pin.sym} 1780 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l92 lab=vdd}
T {1 fin: master} 1800 640 0 0 0.15 0.15 {}
C {pfet.sym} 1980 600 0 0 {name=NPW2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2000 570 0 0 {name=l93 lab=wm}
C {lab_pin.sym} 1960 600 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 2000 630 0 0 {name=l95 lab=wa}
C {lab_pin.sym} 2000 600 0 0 {name=l96 lab=vdd}
T {1 fin: master} 2020 640 0 0 0.15 0.15 {}
C {nfet.sym} 2200 600 0 0 {name=NNW2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2220 570 0 0 {name=l97 lab=wm}
C {lab_pin.sym} 2180 600 0 0 {name=l98 lab=n2}
C {lab_pin.sym} 2220 630 0 0 {name=l99 lab=wb}
C {lab_pin.sym} 2220 600 0 0 {name=l100 lab=vss}
T {1 fin: master} 2240 640 0 0 0.15 0.15 {}
C {nfet.sym} 2420 600 0 0 {name=NNW1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2440 570 0 0 {name=l101 lab=wb}
C {lab_pin.sym} 2400 600 0 0 {name=l102 lab=e1b}
C {lab_pin.sym} 2440 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2440 600 0 0 {name=l104 lab=vss}
T {1 fin: master} 2460 640 0 0 0.15 0.15 {}
C {pfet.sym} 2640 600 0 0 {name=NPW3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2660 570 0 0 {name=l105 lab=wc}
C {lab_pin.sym} 2620 600 0 0 {name=l106 lab=wm}
C {lab_pin.sym} 2660 630 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2660 600 0 0 {name=l108 lab=vdd}
T {2 fins: drives the source enable} 2680 640 0 0 0.15 0.15 {}
C {pfet.sym} 2860 600 0 0 {name=NPW4 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2880 570 0 0 {name=l109 lab=e2b}
C {lab_pin.sym} 2840 600 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 2880 630 0 0 {name=l111 lab=wc}
C {lab_pin.sym} 2880 600 0 0 {name=l112 lab=vdd}
T {2 fins: drives the source enable} 2900 640 0 0 0.15 0.15 {}
C {nfet.sym} 3080 600 0 0 {name=NNW4 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3100 570 0 0 {name=l113 lab=e2b}
C {lab_pin.sym} 3060 600 0 0 {name=l114 lab=n3}
C {lab_pin.sym} 3100 630 0 0 {name=l115 lab=wd}
C {lab_pin.sym} 3100 600 0 0 {name=l116 lab=vss}
T {2 fins: drives the source enable} 3120 640 0 0 0.15 0.15 {}
C {nfet.sym} 3300 600 0 0 {name=NNW3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3320 570 0 0 {name=l117 lab=wd}
C {lab_pin.sym} 3280 600 0 0 {name=l118 lab=wm}
C {lab_pin.sym} 3320 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3320 600 0 0 {name=l120 lab=vss}
T {2 fins: drives the source enable} 3340 640 0 0 0.15 0.15 {}
T {---- bias ----} -60 800 0 0 0.25 0.25 {}
C {res.sym} 0 900 0 0 {name=RB value="'9k*rspread'" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l122 lab=ncas}
T {9k: about 28 uA at tt} 20 940 0 0 0.15 0.15 {}
C {res.sym} 220 900 0 0 {name=RC value="'3.5k*rspread'" m=1}
C {lab_pin.sym} 220 870 0 0 {name=l123 lab=ncas}
C {lab_pin.sym} 220 930 0 0 {name=l124 lab=nbias}
T {3.5k: NNC drain 0.1 V above its saturation} 240 940 0 0 0.15 0.15 {}
C {nfet.sym} 440 900 0 0 {name=NNR model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 460 870 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} 420 900 0 0 {name=l126 lab=nbias}
C {lab_pin.sym} 460 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 460 900 0 0 {name=l128 lab=vss}
T {4 fins: mirror of NNC} 480 940 0 0 0.15 0.15 {}
C {nfet.sym} 660 900 0 0 {name=NNM model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 680 870 0 0 {name=l129 lab=pcas}
C {lab_pin.sym} 640 900 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 680 930 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 680 900 0 0 {name=l132 lab=vss}
T {4 fins: copy of the sink current} 700 940 0 0 0.15 0.15 {}
C {res.sym} 880 900 0 0 {name=RD value="'6k*rspread'" m=1}
C {lab_pin.sym} 880 870 0 0 {name=l133 lab=pdio}
C {lab_pin.sym} 880 930 0 0 {name=l134 lab=pcas}
T {6k: NPC drain 0.15 V below vdd minus saturation} 900 940 0 0 0.15 0.15 {}
C {pfet.sym} 1100 900 0 0 {name=NPD model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 1120 870 0 0 {name=l135 lab=pdio}
C {lab_pin.sym} 1080 900 0 0 {name=l136 lab=pdio}
C {lab_pin.sym} 1120 930 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1120 900 0 0 {name=l138 lab=vdd}
T {16 fins: copy of NPC} 1140 940 0 0 0.15 0.15 {}
C {capa.sym} 1320 900 0 0 {name=CN value="'10f*cspread'" m=1}
C {lab_pin.sym} 1320 870 0 0 {name=l139 lab=ncas}
C {lab_pin.sym} 1320 930 0 0 {name=l140 lab=vss}
T {10 fF: steadies the cascode gate} 1340 940 0 0 0.15 0.15 {}
C {capa.sym} 1540 900 0 0 {name=CP value="'10f*cspread'" m=1}
C {lab_pin.sym} 1540 870 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1540 930 0 0 {name=l142 lab=pcas}
T {10 fF: steadies the cascode gate} 1560 940 0 0 0.15 0.15 {}
T {---- H-bridge integrator ----} -60 1100 0 0 0.25 0.25 {}
C {capa.sym} 0 1200 0 0 {name=CX value="'80f*cspread'" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l143 lab=x}
C {lab_pin.sym} 0 1230 0 0 {name=l144 lab=vss}
T {80 fF: swamps the steering node charge} 20 1240 0 0 0.15 0.15 {}
C {capa.sym} 220 1200 0 0 {name=CY value="'80f*cspread'" m=1}
C {lab_pin.sym} 220 1170 0 0 {name=l145 lab=y}
C {lab_pin.sym} 220 1230 0 0 {name=l146 lab=vss}
T {80 fF: swamps the steering node charge} 240 1240 0 0 0.15 0.15 {}
C {nfet.sym} 440 1200 0 0 {name=NNC model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 460 1170 0 0 {name=l147 lab=sn}
C {lab_pin.sym} 420 1200 0 0 {name=l148 lab=nbias}
C {lab_pin.sym} 460 1230 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 460 1200 0 0 {name=l150 lab=vss}
T {4 fins: sink current} 480 1240 0 0 0.15 0.15 {}
C {nfet.sym} 660 1200 0 0 {name=NNCS model=nmos_lvt L=20n nfin=12}
C {lab_pin.sym} 680 1170 0 0 {name=l151 lab=sk}
C {lab_pin.sym} 640 1200 0 0 {name=l152 lab=ncas}
C {lab_pin.sym} 680 1230 0 0 {name=l153 lab=sn}
C {lab_pin.sym} 680 1200 0 0 {name=l154 lab=vss}
T {12 fins: cascode, keeps the integrator from leaking} 700 1240 0 0 0.15 0.15 {}
C {nfet.sym} 880 1200 0 0 {name=NNE model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 900 1170 0 0 {name=l155 lab=st}
C {lab_pin.sym} 860 1200 0 0 {name=l156 lab=e1}
C {lab_pin.sym} 900 1230 0 0 {name=l157 lab=sk}
C {lab_pin.sym} 900 1200 0 0 {name=l158 lab=vss}
T {4 fins: sink window} 920 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1100 1200 0 0 {name=NNUX model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 1170 0 0 {name=l159 lab=x}
C {lab_pin.sym} 1080 1200 0 0 {name=l160 lab=e1b}
C {lab_pin.sym} 1120 1230 0 0 {name=l161 lab=sk}
C {lab_pin.sym} 1120 1200 0 0 {name=l162 lab=vss}
T {2 fins: outside the window half the sink on x} 1140 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1320 1200 0 0 {name=NNUY model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1340 1170 0 0 {name=l163 lab=y}
C {lab_pin.sym} 1300 1200 0 0 {name=l164 lab=e1b}
C {lab_pin.sym} 1340 1230 0 0 {name=l165 lab=sk}
C {lab_pin.sym} 1340 1200 0 0 {name=l166 lab=vss}
T {2 fins: outside the window half the sink on y} 1360 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1540 1200 0 0 {name=NNSA model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1560 1170 0 0 {name=l167 lab=y}
C {lab_pin.sym} 1520 1200 0 0 {name=l168 lab=ta}
C {lab_pin.sym} 1560 1230 0 0 {name=l169 lab=st}
C {lab_pin.sym} 1560 1200 0 0 {name=l170 lab=vss}
T {4 fins: sinks y while t4 is high} 1580 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1760 1200 0 0 {name=NNSB model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1780 1170 0 0 {name=l171 lab=x}
C {lab_pin.sym} 1740 1200 0 0 {name=l172 lab=tb}
C {lab_pin.sym} 1780 1230 0 0 {name=l173 lab=st}
C {lab_pin.sym} 1780 1200 0 0 {name=l174 lab=vss}
T {4 fins: sinks x while t4 is low} 1800 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1980 1200 0 0 {name=NPC model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 2000 1170 0 0 {name=l175 lab=sp}
C {lab_pin.sym} 1960 1200 0 0 {name=l176 lab=pcg}
C {lab_pin.sym} 2000 1230 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2000 1200 0 0 {name=l178 lab=vdd}
T {16 fins: source current, gate held} 2020 1240 0 0 0.15 0.15 {}
C {pfet.sym} 2200 1200 0 0 {name=NPCS model=pmos_lvt L=20n nfin=12}
C {lab_pin.sym} 2220 1170 0 0 {name=l179 lab=pk}
C {lab_pin.sym} 2180 1200 0 0 {name=l180 lab=pcas}
C {lab_pin.sym} 2220 1230 0 0 {name=l181 lab=sp}
C {lab_pin.sym} 2220 1200 0 0 {name=l182 lab=vdd}
T {12 fins: cascode, keeps the integrator from leaking} 2240 1240 0 0 0.15 0.15 {}
C {pfet.sym} 2420 1200 0 0 {name=NPE model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 2440 1170 0 0 {name=l183 lab=pt}
C {lab_pin.sym} 2400 1200 0 0 {name=l184 lab=e2b}
C {lab_pin.sym} 2440 1230 0 0 {name=l185 lab=pk}
C {lab_pin.sym} 2440 1200 0 0 {name=l186 lab=vdd}
T {4 fins: source window} 2460 1240 0 0 0.15 0.15 {}
C {pfet.sym} 2640 1200 0 0 {name=NPUX model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2660 1170 0 0 {name=l187 lab=x}
C {lab_pin.sym} 2620 1200 0 0 {name=l188 lab=e2}
C {lab_pin.sym} 2660 1230 0 0 {name=l189 lab=pk}
C {lab_pin.sym} 2660 1200 0 0 {name=l190 lab=vdd}
T {2 fins: outside the window half the source on x} 2680 1240 0 0 0.15 0.15 {}
C {pfet.sym} 2860 1200 0 0 {name=NPUY model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2880 1170 0 0 {name=l191 lab=y}
C {lab_pin.sym} 2840 1200 0 0 {name=l192 lab=e2}
C {lab_pin.sym} 2880 1230 0 0 {name=l193 lab=pk}
C {lab_pin.sym} 2880 1200 0 0 {name=l194 lab=vdd}
T {2 fins: outside the window half the source on y} 2900 1240 0 0 0.15 0.15 {}
C {pfet.sym} 3080 1200 0 0 {name=NPSB model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 3100 1170 0 0 {name=l195 lab=x}
C {lab_pin.sym} 3060 1200 0 0 {name=l196 lab=tb}
C {lab_pin.sym} 3100 1230 0 0 {name=l197 lab=pt}
C {lab_pin.sym} 3100 1200 0 0 {name=l198 lab=vdd}
T {4 fins: feeds x while t4 is high} 3120 1240 0 0 0.15 0.15 {}
C {pfet.sym} 3300 1200 0 0 {name=NPSA model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 3320 1170 0 0 {name=l199 lab=y}
C {lab_pin.sym} 3280 1200 0 0 {name=l200 lab=ta}
C {lab_pin.sym} 3320 1230 0 0 {name=l201 lab=pt}
C {lab_pin.sym} 3320 1200 0 0 {name=l202 lab=vdd}
T {4 fins: feeds y while t4 is low} 3340 1240 0 0 0.15 0.15 {}
C {capa.sym} 3520 1200 0 0 {name=CH value="'20f*cspread'" m=1}
C {lab_pin.sym} 3520 1170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3520 1230 0 0 {name=l204 lab=pcg}
T {20 fF: holds the source gate} 3540 1240 0 0 0.15 0.15 {}
T {---- reset: source matched to sink, x and y equalised ----} -60 1400 0 0 0.25 0.25 {}
C {pfet.sym} 0 1500 0 0 {name=NPZ model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l205 lab=pcg}
C {lab_pin.sym} -20 1500 0 0 {name=l206 lab=rstb}
C {lab_pin.sym} 20 1530 0 0 {name=l207 lab=x}
C {lab_pin.sym} 20 1500 0 0 {name=l208 lab=vdd}
T {1 fin: closes the source loop in reset} 40 1540 0 0 0.15 0.15 {}
C {nfet.sym} 220 1500 0 0 {name=NNZ model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 1470 0 0 {name=l209 lab=pcg}
C {lab_pin.sym} 200 1500 0 0 {name=l210 lab=rst}
C {lab_pin.sym} 240 1530 0 0 {name=l211 lab=x}
C {lab_pin.sym} 240 1500 0 0 {name=l212 lab=vss}
T {1 fin: closes the source loop in reset} 260 1540 0 0 0.15 0.15 {}
C {pfet.sym} 440 1500 0 0 {name=NPQ model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 460 1470 0 0 {name=l213 lab=x}
C {lab_pin.sym} 420 1500 0 0 {name=l214 lab=shb}
C {lab_pin.sym} 460 1530 0 0 {name=l215 lab=y}
C {lab_pin.sym} 460 1500 0 0 {name=l216 lab=vdd}
T {2 fins: equalises x and y until the sink starts} 480 1540 0 0 0.15 0.15 {}
C {nfet.sym} 660 1500 0 0 {name=NNQ model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 680 1470 0 0 {name=l217 lab=x}
C {lab_pin.sym} 640 1500 0 0 {name=l218 lab=sh}
C {lab_pin.sym} 680 1530 0 0 {name=l219 lab=y}
C {lab_pin.sym} 680 1500 0 0 {name=l220 lab=vss}
T {2 fins: equalises x and y until the sink starts} 700 1540 0 0 0.15 0.15 {}
T {---- reset timing ----} -60 1700 0 0 0.25 0.25 {}
C {pfet.sym} 0 1800 0 0 {name=NPD1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l221 lab=dmb1}
C {lab_pin.sym} -20 1800 0 0 {name=l222 lab=dump}
C {lab_pin.sym} 20 1830 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l224 lab=vdd}
T {1 fin: dump delay} 40 1840 0 0 0.15 0.15 {}
C {nfet.sym} 220 1800 0 0 {name=NND1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 1770 0 0 {name=l225 lab=dmb1}
C {lab_pin.sym} 200 1800 0 0 {name=l226 lab=dump}
C {lab_pin.sym} 240 1830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 240 1800 0 0 {name=l228 lab=vss}
T {1 fin: dump delay} 260 1840 0 0 0.15 0.15 {}
C {pfet.sym} 440 1800 0 0 {name=NPD2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 460 1770 0 0 {name=l229 lab=dm2}
C {lab_pin.sym} 420 1800 0 0 {name=l230 lab=dmb1}
C {lab_pin.sym} 460 1830 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 460 1800 0 0 {name=l232 lab=vdd}
T {1 fin: dump delay} 480 1840 0 0 0.15 0.15 {}
C {nfet.sym} 660 1800 0 0 {name=NND2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 680 1770 0 0 {name=l233 lab=dm2}
C {lab_pin.sym} 640 1800 0 0 {name=l234 lab=dmb1}
C {lab_pin.sym} 680 1830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 680 1800 0 0 {name=l236 lab=vss}
T {1 fin: dump delay} 700 1840 0 0 0.15 0.15 {}
C {pfet.sym} 880 1800 0 0 {name=NPD3 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 900 1770 0 0 {name=l237 lab=dmb3}
C {lab_pin.sym} 860 1800 0 0 {name=l238 lab=dm2}
C {lab_pin.sym} 900 1830 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 900 1800 0 0 {name=l240 lab=vdd}
T {1 fin: flop sees dump after reset ends} 920 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1100 1800 0 0 {name=NND3 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 1770 0 0 {name=l241 lab=dmb3}
C {lab_pin.sym} 1080 1800 0 0 {name=l242 lab=dm2}
C {lab_pin.sym} 1120 1830 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1120 1800 0 0 {name=l244 lab=vss}
T {1 fin: flop sees dump after reset ends} 1140 1840 0 0 0.15 0.15 {}
C {pfet.sym} 1320 1800 0 0 {name=NPD4 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1340 1770 0 0 {name=l245 lab=dm4}
C {lab_pin.sym} 1300 1800 0 0 {name=l246 lab=dmb3}
C {lab_pin.sym} 1340 1830 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1340 1800 0 0 {name=l248 lab=vdd}
T {1 fin: flop sees dump after reset ends} 1360 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1540 1800 0 0 {name=NND4 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1560 1770 0 0 {name=l249 lab=dm4}
C {lab_pin.sym} 1520 1800 0 0 {name=l250 lab=dmb3}
C {lab_pin.sym} 1560 1830 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1560 1800 0 0 {name=l252 lab=vss}
T {1 fin: flop sees dump after reset ends} 1580 1840 0 0 0.15 0.15 {}
C {pfet.sym} 1760 1800 0 0 {name=NPD5 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1780 1770 0 0 {name=l253 lab=dmb5}
C {lab_pin.sym} 1740 1800 0 0 {name=l254 lab=dm4}
C {lab_pin.sym} 1780 1830 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l256 lab=vdd}
T {1 fin: flop sees dump after reset ends} 1800 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1980 1800 0 0 {name=NND5 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l257 lab=dmb5}
C {lab_pin.sym} 1960 1800 0 0 {name=l258 lab=dm4}
C {lab_pin.sym} 2000 1830 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 2000 1800 0 0 {name=l260 lab=vss}
T {1 fin: flop sees dump after reset ends} 2020 1840 0 0 0.15 0.15 {}
C {pfet.sym} 2200 1800 0 0 {name=NPCB model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2220 1770 0 0 {name=l261 lab=clkb}
C {lab_pin.sym} 2180 1800 0 0 {name=l262 lab=clk}
C {lab_pin.sym} 2220 1830 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2220 1800 0 0 {name=l264 lab=vdd}
T {1 fin: static control} 2240 1840 0 0 0.15 0.15 {}
C {nfet.sym} 2420 1800 0 0 {name=NNCB model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2440 1770 0 0 {name=l265 lab=clkb}
C {lab_pin.sym} 2400 1800 0 0 {name=l266 lab=clk}
C {lab_pin.sym} 2440 1830 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2440 1800 0 0 {name=l268 lab=vss}
T {1 fin: static control} 2460 1840 0 0 0.15 0.15 {}
C {pfet.sym} 2640 1800 0 0 {name=NPR1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2660 1770 0 0 {name=l269 lab=rstb}
C {lab_pin.sym} 2620 1800 0 0 {name=l270 lab=dm2}
C {lab_pin.sym} 2660 1830 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 2660 1800 0 0 {name=l272 lab=vdd}
T {1 fin: no reset while clk is high} 2680 1840 0 0 0.15 0.15 {}
C {pfet.sym} 2860 1800 0 0 {name=NPR2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2880 1770 0 0 {name=l273 lab=rstb}
C {lab_pin.sym} 2840 1800 0 0 {name=l274 lab=clkb}
C {lab_pin.sym} 2880 1830 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2880 1800 0 0 {name=l276 lab=vdd}
T {1 fin: no reset while clk is high} 2900 1840 0 0 0.15 0.15 {}
C {nfet.sym} 3080 1800 0 0 {name=NNR1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3100 1770 0 0 {name=l277 lab=rstb}
C {lab_pin.sym} 3060 1800 0 0 {name=l278 lab=dm2}
C {lab_pin.sym} 3100 1830 0 0 {name=l279 lab=r1}
C {lab_pin.sym} 3100 1800 0 0 {name=l280 lab=vss}
T {2 fins: two in series} 3120 1840 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1800 0 0 {name=NNR2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3320 1770 0 0 {name=l281 lab=r1}
C {lab_pin.sym} 3280 1800 0 0 {name=l282 lab=clkb}
C {lab_pin.sym} 3320 1830 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 3320 1800 0 0 {name=l284 lab=vss}
T {2 fins: two in series} 3340 1840 0 0 0.15 0.15 {}
C {pfet.sym} 3520 1800 0 0 {name=NPR4 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3540 1770 0 0 {name=l285 lab=rst}
C {lab_pin.sym} 3500 1800 0 0 {name=l286 lab=rstb}
C {lab_pin.sym} 3540 1830 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 3540 1800 0 0 {name=l288 lab=vdd}
T {2 fins: opens the source loop first} 3560 1840 0 0 0.15 0.15 {}
C {nfet.sym} 3740 1800 0 0 {name=NNR4 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3760 1770 0 0 {name=l289 lab=rst}
C {lab_pin.sym} 3720 1800 0 0 {name=l290 lab=rstb}
C {lab_pin.sym} 3760 1830 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 3760 1800 0 0 {name=l292 lab=vss}
T {2 fins: opens the source loop first} 3780 1840 0 0 0.15 0.15 {}
C {nfet.sym} 3960 1800 0 0 {name=NNH model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 3980 1770 0 0 {name=l293 lab=e1}
C {lab_pin.sym} 3940 1800 0 0 {name=l294 lab=rst}
C {lab_pin.sym} 3980 1830 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 3980 1800 0 0 {name=l296 lab=vss}
T {1 fin: defines the flops in reset} 4000 1840 0 0 0.15 0.15 {}
C {pfet.sym} 4180 1800 0 0 {name=NPH model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 4200 1770 0 0 {name=l297 lab=e2b}
C {lab_pin.sym} 4160 1800 0 0 {name=l298 lab=rstb}
C {lab_pin.sym} 4200 1830 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 4200 1800 0 0 {name=l300 lab=vdd}
T {1 fin: defines the flops in reset} 4220 1840 0 0 0.15 0.15 {}
T {---- path select and equaliser timing ----} -60 2000 0 0 0.25 0.25 {}
C {pfet.sym} 0 2100 0 0 {name=NPE1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 2070 0 0 {name=l301 lab=e1b}
C {lab_pin.sym} -20 2100 0 0 {name=l302 lab=e1}
C {lab_pin.sym} 20 2130 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l304 lab=vdd}
T {2 fins: sink path outside the window} 40 2140 0 0 0.15 0.15 {}
C {nfet.sym} 220 2100 0 0 {name=NNE1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 240 2070 0 0 {name=l305 lab=e1b}
C {lab_pin.sym} 200 2100 0 0 {name=l306 lab=e1}
C {lab_pin.sym} 240 2130 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 240 2100 0 0 {name=l308 lab=vss}
T {2 fins: sink path outside the window} 260 2140 0 0 0.15 0.15 {}
C {pfet.sym} 440 2100 0 0 {name=NPE3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 460 2070 0 0 {name=l309 lab=e2}
C {lab_pin.sym} 420 2100 0 0 {name=l310 lab=e2b}
C {lab_pin.sym} 460 2130 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 460 2100 0 0 {name=l312 lab=vdd}
T {2 fins: source path outside the window} 480 2140 0 0 0.15 0.15 {}
C {nfet.sym} 660 2100 0 0 {name=NNE3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 680 2070 0 0 {name=l313 lab=e2}
C {lab_pin.sym} 640 2100 0 0 {name=l314 lab=e2b}
C {lab_pin.sym} 680 2130 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 680 2100 0 0 {name=l316 lab=vss}
T {2 fins: source path outside the window} 700 2140 0 0 0.15 0.15 {}
C {pfet.sym} 880 2100 0 0 {name=NPH1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 900 2070 0 0 {name=l317 lab=h1}
C {lab_pin.sym} 860 2100 0 0 {name=l318 lab=fm}
C {lab_pin.sym} 900 2130 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 900 2100 0 0 {name=l320 lab=vdd}
T {1 fin: equaliser opens when the flop arms} 920 2140 0 0 0.15 0.15 {}
C {pfet.sym} 1100 2100 0 0 {name=NPH2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 2070 0 0 {name=l321 lab=h1}
C {lab_pin.sym} 1080 2100 0 0 {name=l322 lab=dmb5}
C {lab_pin.sym} 1120 2130 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1120 2100 0 0 {name=l324 lab=vdd}
T {1 fin: equaliser opens when the flop arms} 1140 2140 0 0 0.15 0.15 {}
C {pfet.sym} 1320 2100 0 0 {name=NPH3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1340 2070 0 0 {name=l325 lab=shb}
C {lab_pin.sym} 1300 2100 0 0 {name=l326 lab=rst}
C {lab_pin.sym} 1340 2130 0 0 {name=l327 lab=h1}
C {lab_pin.sym} 1340 2100 0 0 {name=l328 lab=vdd}
T {2 fins: or in reset} 1360 2140 0 0 0.15 0.15 {}
C {nfet.sym} 1540 2100 0 0 {name=NNH1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1560 2070 0 0 {name=l329 lab=shb}
C {lab_pin.sym} 1520 2100 0 0 {name=l330 lab=fm}
C {lab_pin.sym} 1560 2130 0 0 {name=l331 lab=h2}
C {lab_pin.sym} 1560 2100 0 0 {name=l332 lab=vss}
T {2 fins: two in series} 1580 2140 0 0 0.15 0.15 {}
C {nfet.sym} 1760 2100 0 0 {name=NNH2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1780 2070 0 0 {name=l333 lab=h2}
C {lab_pin.sym} 1740 2100 0 0 {name=l334 lab=dmb5}
C {lab_pin.sym} 1780 2130 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1780 2100 0 0 {name=l336 lab=vss}
T {2 fins: two in series} 1800 2140 0 0 0.15 0.15 {}
C {nfet.sym} 1980 2100 0 0 {name=NNH3 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l337 lab=shb}
C {lab_pin.sym} 1960 2100 0 0 {name=l338 lab=rst}
C {lab_pin.sym} 2000 2130 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2000 2100 0 0 {name=l340 lab=vss}
T {1 fin: or in reset} 2020 2140 0 0 0.15 0.15 {}
C {pfet.sym} 2200 2100 0 0 {name=NPE2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2220 2070 0 0 {name=l341 lab=sh}
C {lab_pin.sym} 2180 2100 0 0 {name=l342 lab=shb}
C {lab_pin.sym} 2220 2130 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 2220 2100 0 0 {name=l344 lab=vdd}
T {2 fins: drives the equaliser} 2240 2140 0 0 0.15 0.15 {}
C {nfet.sym} 2420 2100 0 0 {name=NNE2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2440 2070 0 0 {name=l345 lab=sh}
C {lab_pin.sym} 2400 2100 0 0 {name=l346 lab=shb}
C {lab_pin.sym} 2440 2130 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 2440 2100 0 0 {name=l348 lab=vss}
T {2 fins: drives the equaliser} 2460 2140 0 0 0.15 0.15 {}
T {---- comparator clock after the window ----} -60 2300 0 0 0.25 0.25 {}
C {pfet.sym} 0 2400 0 0 {name=NPN1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l349 lab=cka}
C {lab_pin.sym} -20 2400 0 0 {name=l350 lab=clk}
C {lab_pin.sym} 20 2430 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l352 lab=vdd}
T {2 fins: drives 12 fins} 40 2440 0 0 0.15 0.15 {}
C {pfet.sym} 220 2400 0 0 {name=NPN2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 240 2370 0 0 {name=l353 lab=cka}
C {lab_pin.sym} 200 2400 0 0 {name=l354 lab=e2b}
C {lab_pin.sym} 240 2430 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 240 2400 0 0 {name=l356 lab=vdd}
T {2 fins: drives 12 fins} 260 2440 0 0 0.15 0.15 {}
C {nfet.sym} 440 2400 0 0 {name=NNN1 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 460 2370 0 0 {name=l357 lab=cka}
C {lab_pin.sym} 420 2400 0 0 {name=l358 lab=clk}
C {lab_pin.sym} 460 2430 0 0 {name=l359 lab=k1}
C {lab_pin.sym} 460 2400 0 0 {name=l360 lab=vss}
T {4 fins: two in series} 480 2440 0 0 0.15 0.15 {}
C {nfet.sym} 660 2400 0 0 {name=NNN2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 680 2370 0 0 {name=l361 lab=k1}
C {lab_pin.sym} 640 2400 0 0 {name=l362 lab=e2b}
C {lab_pin.sym} 680 2430 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 680 2400 0 0 {name=l364 lab=vss}
T {4 fins: two in series} 700 2440 0 0 0.15 0.15 {}
C {pfet.sym} 880 2400 0 0 {name=NPK4 model=pmos_lvt L=20n nfin=6}
C {lab_pin.sym} 900 2370 0 0 {name=l365 lab=ckc}
C {lab_pin.sym} 860 2400 0 0 {name=l366 lab=cka}
C {lab_pin.sym} 900 2430 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 900 2400 0 0 {name=l368 lab=vdd}
T {6 fins: drives the comparator tail} 920 2440 0 0 0.15 0.15 {}
C {nfet.sym} 1100 2400 0 0 {name=NNK4 model=nmos_lvt L=20n nfin=6}
C {lab_pin.sym} 1120 2370 0 0 {name=l369 lab=ckc}
C {lab_pin.sym} 1080 2400 0 0 {name=l370 lab=cka}
C {lab_pin.sym} 1120 2430 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1120 2400 0 0 {name=l372 lab=vss}
T {6 fins: drives the comparator tail} 1140 2440 0 0 0.15 0.15 {}
T {---- comparator ----} -60 2600 0 0 0.25 0.25 {}
C {nfet.sym} 0 2700 0 0 {name=NNT model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 20 2670 0 0 {name=l373 lab=ct}
C {lab_pin.sym} -20 2700 0 0 {name=l374 lab=ckc}
C {lab_pin.sym} 20 2730 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l376 lab=vss}
T {16 fins: tail} 40 2740 0 0 0.15 0.15 {}
C {nfet.sym} 220 2700 0 0 {name=NNIP model=nmos_lvt L=20n nfin=48}
C {lab_pin.sym} 240 2670 0 0 {name=l377 lab=dp}
C {lab_pin.sym} 200 2700 0 0 {name=l378 lab=y}
C {lab_pin.sym} 240 2730 0 0 {name=l379 lab=ct}
C {lab_pin.sym} 240 2700 0 0 {name=l380 lab=vss}
T {48 fins: offset 3 sigma 16 mV} 260 2740 0 0 0.15 0.15 {}
C {nfet.sym} 440 2700 0 0 {name=NNIN model=nmos_lvt L=20n nfin=48}
C {lab_pin.sym} 460 2670 0 0 {name=l381 lab=dn}
C {lab_pin.sym} 420 2700 0 0 {name=l382 lab=x}
C {lab_pin.sym} 460 2730 0 0 {name=l383 lab=ct}
C {lab_pin.sym} 460 2700 0 0 {name=l384 lab=vss}
T {48 fins: offset 3 sigma 16 mV} 480 2740 0 0 0.15 0.15 {}
C {nfet.sym} 660 2700 0 0 {name=NNLP model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 680 2670 0 0 {name=l385 lab=outp}
C {lab_pin.sym} 640 2700 0 0 {name=l386 lab=outn}
C {lab_pin.sym} 680 2730 0 0 {name=l387 lab=dp}
C {lab_pin.sym} 680 2700 0 0 {name=l388 lab=vss}
T {8 fins: latch, offset under that of the inputs} 700 2740 0 0 0.15 0.15 {}
C {nfet.sym} 880 2700 0 0 {name=NNLN model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 900 2670 0 0 {name=l389 lab=outn}
C {lab_pin.sym} 860 2700 0 0 {name=l390 lab=outp}
C {lab_pin.sym} 900 2730 0 0 {name=l391 lab=dn}
C {lab_pin.sym} 900 2700 0 0 {name=l392 lab=vss}
T {8 fins: latch, offset under that of the inputs} 920 2740 0 0 0.15 0.15 {}
C {pfet.sym} 1100 2700 0 0 {name=NPLP model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 1120 2670 0 0 {name=l393 lab=outp}
C {lab_pin.sym} 1080 2700 0 0 {name=l394 lab=outn}
C {lab_pin.sym} 1120 2730 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 1120 2700 0 0 {name=l396 lab=vdd}
T {8 fins: latch, offset under that of the inputs} 1140 2740 0 0 0.15 0.15 {}
C {pfet.sym} 1320 2700 0 0 {name=NPLN model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 1340 2670 0 0 {name=l397 lab=outn}
C {lab_pin.sym} 1300 2700 0 0 {name=l398 lab=outp}
C {lab_pin.sym} 1340 2730 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 1340 2700 0 0 {name=l400 lab=vdd}
T {8 fins: latch, offset under that of the inputs} 1360 2740 0 0 0.15 0.15 {}
C {pfet.sym} 1540 2700 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1560 2670 0 0 {name=l401 lab=outp}
C {lab_pin.sym} 1520 2700 0 0 {name=l402 lab=ckc}
C {lab_pin.sym} 1560 2730 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1560 2700 0 0 {name=l404 lab=vdd}
T {2 fins: precharge} 1580 2740 0 0 0.15 0.15 {}
C {pfet.sym} 1760 2700 0 0 {name=NPC2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1780 2670 0 0 {name=l405 lab=outn}
C {lab_pin.sym} 1740 2700 0 0 {name=l406 lab=ckc}
C {lab_pin.sym} 1780 2730 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1780 2700 0 0 {name=l408 lab=vdd}
T {2 fins: precharge} 1800 2740 0 0 0.15 0.15 {}
C {pfet.sym} 1980 2700 0 0 {name=NPC3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2000 2670 0 0 {name=l409 lab=dp}
C {lab_pin.sym} 1960 2700 0 0 {name=l410 lab=ckc}
C {lab_pin.sym} 2000 2730 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 2000 2700 0 0 {name=l412 lab=vdd}
T {2 fins: precharge} 2020 2740 0 0 0.15 0.15 {}
C {pfet.sym} 2200 2700 0 0 {name=NPC4 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2220 2670 0 0 {name=l413 lab=dn}
C {lab_pin.sym} 2180 2700 0 0 {name=l414 lab=ckc}
C {lab_pin.sym} 2220 2730 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 2220 2700 0 0 {name=l416 lab=vdd}
T {2 fins: precharge} 2240 2740 0 0 0.15 0.15 {}
T {---- hold latch ----} -60 2900 0 0 0.25 0.25 {}
C {pfet.sym} 0 3000 0 0 {name=NPS1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l417 lab=dup}
C {lab_pin.sym} -20 3000 0 0 {name=l418 lab=outp}
C {lab_pin.sym} 20 3030 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 20 3000 0 0 {name=l420 lab=vdd}
T {1 fin: static hold} 40 3040 0 0 0.15 0.15 {}
C {pfet.sym} 220 3000 0 0 {name=NPS2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 2970 0 0 {name=l421 lab=dup}
C {lab_pin.sym} 200 3000 0 0 {name=l422 lab=dupb}
C {lab_pin.sym} 240 3030 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 240 3000 0 0 {name=l424 lab=vdd}
T {1 fin: static hold} 260 3040 0 0 0.15 0.15 {}
C {nfet.sym} 440 3000 0 0 {name=NMS1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 460 2970 0 0 {name=l425 lab=dup}
C {lab_pin.sym} 420 3000 0 0 {name=l426 lab=outp}
C {lab_pin.sym} 460 3030 0 0 {name=l427 lab=s1}
C {lab_pin.sym} 460 3000 0 0 {name=l428 lab=vss}
T {1 fin: static hold} 480 3040 0 0 0.15 0.15 {}
C {nfet.sym} 660 3000 0 0 {name=NMS2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 680 2970 0 0 {name=l429 lab=s1}
C {lab_pin.sym} 640 3000 0 0 {name=l430 lab=dupb}
C {lab_pin.sym} 680 3030 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 680 3000 0 0 {name=l432 lab=vss}
T {1 fin: static hold} 700 3040 0 0 0.15 0.15 {}
C {pfet.sym} 880 3000 0 0 {name=NPS3 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 900 2970 0 0 {name=l433 lab=dupb}
C {lab_pin.sym} 860 3000 0 0 {name=l434 lab=outn}
C {lab_pin.sym} 900 3030 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 900 3000 0 0 {name=l436 lab=vdd}
T {1 fin: static hold} 920 3040 0 0 0.15 0.15 {}
C {pfet.sym} 1100 3000 0 0 {name=NPS4 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 2970 0 0 {name=l437 lab=dupb}
C {lab_pin.sym} 1080 3000 0 0 {name=l438 lab=dup}
C {lab_pin.sym} 1120 3030 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 1120 3000 0 0 {name=l440 lab=vdd}
T {1 fin: static hold} 1140 3040 0 0 0.15 0.15 {}
C {nfet.sym} 1320 3000 0 0 {name=NMS3 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1340 2970 0 0 {name=l441 lab=dupb}
C {lab_pin.sym} 1300 3000 0 0 {name=l442 lab=outn}
C {lab_pin.sym} 1340 3030 0 0 {name=l443 lab=s2}
C {lab_pin.sym} 1340 3000 0 0 {name=l444 lab=vss}
T {1 fin: static hold} 1360 3040 0 0 0.15 0.15 {}
C {nfet.sym} 1540 3000 0 0 {name=NMS4 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1560 2970 0 0 {name=l445 lab=s2}
C {lab_pin.sym} 1520 3000 0 0 {name=l446 lab=dup}
C {lab_pin.sym} 1560 3030 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 1560 3000 0 0 {name=l448 lab=vss}
T {1 fin: static hold} 1580 3040 0 0 0.15 0.15 {}
T {---- wire loads ----} -60 3200 0 0 0.25 0.25 {}
C {wire.sym} 0 3300 0 0 {name=CW1}
C {lab_pin.sym} 0 3280 0 0 {name=l449 lab=n1}
C {wire.sym} 80 3300 0 0 {name=CW2}
C {lab_pin.sym} 80 3280 0 0 {name=l450 lab=n2}
C {wire.sym} 160 3300 0 0 {name=CW3}
C {lab_pin.sym} 160 3280 0 0 {name=l451 lab=n3}
C {wire.sym} 240 3300 0 0 {name=CW4}
C {lab_pin.sym} 240 3280 0 0 {name=l452 lab=pa}
C {wire.sym} 320 3300 0 0 {name=CW5}
C {lab_pin.sym} 320 3280 0 0 {name=l453 lab=pb}
C {wire.sym} 400 3300 0 0 {name=CW6}
C {lab_pin.sym} 400 3280 0 0 {name=l454 lab=ta}
C {wire.sym} 480 3300 0 0 {name=CW7}
C {lab_pin.sym} 480 3280 0 0 {name=l455 lab=tb}
C {wire.sym} 560 3300 0 0 {name=CW8}
C {lab_pin.sym} 560 3280 0 0 {name=l456 lab=fa}
C {wire.sym} 640 3300 0 0 {name=CW9}
C {lab_pin.sym} 640 3280 0 0 {name=l457 lab=fm}
C {wire.sym} 720 3300 0 0 {name=CW10}
C {lab_pin.sym} 720 3280 0 0 {name=l458 lab=fb}
C {wire.sym} 800 3300 0 0 {name=CW11}
C {lab_pin.sym} 800 3280 0 0 {name=l459 lab=fc}
C {wire.sym} 880 3300 0 0 {name=CW12}
C {lab_pin.sym} 880 3280 0 0 {name=l460 lab=fd}
C {wire.sym} 0 3400 0 0 {name=CW13}
C {lab_pin.sym} 0 3380 0 0 {name=l461 lab=wa}
C {wire.sym} 80 3400 0 0 {name=CW14}
C {lab_pin.sym} 80 3380 0 0 {name=l462 lab=wm}
C {wire.sym} 160 3400 0 0 {name=CW15}
C {lab_pin.sym} 160 3380 0 0 {name=l463 lab=wb}
C {wire.sym} 240 3400 0 0 {name=CW16}
C {lab_pin.sym} 240 3380 0 0 {name=l464 lab=wc}
C {wire.sym} 320 3400 0 0 {name=CW17}
C {lab_pin.sym} 320 3380 0 0 {name=l465 lab=wd}
C {wire.sym} 400 3400 0 0 {name=CW18}
C {lab_pin.sym} 400 3380 0 0 {name=l466 lab=e1}
C {wire.sym} 480 3400 0 0 {name=CW19}
C {lab_pin.sym} 480 3380 0 0 {name=l467 lab=e2b}
C {wire.sym} 560 3400 0 0 {name=CW20}
C {lab_pin.sym} 560 3380 0 0 {name=l468 lab=x}
C {wire.sym} 640 3400 0 0 {name=CW21}
C {lab_pin.sym} 640 3380 0 0 {name=l469 lab=y}
C {wire.sym} 720 3400 0 0 {name=CW22}
C {lab_pin.sym} 720 3380 0 0 {name=l470 lab=nbias}
C {wire.sym} 800 3400 0 0 {name=CW23}
C {lab_pin.sym} 800 3380 0 0 {name=l471 lab=ncas}
C {wire.sym} 880 3400 0 0 {name=CW24}
C {lab_pin.sym} 880 3380 0 0 {name=l472 lab=pcas}
C {wire.sym} 0 3500 0 0 {name=CW25}
C {lab_pin.sym} 0 3480 0 0 {name=l473 lab=pdio}
C {wire.sym} 80 3500 0 0 {name=CW26}
C {lab_pin.sym} 80 3480 0 0 {name=l474 lab=sn}
C {wire.sym} 160 3500 0 0 {name=CW27}
C {lab_pin.sym} 160 3480 0 0 {name=l475 lab=sk}
C {wire.sym} 240 3500 0 0 {name=CW28}
C {lab_pin.sym} 240 3480 0 0 {name=l476 lab=st}
C {wire.sym} 320 3500 0 0 {name=CW29}
C {lab_pin.sym} 320 3480 0 0 {name=l477 lab=sp}
C {wire.sym} 400 3500 0 0 {name=CW30}
C {lab_pin.sym} 400 3480 0 0 {name=l478 lab=pk}
C {wire.sym} 480 3500 0 0 {name=CW31}
C {lab_pin.sym} 480 3480 0 0 {name=l479 lab=pt}
C {wire.sym} 560 3500 0 0 {name=CW32}
C {lab_pin.sym} 560 3480 0 0 {name=l480 lab=pcg}
C {wire.sym} 640 3500 0 0 {name=CW33}
C {lab_pin.sym} 640 3480 0 0 {name=l481 lab=dmb1}
C {wire.sym} 720 3500 0 0 {name=CW34}
C {lab_pin.sym} 720 3480 0 0 {name=l482 lab=dm2}
C {wire.sym} 800 3500 0 0 {name=CW35}
C {lab_pin.sym} 800 3480 0 0 {name=l483 lab=dmb3}
C {wire.sym} 880 3500 0 0 {name=CW36}
C {lab_pin.sym} 880 3480 0 0 {name=l484 lab=dm4}
C {wire.sym} 0 3600 0 0 {name=CW37}
C {lab_pin.sym} 0 3580 0 0 {name=l485 lab=dmb5}
C {wire.sym} 80 3600 0 0 {name=CW38}
C {lab_pin.sym} 80 3580 0 0 {name=l486 lab=clkb}
C {wire.sym} 160 3600 0 0 {name=CW39}
C {lab_pin.sym} 160 3580 0 0 {name=l487 lab=rstb}
C {wire.sym} 240 3600 0 0 {name=CW40}
C {lab_pin.sym} 240 3580 0 0 {name=l488 lab=r1}
C {wire.sym} 320 3600 0 0 {name=CW41}
C {lab_pin.sym} 320 3580 0 0 {name=l489 lab=rst}
C {wire.sym} 400 3600 0 0 {name=CW42}
C {lab_pin.sym} 400 3580 0 0 {name=l490 lab=e1b}
C {wire.sym} 480 3600 0 0 {name=CW43}
C {lab_pin.sym} 480 3580 0 0 {name=l491 lab=e2}
C {wire.sym} 560 3600 0 0 {name=CW44}
C {lab_pin.sym} 560 3580 0 0 {name=l492 lab=h1}
C {wire.sym} 640 3600 0 0 {name=CW45}
C {lab_pin.sym} 640 3580 0 0 {name=l493 lab=shb}
C {wire.sym} 720 3600 0 0 {name=CW46}
C {lab_pin.sym} 720 3580 0 0 {name=l494 lab=h2}
C {wire.sym} 800 3600 0 0 {name=CW47}
C {lab_pin.sym} 800 3580 0 0 {name=l495 lab=sh}
C {wire.sym} 880 3600 0 0 {name=CW48}
C {lab_pin.sym} 880 3580 0 0 {name=l496 lab=cka}
C {wire.sym} 0 3700 0 0 {name=CW49}
C {lab_pin.sym} 0 3680 0 0 {name=l497 lab=k1}
C {wire.sym} 80 3700 0 0 {name=CW50}
C {lab_pin.sym} 80 3680 0 0 {name=l498 lab=ckc}
C {wire.sym} 160 3700 0 0 {name=CW51}
C {lab_pin.sym} 160 3680 0 0 {name=l499 lab=ct}
C {wire.sym} 240 3700 0 0 {name=CW52}
C {lab_pin.sym} 240 3680 0 0 {name=l500 lab=dp}
C {wire.sym} 320 3700 0 0 {name=CW53}
C {lab_pin.sym} 320 3680 0 0 {name=l501 lab=dn}
C {wire.sym} 400 3700 0 0 {name=CW54}
C {lab_pin.sym} 400 3680 0 0 {name=l502 lab=outp}
C {wire.sym} 480 3700 0 0 {name=CW55}
C {lab_pin.sym} 480 3680 0 0 {name=l503 lab=outn}
C {wire.sym} 560 3700 0 0 {name=CW56}
C {lab_pin.sym} 560 3680 0 0 {name=l504 lab=dupb}
C {wire.sym} 640 3700 0 0 {name=CW57}
C {lab_pin.sym} 640 3680 0 0 {name=l505 lab=s1}
C {wire.sym} 720 3700 0 0 {name=CW58}
C {lab_pin.sym} 720 3680 0 0 {name=l506 lab=s2}
C {wire.sym} 800 3700 0 0 {name=CW59}
C {lab_pin.sym} 800 3680 0 0 {name=l507 lab=dup}
