v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clk_rx    AC-coupled self-biased forwarded clock receiver
------------------------------------------------------------} -420 -260 0 0 0.3 0.3 {}
C {ipin.sym} -420 -120 0 0 {name=p1 lab=pad}
C {opin.sym} 760 -120 0 0 {name=p2 lab=ck}
C {iopin.sym} 760 -170 0 0 {name=p3 lab=vdd}
C {iopin.sym} 760 -220 0 0 {name=p4 lab=vss}

T {---- coupling and self bias ----} -420 200 0 0 0.25 0.25 {}
C {capa.sym} -320 300 0 0 {name=C1 m=1 value="'100f*cspread'"}
T {100 fF: corner far below 2 GHz} -300 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 270 0 0 {name=l1 lab=pad}
C {lab_pin.sym} -320 330 0 0 {name=l2 lab=bias}
C {res.sym} -160 300 0 0 {name=R1 value="'250k*rspread'" m=1}
T {250k: bias settles in 10 ns} -140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 270 0 0 {name=l3 lab=amp}
C {lab_pin.sym} -160 330 0 0 {name=l4 lab=bias}

T {---- self-biased gain stage ----} -60 -100 0 0 0.25 0.25 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt L=20n nfin=5}
T {5 fins: trip near vdd/2} 40 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=amp}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=NM1 model=nmos_lvt L=20n nfin=4}
T {4 fins: small pad load} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=amp}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}

T {---- restoring inverters ----} 160 -100 0 0 0.25 0.25 {}
C {pfet.sym} 200 0 0 0 {name=NP2 model=pmos_lvt L=20n nfin=5}
T {5 fins: same trip as NP1} 240 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=swing}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=amp}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 200 100 0 0 {name=NM2 model=nmos_lvt L=20n nfin=4}
T {4 fins: same trip as NM1} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=swing}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=amp}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}

C {pfet.sym} 400 0 0 0 {name=NP3 model=pmos_lvt L=20n nfin=5}
T {5 fins: centres duty cycle} 440 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=swing}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 400 100 0 0 {name=NM3 model=nmos_lvt L=20n nfin=4}
T {4 fins: full swing} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=swing}
C {lab_pin.sym} 420 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l28 lab=vss}

C {pfet.sym} 600 0 0 0 {name=NP4 model=pmos_lvt L=20n nfin=6}
T {6 fins: drives stage 0} 640 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 600 100 0 0 {name=NM4 model=nmos_lvt L=20n nfin=6}
T {6 fins: drives stage 0} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 620 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l36 lab=vss}

T {---- wire loads ----} 160 200 0 0 0.25 0.25 {}
C {wire.sym} 200 300 0 0 {name=CW1}
C {lab_pin.sym} 200 280 0 0 {name=l37 lab=bias}
C {wire.sym} 300 300 0 0 {name=CW2}
C {lab_pin.sym} 300 280 0 0 {name=l38 lab=amp}
C {wire.sym} 400 300 0 0 {name=CW3}
C {lab_pin.sym} 400 280 0 0 {name=l39 lab=swing}
C {wire.sym} 500 300 0 0 {name=CW4}
C {lab_pin.sym} 500 280 0 0 {name=l40 lab=ckb}
