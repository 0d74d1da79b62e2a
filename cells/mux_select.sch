v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
mux_select.sch    two clocked inverters on one output
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=low}
C {ipin.sym} 0 200 0 0 {name=p2 lab=high}
C {opin.sym} 440 0 0 0 {name=p3 lab=out}
C {ipin.sym} 0 -480 0 0 {name=p4 lab=select}
C {ipin.sym} 0 -450 0 0 {name=p5 lab=select_n}
C {iopin.sym} 0 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -390 0 0 {name=p7 lab=vss}
C {pfet.sym} 200 -350 2 1 {name=NP1 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 -350 0 1 {name=l1 lab=vdd}
T {3 fins: leaf input, same load on every tap} 230 -342 0 0 0.13 0.13 {}
C {pfet.sym} 200 -260 2 1 {name=NP2 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 -260 0 1 {name=l2 lab=vdd}
T {3 fins: leaf input, same load on every tap} 230 -252 0 0 0.13 0.13 {}
C {nfet.sym} 200 -140 0 0 {name=NM1 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 -140 0 1 {name=l3 lab=vss}
T {3 fins: leaf input, same load on every tap} 230 -132 0 0 0.13 0.13 {}
C {nfet.sym} 200 -50 0 0 {name=NM2 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 -50 0 1 {name=l4 lab=vss}
T {3 fins: leaf input, same load on every tap} 230 -42 0 0 0.13 0.13 {}
C {lab_pin.sym} 220 -380 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -20 0 0 {name=l6 lab=vss}
N 220 -320 220 -305 {}
N 220 -305 220 -290 {}
C {lab_wire.sym} 220 -320 0 0 {name=l7 lab=low_up}
N 220 -110 220 -95 {}
N 220 -95 220 -80 {}
C {lab_wire.sym} 220 -110 0 0 {name=l8 lab=low_down}
N 220 -230 220 -170 {}
N 180 -350 160 -350 {}
N 160 -350 160 -50 {}
N 160 -50 180 -50 {}
C {lab_pin.sym} 180 -260 0 0 {name=l9 lab=select}
C {lab_pin.sym} 180 -140 0 0 {name=l10 lab=select_n}
N 220 -305 250 -305 {}
C {wire_clk.sym} 250 -285 0 0 {name=CW1}
N 220 -95 250 -95 {}
C {wire_clk.sym} 250 -75 0 0 {name=CW2}
N 0 -200 160 -200 {}
C {pfet.sym} 200 50 2 1 {name=NP3 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 50 0 1 {name=l11 lab=vdd}
T {3 fins: leaf input, same load on every tap} 230 58 0 0 0.13 0.13 {}
C {pfet.sym} 200 140 2 1 {name=NP4 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 140 0 1 {name=l12 lab=vdd}
T {3 fins: leaf input, same load on every tap} 230 148 0 0 0.13 0.13 {}
C {nfet.sym} 200 260 0 0 {name=NM3 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 260 0 1 {name=l13 lab=vss}
T {3 fins: leaf input, same load on every tap} 230 268 0 0 0.13 0.13 {}
C {nfet.sym} 200 350 0 0 {name=NM4 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 350 0 1 {name=l14 lab=vss}
T {3 fins: leaf input, same load on every tap} 230 358 0 0 0.13 0.13 {}
C {lab_pin.sym} 220 20 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 380 0 0 {name=l16 lab=vss}
N 220 80 220 95 {}
N 220 95 220 110 {}
C {lab_wire.sym} 220 80 0 0 {name=l17 lab=high_up}
N 220 290 220 305 {}
N 220 305 220 320 {}
C {lab_wire.sym} 220 290 0 0 {name=l18 lab=high_down}
N 220 170 220 230 {}
N 180 50 160 50 {}
N 160 50 160 350 {}
N 160 350 180 350 {}
C {lab_pin.sym} 180 140 0 0 {name=l19 lab=select_n}
C {lab_pin.sym} 180 260 0 0 {name=l20 lab=select}
N 220 95 250 95 {}
C {wire_clk.sym} 250 115 0 0 {name=CW3}
N 220 305 250 305 {}
C {wire_clk.sym} 250 325 0 0 {name=CW4}
N 0 200 160 200 {}
N 220 -200 320 -200 {}
N 320 -200 320 200 {}
N 320 200 220 200 {}
N 320 0 440 0 {}
T {low drives out while select is low, high while it is high.
Data devices sit at the rails, so a move switches
only the enables next to the output.} 380 -330 0 0 0.18 0.18 {}
