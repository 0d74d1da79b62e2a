v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
mux_polarity_flop.sch    falling-edge polarity flop, each select from its own latch
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=d}
C {opin.sym} 860 -260 0 0 {name=p2 lab=select_n}
C {opin.sym} 860 260 0 0 {name=p3 lab=select}
C {ipin.sym} -100 -420 0 0 {name=p4 lab=ck}
C {ipin.sym} -100 -390 0 0 {name=p5 lab=ckb}
C {ipin.sym} -100 -360 0 0 {name=p6 lab=released}
C {ipin.sym} -100 -330 0 0 {name=p7 lab=resetting}
C {iopin.sym} -100 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} -100 -270 0 0 {name=p9 lab=vss}
C {mux_latch.sym} 100 0 0 0 {name=xmaster}
T {xmaster} 30 -55 0 0 0.15 0.15 {}
N -100 0 0 0 {}
C {lab_pin.sym} 80 80 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 120 80 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 80 -80 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -80 0 1 {name=l4 lab=vss}
N 200 -20 230 -20 {}
N 230 -20 230 -260 {}
N 230 -260 300 -260 {}
C {lab_wire.sym} 200 -20 0 0 {name=l5 lab=master}
N 200 20 250 20 {}
N 250 20 250 260 {}
N 250 260 300 260 {}
C {lab_wire.sym} 200 20 0 0 {name=l6 lab=master_n}
N 230 -140 200 -140 {}
C {wire.sym} 200 -120 0 0 {name=CW1}
N 250 140 280 140 {}
C {wire.sym} 280 160 0 0 {name=CW2}
C {nfet.sym} 330 -300 1 0 {name=NM1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 330 -280 0 0 {name=l7 lab=vss}
T {2 fins: slave input} 366 -338 0 0 0.13 0.13 {}
C {pfet.sym} 330 -220 1 1 {name=NP1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 330 -240 0 0 {name=l8 lab=vdd}
N 300 -280 300 -240 {}
N 360 -280 360 -240 {}
C {lab_pin.sym} 330 -320 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 330 -200 0 0 {name=l10 lab=ck}
C {nfet.sym} 330 220 1 0 {name=NM2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 330 240 0 0 {name=l11 lab=vss}
T {2 fins: slave input} 366 182 0 0 0.13 0.13 {}
C {pfet.sym} 330 300 1 1 {name=NP2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 330 280 0 0 {name=l12 lab=vdd}
N 300 240 300 280 {}
N 360 240 360 280 {}
C {lab_pin.sym} 330 200 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 330 320 0 0 {name=l14 lab=ck}
C {pfet.sym} 600 -320 2 1 {name=NP3 model=pmos_lvt L=20n nfin=6}
C {lab_pin.sym} 620 -320 0 1 {name=l15 lab=vdd}
T {6 fins: drives 16 enable gates, one stage} 630 -312 0 0 0.13 0.13 {}
C {nfet.sym} 600 -200 0 0 {name=NM3 model=nmos_lvt L=20n nfin=6}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vss}
T {6 fins: drives 16 enable gates, one stage} 630 -192 0 0 0.13 0.13 {}
N 620 -290 620 -230 {}
N 580 -320 580 -200 {}
C {lab_pin.sym} 620 -350 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l18 lab=vss}
N 360 -260 420 -260 {}
N 420 -260 460 -260 {}
N 460 -260 580 -260 {}
C {lab_wire.sym} 360 -260 0 0 {name=l19 lab=upper}
C {pfet.sym} 600 200 2 1 {name=NP4 model=pmos_lvt L=20n nfin=6}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vdd}
T {6 fins: drives 16 enable gates, one stage} 630 208 0 0 0.13 0.13 {}
C {nfet.sym} 600 320 0 0 {name=NM4 model=nmos_lvt L=20n nfin=6}
C {lab_pin.sym} 620 320 0 1 {name=l21 lab=vss}
T {6 fins: drives 16 enable gates, one stage} 630 328 0 0 0.13 0.13 {}
N 620 230 620 290 {}
N 580 200 580 320 {}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 620 350 0 0 {name=l23 lab=vss}
N 360 260 420 260 {}
N 420 260 480 260 {}
N 480 260 580 260 {}
C {lab_wire.sym} 360 260 0 0 {name=l24 lab=lower}
T {upper} 380 -280 0 0 0.15 0.15 {}
T {lower} 380 240 0 0 0.15 0.15 {}
N 540 -260 540 -320 {}
C {wire.sym} 540 -300 0 0 {name=CW3}
N 540 260 540 200 {}
C {wire.sym} 540 220 0 0 {name=CW4}
N 620 -260 760 -260 {}
N 760 -260 860 -260 {}
N 620 260 780 260 {}
N 780 260 860 260 {}
C {nfet.sym} 700 -110 1 0 {name=NM5 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 700 -90 0 0 {name=l25 lab=vss}
T {1 fin: feedback} 736 -148 0 0 0.13 0.13 {}
C {pfet.sym} 700 -30 1 1 {name=NP5 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 700 -50 0 0 {name=l26 lab=vdd}
N 670 -90 670 -50 {}
N 730 -90 730 -50 {}
C {lab_pin.sym} 700 -130 0 0 {name=l27 lab=ck}
C {lab_pin.sym} 700 -10 0 0 {name=l28 lab=ckb}
N 670 -70 460 -70 {}
N 460 -70 460 -260 {}
N 730 -70 780 -70 {}
N 780 -70 780 260 {}
C {nfet.sym} 700 50 1 0 {name=NM6 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 700 70 0 0 {name=l29 lab=vss}
T {1 fin: feedback} 736 12 0 0 0.13 0.13 {}
C {pfet.sym} 700 130 1 1 {name=NP6 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 700 110 0 0 {name=l30 lab=vdd}
N 670 70 670 110 {}
N 730 70 730 110 {}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 700 150 0 0 {name=l32 lab=ckb}
N 670 90 480 90 {}
N 480 90 480 260 {}
N 730 90 760 90 {}
N 760 90 760 -260 {}
C {nfet.sym} 400 -140 0 0 {name=NM7 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 420 -140 0 1 {name=l33 lab=vss}
T {4 fins: outruns the slave input} 430 -132 0 0 0.13 0.13 {}
N 420 -170 420 -260 {}
C {lab_pin.sym} 420 -110 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 380 -140 0 0 {name=l35 lab=resetting}
C {pfet.sym} 400 140 2 1 {name=NP7 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 420 140 0 1 {name=l36 lab=vdd}
T {4 fins: outruns the slave input} 430 148 0 0 0.13 0.13 {}
N 420 170 420 260 {}
C {lab_pin.sym} 420 110 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 380 140 0 0 {name=l38 lab=released}
T {The two slaves store the bit and its complement, and each select line is one
inverter from its own node, so select and select_n reach the leaves together.
Each output holds the other slave's node while ck is high.
Reset forces select low and select_n high, the true taps.} -100 400 0 0 0.18 0.18 {}
