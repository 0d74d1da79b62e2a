v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
mux_pass.sch    two pass gates on one output
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=low}
C {ipin.sym} 0 100 0 0 {name=p2 lab=high}
C {opin.sym} 440 0 0 0 {name=p3 lab=out}
C {ipin.sym} 0 -330 0 0 {name=p4 lab=select}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=select_n}
C {iopin.sym} 0 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -240 0 0 {name=p7 lab=vss}
C {nfet.sym} 200 -140 1 0 {name=NM1 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 200 -120 0 0 {name=l1 lab=vss}
T {3 fins: one gate, both edges alike} 236 -178 0 0 0.13 0.13 {}
C {pfet.sym} 200 -60 1 1 {name=NP1 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 200 -80 0 0 {name=l2 lab=vdd}
N 170 -120 170 -80 {}
N 230 -120 230 -80 {}
C {lab_pin.sym} 200 -160 0 0 {name=l3 lab=select_n}
C {lab_pin.sym} 200 -40 0 0 {name=l4 lab=select}
N 0 -100 170 -100 {}
C {nfet.sym} 200 60 1 0 {name=NM2 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 200 80 0 0 {name=l5 lab=vss}
T {3 fins: one gate, both edges alike} 236 22 0 0 0.13 0.13 {}
C {pfet.sym} 200 140 1 1 {name=NP2 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 200 120 0 0 {name=l6 lab=vdd}
N 170 80 170 120 {}
N 230 80 230 120 {}
C {lab_pin.sym} 200 40 0 0 {name=l7 lab=select}
C {lab_pin.sym} 200 160 0 0 {name=l8 lab=select_n}
N 0 100 170 100 {}
N 230 -100 320 -100 {}
N 320 -100 320 100 {}
N 320 100 230 100 {}
N 320 0 440 0 {}
