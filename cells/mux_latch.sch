v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
mux_latch.sch    static latch, transparent while en is high
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} -60 0 0 0 {name=p1 lab=d}
C {opin.sym} 540 0 0 0 {name=p2 lab=q}
C {opin.sym} 540 -220 0 0 {name=p3 lab=q_n}
C {ipin.sym} -60 -330 0 0 {name=p4 lab=en}
C {ipin.sym} -60 -300 0 0 {name=p5 lab=en_n}
C {iopin.sym} -60 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} -60 -240 0 0 {name=p7 lab=vss}
C {nfet.sym} 60 -40 1 0 {name=NM1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 60 -20 0 0 {name=l1 lab=vss}
T {1 fin: latch input} 96 -78 0 0 0.13 0.13 {}
C {pfet.sym} 60 40 1 1 {name=NP1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 60 20 0 0 {name=l2 lab=vdd}
N 30 -20 30 20 {}
N 90 -20 90 20 {}
C {lab_pin.sym} 60 -60 0 0 {name=l3 lab=en}
C {lab_pin.sym} 60 60 0 0 {name=l4 lab=en_n}
N -60 0 30 0 {}
C {pfet.sym} 240 -60 2 1 {name=NP2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -60 0 1 {name=l5 lab=vdd}
T {2 fins: regenerates the held state} 270 -52 0 0 0.13 0.13 {}
C {nfet.sym} 240 60 0 0 {name=NM2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 60 0 1 {name=l6 lab=vss}
T {2 fins: regenerates the held state} 270 68 0 0 0.13 0.13 {}
N 260 -30 260 30 {}
N 220 -60 220 60 {}
C {lab_pin.sym} 260 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 90 0 0 {name=l8 lab=vss}
N 90 0 150 0 {}
N 150 0 180 0 {}
N 180 0 220 0 {}
C {lab_wire.sym} 90 0 0 0 {name=l9 lab=state}
N 180 0 180 60 {}
C {wire.sym} 180 80 0 0 {name=CW1}
T {state} 150 -20 0 0 0.15 0.15 {}
C {pfet.sym} 380 -60 2 1 {name=NP3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 400 -60 0 1 {name=l10 lab=vdd}
T {2 fins: regenerates the held state} 410 -52 0 0 0.13 0.13 {}
C {nfet.sym} 380 60 0 0 {name=NM3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 400 60 0 1 {name=l11 lab=vss}
T {2 fins: regenerates the held state} 410 68 0 0 0.13 0.13 {}
N 400 -30 400 30 {}
N 360 -60 360 60 {}
C {lab_pin.sym} 400 -90 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 400 90 0 0 {name=l13 lab=vss}
N 260 0 320 0 {}
N 320 0 360 0 {}
N 320 0 320 -220 {}
N 320 -220 540 -220 {}
N 400 0 460 0 {}
N 460 0 540 0 {}
C {nfet.sym} 240 180 1 0 {name=NM4 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 200 0 0 {name=l14 lab=vss}
T {1 fin: feedback} 276 142 0 0 0.13 0.13 {}
C {pfet.sym} 240 260 1 1 {name=NP4 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 240 240 0 0 {name=l15 lab=vdd}
N 210 200 210 240 {}
N 270 200 270 240 {}
C {lab_pin.sym} 240 160 0 0 {name=l16 lab=en_n}
C {lab_pin.sym} 240 280 0 0 {name=l17 lab=en}
N 150 0 150 220 {}
N 150 220 210 220 {}
N 270 220 460 220 {}
N 460 220 460 0 {}
T {The loop closes through a pass gate while en is low,
so a capture near the closing edge regenerates
for the whole closed phase. The input never fights it.} -60 330 0 0 0.18 0.18 {}
