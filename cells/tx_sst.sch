v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -530 900 -530 {}
T {tx_sst.sch    Pre-driver and source-series-terminated pad driver} -200 -520 0 0 0.4 0.4 {}
L 4 -200 -480 900 -480 {}
T {Ports} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -350 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -300 0 0 {name=p2 lab=idle}
C {iopin.sym} -200 -250 0 0 {name=p3 lab=pad}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -150 0 0 {name=p5 lab=vss}
T {Idle gate} -100 -100 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt L=20n nfin=12}
T {12 fins: series pull-up} 70 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nor_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=idle}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=NP2 model=pmos_lvt L=20n nfin=12}
T {12 fins: series pull-up} 70 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=pre1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=nor_stack}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=NM1 model=nmos_lvt L=20n nfin=6}
T {6 fins: balances pull-up} 70 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=pre1}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {nfet.sym} 0 600 0 0 {name=NM2 model=nmos_lvt L=20n nfin=2}
T {2 fins: static hold} 70 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=pre1}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=idle}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {Pre-driver} 300 -100 0 0 0.3 0.3 {}
C {pfet.sym} 400 0 0 0 {name=NP3 model=pmos_lvt L=20n nfin=24}
T {24 fins: fanout 3} 470 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=pre2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=pre1}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=NM3 model=nmos_lvt L=20n nfin=16}
T {16 fins: fanout 3} 470 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=pre2}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=pre1}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
C {pfet.sym} 400 400 0 0 {name=NP4 model=pmos_lvt L=20n nfin=72}
T {72 fins: skewed to square the pad} 470 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=drive_gate}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=pre2}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=NM4 model=nmos_lvt L=20n nfin=32}
T {32 fins: skewed to square the pad} 470 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l29 lab=drive_gate}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=pre2}
C {lab_pin.sym} 420 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=vss}
T {Output legs} 700 -100 0 0 0.3 0.3 {}
C {pfet.sym} 800 0 0 0 {name=NP5 model=pmos_lvt L=20n nfin=360}
T {360 fins: 20 ohm on} 870 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=leg_up}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=drive_gate}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {res.sym} 1100 0 0 0 {name=R1 m=1 value="'30*rspread'"}
T {30 ohm: completes 50 ohm} 1130 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l37 lab=leg_up}
C {lab_pin.sym} 1100 30 0 0 {name=l38 lab=pad}
C {nfet.sym} 800 200 0 0 {name=NM5 model=nmos_lvt L=20n nfin=330}
T {330 fins: 20 ohm at low level} 870 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l39 lab=leg_down}
C {lab_pin.sym} 780 200 0 0 {name=l40 lab=drive_gate}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=vss}
C {res.sym} 1100 200 0 0 {name=R2 m=1 value="'30*rspread'"}
T {30 ohm: completes 50 ohm} 1130 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 170 0 0 {name=l43 lab=pad}
C {lab_pin.sym} 1100 230 0 0 {name=l44 lab=leg_down}
T {Wire loads} 700 400 0 0 0.3 0.3 {}
C {wire.sym} 800 500 0 0 {name=CW1}
C {lab_pin.sym} 800 480 0 0 {name=l45 lab=nor_stack}
C {wire.sym} 900 500 0 0 {name=CW2}
C {lab_pin.sym} 900 480 0 0 {name=l46 lab=pre1}
C {wire.sym} 1000 500 0 0 {name=CW3}
C {lab_pin.sym} 1000 480 0 0 {name=l47 lab=pre2}
C {wire.sym} 1100 500 0 0 {name=CW4}
C {lab_pin.sym} 1100 480 0 0 {name=l48 lab=drive_gate}
C {wire.sym} 1200 500 0 0 {name=CW5}
C {lab_pin.sym} 1200 480 0 0 {name=l49 lab=leg_up}
C {wire.sym} 1300 500 0 0 {name=CW6}
C {lab_pin.sym} 1300 480 0 0 {name=l50 lab=leg_down}
