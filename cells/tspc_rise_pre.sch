v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -420 1300 -420 {}
T {tspc_rise_pre.sch    single-phase flop, rising edge, clear through y} -200 -400 0 0 0.4 0.4 {}
L 4 -200 -350 1300 -350 {}
T {Ports} -200 -310 0 0 0.3 0.3 {}
L 4 -200 -275 100 -275 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=ck}
C {ipin.sym} -200 -190 0 0 {name=p3 lab=clear_n}
C {opin.sym} -200 -160 0 0 {name=p4 lab=q}
C {iopin.sym} -200 -130 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
T {Notes} 150 -310 0 0 0.3 0.3 {}
L 4 150 -275 950 -275 {}
T {The flop has no keeper, so ck must run, and q is the inverse of d.
clear_n low holds y high (NP6) and cuts its pull-down (NM6), so q falls at the next ck high.} 150 -260 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 2 1 {name=NP1 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 45 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {pfet.sym} 0 90 2 1 {name=NP2 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 45 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
N 20 30 20 60 {}
C {nfet.sym} 0 180 0 0 {name=NM1 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 45 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=vss}
N 20 120 20 150 {}
N -60 0 -20 0 {}
N -60 0 -60 180 {}
N -60 180 -20 180 {}
N -100 45 -60 45 {}
C {lab_pin.sym} -100 45 0 0 {name=l4 lab=d}
N -20 90 -50 90 {}
C {lab_pin.sym} -50 90 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 20 135 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_wire.sym} 20 45 0 0 {name=l9 sig_type=std_logic lab=x_mid}
N 20 45 80 45 {}
C {wire.sym} 80 65 0 0 {name=CW1}
N 20 135 80 135 {}
C {wire.sym} 80 155 0 0 {name=CW2}
C {pfet.sym} 400 0 2 1 {name=NP3 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 445 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vdd}
C {nfet.sym} 400 90 0 0 {name=NM2 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 445 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 90 0 1 {name=l11 lab=vss}
N 420 30 420 60 {}
C {nfet.sym} 400 180 0 0 {name=NM3 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 445 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 180 0 1 {name=l12 lab=vss}
N 420 120 420 150 {}
C {nfet.sym} 400 270 0 0 {name=NM6 model=nmos_lvt L=20n nfin=2}
T {2 fins: clear, in series} 445 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=vss}
N 420 210 420 240 {}
N 380 0 350 0 {}
C {lab_pin.sym} 350 0 0 0 {name=l14 lab=ck}
N 380 180 350 180 {}
C {lab_pin.sym} 350 180 0 0 {name=l15 lab=ck}
N 380 270 350 270 {}
C {lab_pin.sym} 350 270 0 0 {name=l16 lab=clear_n}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=vss}
N 20 135 320 135 {}
N 320 135 320 90 {}
N 320 90 380 90 {}
C {lab_wire.sym} 420 45 0 0 {name=l19 sig_type=std_logic lab=y}
C {lab_wire.sym} 420 135 0 0 {name=l20 sig_type=std_logic lab=y_mid}
C {lab_wire.sym} 420 225 0 0 {name=l21 sig_type=std_logic lab=clear_mid}
N 420 45 480 45 {}
C {wire.sym} 480 65 0 0 {name=CW3}
N 420 135 480 135 {}
C {wire.sym} 480 155 0 0 {name=CW4}
N 420 225 480 225 {}
C {wire.sym} 480 245 0 0 {name=CW5}
C {pfet.sym} 600 15 2 1 {name=NP6 model=pmos_lvt L=20n nfin=1}
T {1 fin: clear} 645 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 15 0 1 {name=l22 lab=vdd}
N 420 45 620 45 {}
C {lab_pin.sym} 620 -15 0 1 {name=l23 lab=vdd}
N 580 15 550 15 {}
C {lab_pin.sym} 550 15 0 0 {name=l24 lab=clear_n}
C {pfet.sym} 800 0 2 1 {name=NP4 model=pmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 845 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 0 0 1 {name=l25 lab=vdd}
C {nfet.sym} 800 90 0 0 {name=NM4 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 845 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 90 0 1 {name=l26 lab=vss}
N 820 30 820 60 {}
C {nfet.sym} 800 180 0 0 {name=NM5 model=nmos_lvt L=20n nfin=2}
T {2 fins: 4 GHz toggle} 845 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 180 0 1 {name=l27 lab=vss}
N 820 120 820 150 {}
N 780 180 750 180 {}
C {lab_pin.sym} 750 180 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 210 0 1 {name=l30 lab=vss}
N 720 0 780 0 {}
N 720 0 720 90 {}
N 720 90 780 90 {}
N 620 45 680 45 {}
N 680 45 720 45 {}
N 820 45 1100 45 {}
C {lab_pin.sym} 1100 45 0 1 {name=l31 lab=q}
C {lab_wire.sym} 820 135 0 0 {name=l32 sig_type=std_logic lab=q_mid}
N 820 135 880 135 {}
C {wire.sym} 880 155 0 0 {name=CW6}
