v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
mux_flop.sch    falling-edge select flop with reset to 0
------------------------------------------------} -80 -420 0 0 0.3 0.3 {}
C {ipin.sym} -60 0 0 0 {name=p1 lab=d}
C {opin.sym} 880 -240 0 0 {name=p2 lab=select}
C {opin.sym} 880 0 0 0 {name=p3 lab=select_n}
C {ipin.sym} -60 -360 0 0 {name=p4 lab=ck}
C {ipin.sym} -60 -330 0 0 {name=p5 lab=ckb}
C {ipin.sym} -60 -300 0 0 {name=p6 lab=released}
C {iopin.sym} -60 -270 0 0 {name=p7 lab=vdd}
C {iopin.sym} -60 -240 0 0 {name=p8 lab=vss}
C {nfet.sym} 60 -40 1 0 {name=NM1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 60 -20 0 0 {name=l1 lab=vss}
T {1 fin: master input} 96 -78 0 0 0.13 0.13 {}
C {pfet.sym} 60 40 1 1 {name=NP1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 60 20 0 0 {name=l2 lab=vdd}
N 30 -20 30 20 {}
N 90 -20 90 20 {}
C {lab_pin.sym} 60 -60 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 60 60 0 0 {name=l4 lab=ckb}
N -60 0 30 0 {}
C {pfet.sym} 240 -60 2 1 {name=NP2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 260 -60 0 1 {name=l5 lab=vdd}
T {1 fin: master output} 270 -52 0 0 0.13 0.13 {}
C {nfet.sym} 240 60 0 0 {name=NM2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 260 60 0 1 {name=l6 lab=vss}
T {1 fin: master output} 270 68 0 0 0.13 0.13 {}
N 260 -30 260 30 {}
N 220 -60 220 60 {}
C {lab_pin.sym} 260 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 90 0 0 {name=l8 lab=vss}
N 90 0 150 0 {}
N 150 0 220 0 {}
C {lab_wire.sym} 90 0 0 0 {name=l9 lab=master}
N 150 0 150 60 {}
C {wire.sym} 150 80 0 0 {name=CW1}
T {master} 110 -20 0 0 0.15 0.15 {}
C {nfet.sym} 380 -40 1 0 {name=NM3 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 380 -20 0 0 {name=l10 lab=vss}
T {1 fin: slave input} 416 -78 0 0 0.13 0.13 {}
C {pfet.sym} 380 40 1 1 {name=NP3 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 380 20 0 0 {name=l11 lab=vdd}
N 350 -20 350 20 {}
N 410 -20 410 20 {}
C {lab_pin.sym} 380 -60 0 0 {name=l12 lab=ckb}
C {lab_pin.sym} 380 60 0 0 {name=l13 lab=ck}
N 260 0 300 0 {}
N 300 0 350 0 {}
C {lab_wire.sym} 260 0 0 0 {name=l14 lab=master_n}
N 300 0 300 60 {}
C {wire.sym} 300 80 0 0 {name=CW2}
T {master_n} 250 -20 0 0 0.15 0.15 {}
C {pfet.sym} 560 -60 2 1 {name=NP4 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 580 -60 0 1 {name=l15 lab=vdd}
T {3 fins: drives 8 enable gates} 590 -52 0 0 0.13 0.13 {}
C {nfet.sym} 560 60 0 0 {name=NM4 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 580 60 0 1 {name=l16 lab=vss}
T {3 fins: drives 8 enable gates} 590 68 0 0 0.13 0.13 {}
N 580 -30 580 30 {}
N 540 -60 540 60 {}
C {lab_pin.sym} 580 -90 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 90 0 0 {name=l18 lab=vss}
N 410 0 440 0 {}
N 440 0 470 0 {}
N 470 0 500 0 {}
N 500 0 540 0 {}
C {lab_wire.sym} 410 0 0 0 {name=l19 lab=slave}
N 440 0 440 60 {}
C {wire.sym} 440 80 0 0 {name=CW3}
T {slave} 420 -20 0 0 0.15 0.15 {}
C {pfet.sym} 720 -60 2 1 {name=NP5 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 740 -60 0 1 {name=l20 lab=vdd}
T {4 fins: drives 8 enable gates} 750 -52 0 0 0.13 0.13 {}
C {nfet.sym} 720 60 0 0 {name=NM5 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 740 60 0 1 {name=l21 lab=vss}
T {4 fins: drives 8 enable gates} 750 68 0 0 0.13 0.13 {}
N 740 -30 740 30 {}
N 700 -60 700 60 {}
C {lab_pin.sym} 740 -90 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 740 90 0 0 {name=l23 lab=vss}
N 580 0 640 0 {}
N 640 0 700 0 {}
N 640 0 640 -240 {}
N 640 -240 880 -240 {}
N 740 0 800 0 {}
N 800 0 880 0 {}
C {nfet.sym} 560 200 1 0 {name=NM6 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 560 220 0 0 {name=l24 lab=vss}
T {1 fin: feedback} 596 162 0 0 0.13 0.13 {}
C {pfet.sym} 560 280 1 1 {name=NP6 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 560 260 0 0 {name=l25 lab=vdd}
N 530 220 530 260 {}
N 590 220 590 260 {}
C {lab_pin.sym} 560 180 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 560 300 0 0 {name=l27 lab=ckb}
N 470 0 470 240 {}
N 470 240 530 240 {}
N 590 240 800 240 {}
N 800 240 800 0 {}
C {pfet.sym} 480 -160 2 1 {name=NP7 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 500 -160 0 1 {name=l28 lab=vdd}
T {3 fins: outruns the slave input} 510 -152 0 0 0.13 0.13 {}
C {lab_pin.sym} 500 -190 0 0 {name=l29 lab=vdd}
N 500 -130 500 0 {}
C {lab_pin.sym} 460 -160 0 0 {name=l30 lab=released}
T {The master holds on its node while ck is low, which is half a period,
as its input was resolved by the latch ahead of it.
released low forces select low, position bit 0.} -60 340 0 0 0.18 0.18 {}
