v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
mux_split.sch    one tap into its true and complement
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=t}
C {opin.sym} 380 100 0 0 {name=p2 lab=true}
C {opin.sym} 380 -150 0 0 {name=p3 lab=comp}
C {iopin.sym} 0 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -270 0 0 {name=p5 lab=vss}
N 0 0 120 0 {}
N 120 -150 120 100 {}
C {pfet.sym} 200 -210 2 1 {name=NP1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -210 0 1 {name=l1 lab=vdd}
T {2 fins: tap load limit} 230 -202 0 0 0.13 0.13 {}
C {nfet.sym} 200 -90 0 0 {name=NM1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -90 0 1 {name=l2 lab=vss}
T {2 fins: tap load limit} 230 -82 0 0 0.13 0.13 {}
N 220 -180 220 -120 {}
N 180 -210 180 -90 {}
C {lab_pin.sym} 220 -240 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l4 lab=vss}
N 120 -150 180 -150 {}
C {nfet.sym} 200 60 1 0 {name=NM2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 80 0 0 {name=l5 lab=vss}
T {1 fin: delay matches the inverter} 236 22 0 0 0.13 0.13 {}
C {pfet.sym} 200 140 1 1 {name=NP2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 200 120 0 0 {name=l6 lab=vdd}
N 170 80 170 120 {}
N 230 80 230 120 {}
C {lab_pin.sym} 200 40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 160 0 0 {name=l8 lab=vss}
N 120 100 170 100 {}
N 220 -150 380 -150 {}
N 230 100 380 100 {}
T {The always-on pass gate gives the true tap the
inverter's delay, so both polarities leave together.} 0 220 0 0 0.18 0.18 {}
