v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -540 1500 -540 {}
T {tx_sst.sch    Pre-driver and source-series-terminated pad driver} -200 -520 0 0 0.4 0.4 {}
L 4 -200 -460 1500 -460 {}
T {Ports} -200 -420 0 0 0.3 0.3 {}
L 4 -200 -385 300 -385 {}
C {ipin.sym} -200 -350 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -300 0 0 {name=p2 lab=idle}
C {iopin.sym} -200 -250 0 0 {name=p3 lab=pad}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -150 0 0 {name=p5 lab=vss}
T {Idle gate} -100 -130 0 0 0.3 0.3 {}
L 4 -100 -95 250 -95 {}
C {pfet.sym} 0 0 2 1 {name=NP1 model=pmos_lvt L=20n nfin=12}
T {12 fins: series pull-up} 45 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {pfet.sym} 0 90 2 1 {name=NP2 model=pmos_lvt L=20n nfin=12}
T {12 fins: series pull-up} 45 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
C {nfet.sym} 0 180 0 0 {name=NM1 model=nmos_lvt L=20n nfin=6}
T {6 fins: balances pull-up} 45 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=vss}
C {nfet.sym} 200 180 0 0 {name=NM2 model=nmos_lvt L=20n nfin=2}
T {2 fins: static hold} 245 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 180 0 1 {name=l4 lab=vss}
N 20 30 20 60 {}
N 20 120 20 150 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l6 lab=vss}
N 20 135 220 135 {}
N 220 135 220 150 {}
C {lab_pin.sym} 220 210 0 1 {name=l7 lab=vss}
N -60 90 -20 90 {}
N -60 90 -60 180 {}
N -60 180 -20 180 {}
N -100 135 -60 135 {}
C {lab_pin.sym} -100 135 0 0 {name=l8 lab=in}
N -20 0 -50 0 {}
C {lab_pin.sym} -50 0 0 0 {name=l9 lab=idle}
N 180 180 150 180 {}
C {lab_pin.sym} 150 180 0 0 {name=l10 lab=idle}
T {Pre-driver} 350 -130 0 0 0.3 0.3 {}
L 4 350 -95 850 -95 {}
C {pfet.sym} 500 90 2 1 {name=NP3 model=pmos_lvt L=20n nfin=24}
T {24 fins: fanout 3} 545 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 90 0 1 {name=l11 lab=vdd}
C {nfet.sym} 500 180 0 0 {name=NM3 model=nmos_lvt L=20n nfin=16}
T {16 fins: fanout 3} 545 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 180 0 1 {name=l12 lab=vss}
N 520 120 520 150 {}
C {lab_pin.sym} 520 60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 520 210 0 1 {name=l14 lab=vss}
N 440 90 480 90 {}
N 440 90 440 180 {}
N 440 180 480 180 {}
C {pfet.sym} 750 90 2 1 {name=NP4 model=pmos_lvt L=20n nfin=72}
T {72 fins: skewed to square the pad} 795 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 90 0 1 {name=l15 lab=vdd}
C {nfet.sym} 750 180 0 0 {name=NM4 model=nmos_lvt L=20n nfin=32}
T {32 fins: skewed to square the pad} 795 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 180 0 1 {name=l16 lab=vss}
N 770 120 770 150 {}
C {lab_pin.sym} 770 60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 770 210 0 1 {name=l18 lab=vss}
N 690 90 730 90 {}
N 690 90 690 180 {}
N 690 180 730 180 {}
N 220 135 440 135 {}
N 520 135 690 135 {}
T {Output legs} 900 -130 0 0 0.3 0.3 {}
L 4 900 -95 1350 -95 {}
C {pfet.sym} 1100 0 2 1 {name=NP5 model=pmos_lvt L=20n nfin=360}
T {360 fins: 20 ohm on} 1145 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 0 0 1 {name=l19 lab=vdd}
C {nfet.sym} 1100 270 0 0 {name=NM5 model=nmos_lvt L=20n nfin=330}
T {330 fins: 20 ohm at low level} 1145 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 270 0 1 {name=l20 lab=vss}
C {res.sym} 1120 90 0 0 {name=R1 m=1 value="'30*rspread'"}
T {30 ohm: completes 50 ohm} 1240 80 0 0 0.2 0.2 {}
C {res.sym} 1120 180 0 0 {name=R2 m=1 value="'30*rspread'"}
T {30 ohm: completes 50 ohm} 1240 170 0 0 0.2 0.2 {}
N 1120 30 1120 60 {}
N 1120 120 1120 150 {}
N 1120 210 1120 240 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=l22 lab=vss}
N 1120 135 1300 135 {}
C {lab_pin.sym} 1300 135 0 1 {name=l23 lab=pad}
N 770 135 1040 135 {}
N 1040 0 1080 0 {}
N 1040 0 1040 270 {}
N 1040 270 1080 270 {}
C {lab_wire.sym} 20 45 0 0 {name=l24 sig_type=std_logic lab=nor_stack}
C {lab_wire.sym} 120 135 0 0 {name=l25 sig_type=std_logic lab=pre1}
C {lab_wire.sym} 360 135 0 0 {name=l26 sig_type=std_logic lab=pre1}
C {lab_wire.sym} 640 135 0 0 {name=l27 sig_type=std_logic lab=pre2}
C {lab_wire.sym} 900 135 0 0 {name=l28 sig_type=std_logic lab=drive_gate}
C {lab_wire.sym} 1120 45 0 0 {name=l29 sig_type=std_logic lab=leg_up}
C {lab_wire.sym} 1120 225 0 0 {name=l30 sig_type=std_logic lab=leg_down}
N 20 45 80 45 {}
C {wire.sym} 80 65 0 0 {name=CW1}
C {wire.sym} 320 155 0 0 {name=CW2}
C {wire.sym} 600 155 0 0 {name=CW3}
C {wire.sym} 860 155 0 0 {name=CW4}
N 1120 45 1060 45 {}
C {wire.sym} 1060 65 0 0 {name=CW5}
N 1120 225 1060 225 {}
C {wire.sym} 1060 245 0 0 {name=CW6}
