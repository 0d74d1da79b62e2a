v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -400 1000 -400 {}
T {dyn_flop4g.sch    demux4 stage 1 flop, two clocked inverters} -300 -380 0 0 0.4 0.4 {}
L 4 -300 -330 1000 -330 {}
T {Ports} -300 -290 0 0 0.3 0.3 {}
L 4 -300 -255 100 -255 {}
C {ipin.sym} -300 -230 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 -170 0 0 {name=p3 lab=ck_b}
C {opin.sym} -300 -140 0 0 {name=p4 lab=slave}
C {opin.sym} -300 -110 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p7 lab=vss}
T {The flop has no keeper, so master and slave hold their charge only while ck runs.
The master is open while ck is high, so the flop takes d on the falling ck edge.} 150 -290 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 2 1 {name=NPM_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 45 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {pfet.sym} 0 90 2 1 {name=NPM_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 45 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vdd}
C {nfet.sym} 0 180 0 0 {name=NMM_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 45 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=vss}
C {nfet.sym} 0 270 0 0 {name=NMM_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 45 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l4 lab=vss}
N 20 30 20 60 {}
N 20 120 20 150 {}
N 20 210 20 240 {}
N -120 0 -20 0 {}
N -120 0 -120 270 {}
N -120 270 -20 270 {}
N -160 135 -120 135 {}
C {lab_pin.sym} -160 135 0 0 {name=l5 lab=d}
N -20 90 -60 90 {}
C {lab_pin.sym} -60 90 0 0 {name=l6 lab=ck_b}
N -20 180 -60 180 {}
C {lab_pin.sym} -60 180 0 0 {name=l7 lab=ck}
C {pfet.sym} 330 0 2 1 {name=NPS_1 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 375 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=vdd}
C {pfet.sym} 330 90 2 1 {name=NPS_2 model=pmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 375 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 90 0 1 {name=l9 lab=vdd}
C {nfet.sym} 330 180 0 0 {name=NMS_2 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 375 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 180 0 1 {name=l10 lab=vss}
C {nfet.sym} 330 270 0 0 {name=NMS_1 model=nmos_lvt L=20n nfin=2}
T {2 fins: settles in half a 4 GHz period} 375 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 270 0 1 {name=l11 lab=vss}
N 350 30 350 60 {}
N 350 120 350 150 {}
N 350 210 350 240 {}
N 20 135 230 135 {}
N 230 0 310 0 {}
N 230 0 230 270 {}
N 230 270 310 270 {}
N 310 90 270 90 {}
C {lab_pin.sym} 270 90 0 0 {name=l12 lab=ck}
N 310 180 270 180 {}
C {lab_pin.sym} 270 180 0 0 {name=l13 lab=ck_b}
C {pfet.sym} 660 0 2 1 {name=NPO model=pmos_lvt L=20n nfin=1}
T {1 fin: one 1-fin flop input} 705 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 0 0 1 {name=l14 lab=vdd}
C {nfet.sym} 660 150 0 0 {name=NMO model=nmos_lvt L=20n nfin=1}
T {1 fin: one 1-fin flop input} 705 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 150 0 1 {name=l15 lab=vss}
N 680 30 680 120 {}
N 680 75 780 75 {}
C {lab_pin.sym} 780 75 0 1 {name=l16 lab=out}
N 350 135 600 135 {}
N 600 0 640 0 {}
N 600 0 600 150 {}
N 600 150 640 150 {}
C {lab_pin.sym} 680 180 0 1 {name=l17 lab=vss}
N 20 -30 680 -30 {}
C {lab_pin.sym} 680 -30 0 1 {name=l18 lab=vdd}
N 20 300 350 300 {}
C {lab_pin.sym} 350 300 0 1 {name=l19 lab=vss}
N 20 45 70 45 {}
C {wire.sym} 70 65 0 0 {name=CW1}
C {wire.sym} 100 155 0 0 {name=CW2}
N 20 225 70 225 {}
C {wire.sym} 70 245 0 0 {name=CW3}
N 350 45 400 45 {}
C {wire.sym} 400 65 0 0 {name=CW4}
N 350 225 400 225 {}
C {wire.sym} 400 245 0 0 {name=CW5}
C {lab_wire.sym} 45 45 0 0 {name=l20 sig_type=std_logic lab=m_up}
C {lab_wire.sym} 150 135 0 0 {name=l21 sig_type=std_logic lab=master}
C {lab_wire.sym} 45 225 0 0 {name=l22 sig_type=std_logic lab=m_down}
C {lab_wire.sym} 375 45 0 0 {name=l23 sig_type=std_logic lab=s_up}
C {lab_wire.sym} 375 225 0 0 {name=l24 sig_type=std_logic lab=s_down}
C {lab_wire.sym} 480 135 0 0 {name=l25 sig_type=std_logic lab=slave}
