v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clk_rx    Replica-biased clock receiver with 6-bit duty trim
------------------------------------------------------------} -760 -560 0 0 0.3 0.3 {}
T {The pad is AC-coupled, and R1 holds the coupling node at the trip point of NPR and NMR, a copy
of the first stage, so the bias settles within the reset from power-up. The duty code moves
binary-weighted legs between the second stage's pull-up and pull-down: at code d the pull-up
holds NP2 and d leg units, the pull-down NM2 and 63 - d. The code acts on the second stage
and takes effect within a period. Each code inverter has half its leg's fins, because the
clock edges kick the switch gates through a weaker one and the large bits then come out
short, which turns the steps at the carries backward. rst_n is not used.} -760 -440 0 0 0.2 0.2 {}
C {ipin.sym} -760 0 0 0 {name=p1 lab=pad}
C {opin.sym} 2560 0 0 0 {name=p2 lab=ck}
C {capa.sym} -600 0 3 0 {name=C1 value="'100f*cspread'" m=1}
T {100 fF: corner far below 2 GHz} -660 40 0 0 0.15 0.15 {}
C {res.sym} -480 110 0 0 {name=R1 value="'5k*rspread'" m=1}
T {5k: bias settles in 6 ns} -600 150 0 0 0.15 0.15 {}
C {wire.sym} -520 20 0 0 {name=CW1}
C {lab_wire.sym} -440 0 0 0 {name=l1 lab=in}
C {pfet.sym} -360 240 2 1 {name=NPR model=pmos_lvt L=20n nfin=32}
C {lab_pin.sym} -340 240 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -340 210 0 0 {name=l3 lab=vdd}
T {32 fins: copy of NP1, its mismatch counts as NP1's} -315 248 0 0 0.15 0.15 {}
C {nfet.sym} -360 360 0 0 {name=NMR model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} -340 360 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -340 390 0 0 {name=l5 lab=vss}
T {32 fins: copy of NM1} -315 368 0 0 0.15 0.15 {}
C {wire.sym} -300 320 0 0 {name=CW2}
C {lab_wire.sym} -320 300 0 0 {name=l6 lab=rep}
C {pfet.sym} -360 -60 2 1 {name=NP1 model=pmos_lvt L=20n nfin=32}
C {lab_pin.sym} -340 -60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -340 -90 0 0 {name=l8 lab=vdd}
T {32 fins: threshold sigma 4.6 mV, 1/sqrt8 of 4 fins} -315 -52 0 0 0.15 0.15 {}
C {nfet.sym} -360 60 0 0 {name=NM1 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} -340 60 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -340 90 0 0 {name=l10 lab=vss}
T {32 fins: as NP1} -315 68 0 0 0.15 0.15 {}
C {wire.sym} -240 20 0 0 {name=CW3}
C {lab_wire.sym} -280 0 0 0 {name=l11 lab=amp}
C {pfet.sym} -120 -60 2 1 {name=NP2 model=pmos_lvt L=20n nfin=20}
C {lab_pin.sym} -100 -60 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -100 -90 0 0 {name=l13 lab=vdd}
T {20 fins: base pull-up, puts the lane's code near mid-scale} -75 -52 0 0 0.15 0.15 {}
C {nfet.sym} -120 60 0 0 {name=NM2 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} -100 60 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -100 90 0 0 {name=l15 lab=vss}
T {8 fins: base pull-down, as NP2} -75 68 0 0 0.15 0.15 {}
C {wire.sym} 0 20 0 0 {name=CW4}
C {lab_wire.sym} -40 0 0 0 {name=l16 lab=swing}
C {pfet.sym} 200 -150 2 1 {name=NPT0 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -150 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -180 0 0 {name=l18 lab=vdd}
T {2 fins: weight of bit 0} 245 -142 0 0 0.15 0.15 {}
C {pfet.sym} 200 -60 2 1 {name=NPS0 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -60 0 0 {name=l19 lab=vdd}
T {2 fins: on at 1} 245 -52 0 0 0.15 0.15 {}
C {nfet.sym} 200 60 0 0 {name=NNS0 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 60 0 0 {name=l20 lab=vss}
T {2 fins: on at 0} 245 68 0 0 0.15 0.15 {}
C {nfet.sym} 200 150 0 0 {name=NNT0 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 150 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 180 0 0 {name=l22 lab=vss}
T {2 fins: weight of bit 0} 245 158 0 0 0.15 0.15 {}
C {wire.sym} 260 -85 0 0 {name=CW7}
C {lab_wire.sym} 240 -105 0 0 {name=l23 lab=pu0}
C {lab_wire.sym} 240 105 0 0 {name=l24 lab=pd0}
C {wire.sym} 260 125 0 0 {name=CW8}
C {pfet.sym} 100 360 2 1 {name=NPB0 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 120 360 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 120 330 0 0 {name=l26 lab=vdd}
T {1 fin: half the leg, holds its gate} 145 368 0 0 0.15 0.15 {}
C {nfet.sym} 100 480 0 0 {name=NMB0 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 120 480 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 510 0 0 {name=l28 lab=vss}
T {1 fin: as NPB0} 145 488 0 0 0.15 0.15 {}
C {wire.sym} 160 320 0 0 {name=CW6}
C {lab_wire.sym} 160 380 0 0 {name=l29 lab=db0}
C {ipin.sym} 20 420 0 0 {name=p3 lab=duty0}
C {pfet.sym} 460 -150 2 1 {name=NPT1 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 480 -150 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 480 -180 0 0 {name=l31 lab=vdd}
T {4 fins: weight of bit 1} 505 -142 0 0 0.15 0.15 {}
C {pfet.sym} 460 -60 2 1 {name=NPS1 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 480 -60 0 0 {name=l32 lab=vdd}
T {4 fins: on at 1} 505 -52 0 0 0.15 0.15 {}
C {nfet.sym} 460 60 0 0 {name=NNS1 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 480 60 0 0 {name=l33 lab=vss}
T {4 fins: on at 0} 505 68 0 0 0.15 0.15 {}
C {nfet.sym} 460 150 0 0 {name=NNT1 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 480 150 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 480 180 0 0 {name=l35 lab=vss}
T {4 fins: weight of bit 1} 505 158 0 0 0.15 0.15 {}
C {wire.sym} 520 -85 0 0 {name=CW10}
C {lab_wire.sym} 500 -105 0 0 {name=l36 lab=pu1}
C {lab_wire.sym} 500 105 0 0 {name=l37 lab=pd1}
C {wire.sym} 520 125 0 0 {name=CW11}
C {pfet.sym} 360 360 2 1 {name=NPB1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 380 360 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 380 330 0 0 {name=l39 lab=vdd}
T {2 fins: half the leg, holds its gate} 405 368 0 0 0.15 0.15 {}
C {nfet.sym} 360 480 0 0 {name=NMB1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 380 480 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 380 510 0 0 {name=l41 lab=vss}
T {2 fins: as NPB1} 405 488 0 0 0.15 0.15 {}
C {wire.sym} 420 320 0 0 {name=CW9}
C {lab_wire.sym} 420 380 0 0 {name=l42 lab=db1}
C {ipin.sym} 280 420 0 0 {name=p4 lab=duty1}
C {pfet.sym} 720 -150 2 1 {name=NPT2 model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 740 -150 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 740 -180 0 0 {name=l44 lab=vdd}
T {8 fins: weight of bit 2} 765 -142 0 0 0.15 0.15 {}
C {pfet.sym} 720 -60 2 1 {name=NPS2 model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 740 -60 0 0 {name=l45 lab=vdd}
T {8 fins: on at 1} 765 -52 0 0 0.15 0.15 {}
C {nfet.sym} 720 60 0 0 {name=NNS2 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 740 60 0 0 {name=l46 lab=vss}
T {8 fins: on at 0} 765 68 0 0 0.15 0.15 {}
C {nfet.sym} 720 150 0 0 {name=NNT2 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 740 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 740 180 0 0 {name=l48 lab=vss}
T {8 fins: weight of bit 2} 765 158 0 0 0.15 0.15 {}
C {wire.sym} 780 -85 0 0 {name=CW13}
C {lab_wire.sym} 760 -105 0 0 {name=l49 lab=pu2}
C {lab_wire.sym} 760 105 0 0 {name=l50 lab=pd2}
C {wire.sym} 780 125 0 0 {name=CW14}
C {pfet.sym} 620 360 2 1 {name=NPB2 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 640 360 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 640 330 0 0 {name=l52 lab=vdd}
T {4 fins: half the leg, holds its gate} 665 368 0 0 0.15 0.15 {}
C {nfet.sym} 620 480 0 0 {name=NMB2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 640 480 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 640 510 0 0 {name=l54 lab=vss}
T {4 fins: as NPB2} 665 488 0 0 0.15 0.15 {}
C {wire.sym} 680 320 0 0 {name=CW12}
C {lab_wire.sym} 680 380 0 0 {name=l55 lab=db2}
C {ipin.sym} 540 420 0 0 {name=p5 lab=duty2}
C {pfet.sym} 980 -150 2 1 {name=NPT3 model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 1000 -150 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1000 -180 0 0 {name=l57 lab=vdd}
T {16 fins: weight of bit 3} 1025 -142 0 0 0.15 0.15 {}
C {pfet.sym} 980 -60 2 1 {name=NPS3 model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 1000 -60 0 0 {name=l58 lab=vdd}
T {16 fins: on at 1} 1025 -52 0 0 0.15 0.15 {}
C {nfet.sym} 980 60 0 0 {name=NNS3 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 1000 60 0 0 {name=l59 lab=vss}
T {16 fins: on at 0} 1025 68 0 0 0.15 0.15 {}
C {nfet.sym} 980 150 0 0 {name=NNT3 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 1000 150 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1000 180 0 0 {name=l61 lab=vss}
T {16 fins: weight of bit 3} 1025 158 0 0 0.15 0.15 {}
C {wire.sym} 1040 -85 0 0 {name=CW16}
C {lab_wire.sym} 1020 -105 0 0 {name=l62 lab=pu3}
C {lab_wire.sym} 1020 105 0 0 {name=l63 lab=pd3}
C {wire.sym} 1040 125 0 0 {name=CW17}
C {pfet.sym} 880 360 2 1 {name=NPB3 model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 900 360 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l65 lab=vdd}
T {8 fins: half the leg, holds its gate} 925 368 0 0 0.15 0.15 {}
C {nfet.sym} 880 480 0 0 {name=NMB3 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 900 480 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 900 510 0 0 {name=l67 lab=vss}
T {8 fins: as NPB3} 925 488 0 0 0.15 0.15 {}
C {wire.sym} 940 320 0 0 {name=CW15}
C {lab_wire.sym} 940 380 0 0 {name=l68 lab=db3}
C {ipin.sym} 800 420 0 0 {name=p6 lab=duty3}
C {pfet.sym} 1240 -150 2 1 {name=NPT4 model=pmos_lvt L=20n nfin=32}
C {lab_pin.sym} 1260 -150 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1260 -180 0 0 {name=l70 lab=vdd}
T {32 fins: weight of bit 4} 1285 -142 0 0 0.15 0.15 {}
C {pfet.sym} 1240 -60 2 1 {name=NPS4 model=pmos_lvt L=20n nfin=32}
C {lab_pin.sym} 1260 -60 0 0 {name=l71 lab=vdd}
T {32 fins: on at 1} 1285 -52 0 0 0.15 0.15 {}
C {nfet.sym} 1240 60 0 0 {name=NNS4 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 1260 60 0 0 {name=l72 lab=vss}
T {32 fins: on at 0} 1285 68 0 0 0.15 0.15 {}
C {nfet.sym} 1240 150 0 0 {name=NNT4 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 1260 150 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1260 180 0 0 {name=l74 lab=vss}
T {32 fins: weight of bit 4} 1285 158 0 0 0.15 0.15 {}
C {wire.sym} 1300 -85 0 0 {name=CW19}
C {lab_wire.sym} 1280 -105 0 0 {name=l75 lab=pu4}
C {lab_wire.sym} 1280 105 0 0 {name=l76 lab=pd4}
C {wire.sym} 1300 125 0 0 {name=CW20}
C {pfet.sym} 1140 360 2 1 {name=NPB4 model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 1160 360 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1160 330 0 0 {name=l78 lab=vdd}
T {16 fins: half the leg, holds its gate} 1185 368 0 0 0.15 0.15 {}
C {nfet.sym} 1140 480 0 0 {name=NMB4 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 1160 480 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1160 510 0 0 {name=l80 lab=vss}
T {16 fins: as NPB4} 1185 488 0 0 0.15 0.15 {}
C {wire.sym} 1200 320 0 0 {name=CW18}
C {lab_wire.sym} 1200 380 0 0 {name=l81 lab=db4}
C {ipin.sym} 1060 420 0 0 {name=p7 lab=duty4}
C {pfet.sym} 1500 -150 2 1 {name=NPT5 model=pmos_lvt L=20n nfin=64}
C {lab_pin.sym} 1520 -150 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1520 -180 0 0 {name=l83 lab=vdd}
T {64 fins: weight of bit 5} 1545 -142 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -60 2 1 {name=NPS5 model=pmos_lvt L=20n nfin=64}
C {lab_pin.sym} 1520 -60 0 0 {name=l84 lab=vdd}
T {64 fins: on at 1} 1545 -52 0 0 0.15 0.15 {}
C {nfet.sym} 1500 60 0 0 {name=NNS5 model=nmos_lvt L=20n nfin=64}
C {lab_pin.sym} 1520 60 0 0 {name=l85 lab=vss}
T {64 fins: on at 0} 1545 68 0 0 0.15 0.15 {}
C {nfet.sym} 1500 150 0 0 {name=NNT5 model=nmos_lvt L=20n nfin=64}
C {lab_pin.sym} 1520 150 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1520 180 0 0 {name=l87 lab=vss}
T {64 fins: weight of bit 5} 1545 158 0 0 0.15 0.15 {}
C {wire.sym} 1560 -85 0 0 {name=CW22}
C {lab_wire.sym} 1540 -105 0 0 {name=l88 lab=pu5}
C {lab_wire.sym} 1540 105 0 0 {name=l89 lab=pd5}
C {wire.sym} 1560 125 0 0 {name=CW23}
C {pfet.sym} 1400 360 2 1 {name=NPB5 model=pmos_lvt L=20n nfin=32}
C {lab_pin.sym} 1420 360 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l91 lab=vdd}
T {32 fins: half the leg, holds its gate} 1445 368 0 0 0.15 0.15 {}
C {nfet.sym} 1400 480 0 0 {name=NMB5 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 1420 480 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1420 510 0 0 {name=l93 lab=vss}
T {32 fins: as NPB5} 1445 488 0 0 0.15 0.15 {}
C {wire.sym} 1460 320 0 0 {name=CW21}
C {lab_wire.sym} 1460 380 0 0 {name=l94 lab=db5}
C {ipin.sym} 1320 420 0 0 {name=p8 lab=duty5}
C {pfet.sym} 1760 -60 2 1 {name=NP3 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1780 -60 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1780 -90 0 0 {name=l96 lab=vdd}
T {4 fins: restores full swing} 1805 -52 0 0 0.15 0.15 {}
C {nfet.sym} 1760 60 0 0 {name=NM3 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1780 60 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1780 90 0 0 {name=l98 lab=vss}
T {4 fins: restores full swing} 1805 68 0 0 0.15 0.15 {}
C {wire.sym} 1880 20 0 0 {name=CW5}
C {lab_wire.sym} 1840 0 0 0 {name=l99 lab=ckb}
C {pfet.sym} 2120 -60 2 1 {name=NP4 model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 2140 -60 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2140 -90 0 0 {name=l101 lab=vdd}
T {16 fins: drives 148 fins of stage 0} 2165 -52 0 0 0.15 0.15 {}
C {nfet.sym} 2120 60 0 0 {name=NM4 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 2140 60 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2140 90 0 0 {name=l103 lab=vss}
T {16 fins: edges under 12 ps at ss} 2165 68 0 0 0.15 0.15 {}
C {ipin.sym} -760 560 0 0 {name=p9 lab=rst_n}
C {iopin.sym} -760 620 0 0 {name=p10 lab=vdd}
C {iopin.sym} -760 660 0 0 {name=p11 lab=vss}
N -760 0 -630 0 {}
N -570 0 -520 0 {}
N -520 0 -480 0 {}
N -480 0 -380 0 {}
N -480 0 -480 80 {}
N -480 140 -480 300 {}
N -480 300 -380 300 {}
N -340 270 -340 300 {}
N -340 300 -340 330 {}
N -380 240 -380 300 {}
N -380 300 -380 360 {}
N -380 300 -340 300 {}
N -340 300 -300 300 {}
N -340 -30 -340 0 {}
N -340 0 -340 30 {}
N -380 -60 -380 0 {}
N -380 0 -380 60 {}
N -340 0 -240 0 {}
N -240 0 -140 0 {}
N -100 -30 -100 0 {}
N -100 0 -100 30 {}
N -140 -60 -140 0 {}
N -140 0 -140 60 {}
N -140 -60 -140 -220 {}
N -140 60 -140 220 {}
N -100 0 0 0 {}
N 0 0 40 0 {}
N 220 -120 220 -105 {}
N 220 -105 220 -90 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 90 220 105 {}
N 220 105 220 120 {}
N 220 -105 260 -105 {}
N 220 105 260 105 {}
N -140 -220 180 -220 {}
N 180 -220 180 -150 {}
N -140 220 180 220 {}
N 180 220 180 150 {}
N 40 0 220 0 {}
N 120 390 120 420 {}
N 120 420 120 450 {}
N 80 360 80 420 {}
N 80 420 80 480 {}
N 120 420 160 420 {}
N 160 420 160 300 {}
N 160 300 160 60 {}
N 160 60 160 -60 {}
N 160 60 180 60 {}
N 160 -60 180 -60 {}
N 20 420 80 420 {}
N 480 -120 480 -105 {}
N 480 -105 480 -90 {}
N 480 -30 480 0 {}
N 480 0 480 30 {}
N 480 90 480 105 {}
N 480 105 480 120 {}
N 480 -105 520 -105 {}
N 480 105 520 105 {}
N 180 -220 440 -220 {}
N 440 -220 440 -150 {}
N 180 220 440 220 {}
N 440 220 440 150 {}
N 220 0 480 0 {}
N 380 390 380 420 {}
N 380 420 380 450 {}
N 340 360 340 420 {}
N 340 420 340 480 {}
N 380 420 420 420 {}
N 420 420 420 300 {}
N 420 300 420 60 {}
N 420 60 420 -60 {}
N 420 60 440 60 {}
N 420 -60 440 -60 {}
N 280 420 340 420 {}
N 740 -120 740 -105 {}
N 740 -105 740 -90 {}
N 740 -30 740 0 {}
N 740 0 740 30 {}
N 740 90 740 105 {}
N 740 105 740 120 {}
N 740 -105 780 -105 {}
N 740 105 780 105 {}
N 440 -220 700 -220 {}
N 700 -220 700 -150 {}
N 440 220 700 220 {}
N 700 220 700 150 {}
N 480 0 740 0 {}
N 640 390 640 420 {}
N 640 420 640 450 {}
N 600 360 600 420 {}
N 600 420 600 480 {}
N 640 420 680 420 {}
N 680 420 680 300 {}
N 680 300 680 60 {}
N 680 60 680 -60 {}
N 680 60 700 60 {}
N 680 -60 700 -60 {}
N 540 420 600 420 {}
N 1000 -120 1000 -105 {}
N 1000 -105 1000 -90 {}
N 1000 -30 1000 0 {}
N 1000 0 1000 30 {}
N 1000 90 1000 105 {}
N 1000 105 1000 120 {}
N 1000 -105 1040 -105 {}
N 1000 105 1040 105 {}
N 700 -220 960 -220 {}
N 960 -220 960 -150 {}
N 700 220 960 220 {}
N 960 220 960 150 {}
N 740 0 1000 0 {}
N 900 390 900 420 {}
N 900 420 900 450 {}
N 860 360 860 420 {}
N 860 420 860 480 {}
N 900 420 940 420 {}
N 940 420 940 300 {}
N 940 300 940 60 {}
N 940 60 940 -60 {}
N 940 60 960 60 {}
N 940 -60 960 -60 {}
N 800 420 860 420 {}
N 1260 -120 1260 -105 {}
N 1260 -105 1260 -90 {}
N 1260 -30 1260 0 {}
N 1260 0 1260 30 {}
N 1260 90 1260 105 {}
N 1260 105 1260 120 {}
N 1260 -105 1300 -105 {}
N 1260 105 1300 105 {}
N 960 -220 1220 -220 {}
N 1220 -220 1220 -150 {}
N 960 220 1220 220 {}
N 1220 220 1220 150 {}
N 1000 0 1260 0 {}
N 1160 390 1160 420 {}
N 1160 420 1160 450 {}
N 1120 360 1120 420 {}
N 1120 420 1120 480 {}
N 1160 420 1200 420 {}
N 1200 420 1200 300 {}
N 1200 300 1200 60 {}
N 1200 60 1200 -60 {}
N 1200 60 1220 60 {}
N 1200 -60 1220 -60 {}
N 1060 420 1120 420 {}
N 1520 -120 1520 -105 {}
N 1520 -105 1520 -90 {}
N 1520 -30 1520 0 {}
N 1520 0 1520 30 {}
N 1520 90 1520 105 {}
N 1520 105 1520 120 {}
N 1520 -105 1560 -105 {}
N 1520 105 1560 105 {}
N 1220 -220 1480 -220 {}
N 1480 -220 1480 -150 {}
N 1220 220 1480 220 {}
N 1480 220 1480 150 {}
N 1260 0 1520 0 {}
N 1420 390 1420 420 {}
N 1420 420 1420 450 {}
N 1380 360 1380 420 {}
N 1380 420 1380 480 {}
N 1420 420 1460 420 {}
N 1460 420 1460 300 {}
N 1460 300 1460 60 {}
N 1460 60 1460 -60 {}
N 1460 60 1480 60 {}
N 1460 -60 1480 -60 {}
N 1320 420 1380 420 {}
N 1520 0 1740 0 {}
N 1780 -30 1780 0 {}
N 1780 0 1780 30 {}
N 1740 -60 1740 0 {}
N 1740 0 1740 60 {}
N 1780 0 1880 0 {}
N 1880 0 2100 0 {}
N 2140 -30 2140 0 {}
N 2140 0 2140 30 {}
N 2100 -60 2100 0 {}
N 2100 0 2100 60 {}
N 2140 0 2560 0 {}
