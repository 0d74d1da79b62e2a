v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -540 1800 -540 {}
T {tx_ser4.sch    4:1 serialiser on quarter-rate phases} -200 -520 0 0 0.4 0.4 {}
L 4 -200 -460 1800 -460 {}
T {Ports} -200 -420 0 0 0.3 0.3 {}
L 4 -200 -385 300 -385 {}
C {ipin.sym} -200 -350 0 0 {name=p1 lab=d0}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=d1}
C {ipin.sym} -200 -290 0 0 {name=p3 lab=d2}
C {ipin.sym} -200 -260 0 0 {name=p4 lab=d3}
C {ipin.sym} -200 -230 0 0 {name=p5 lab=ph0}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=ph90}
C {ipin.sym} -50 -350 0 0 {name=p7 lab=ph180}
C {ipin.sym} -50 -320 0 0 {name=p8 lab=ph270}
C {opin.sym} -50 -290 0 0 {name=p9 lab=out}
C {iopin.sym} -50 -260 0 0 {name=p10 lab=vdd}
C {iopin.sym} -50 -230 0 0 {name=p11 lab=vss}
T {Window 0 (ph0 high, ph90 low)} -100 -130 0 0 0.3 0.3 {}
L 4 -100 -95 160 -95 {}
C {pfet.sym} 0 0 2 1 {name=NP1 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 45 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
N -20 0 -50 0 {}
C {lab_pin.sym} -50 0 0 0 {name=l2 lab=ph90}
C {pfet.sym} 0 90 2 1 {name=NP2 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 45 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vdd}
N -20 90 -50 90 {}
C {lab_pin.sym} -50 90 0 0 {name=l4 lab=ph180}
N 20 30 20 60 {}
C {pfet.sym} 0 180 2 1 {name=NP3 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 45 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=vdd}
N -20 180 -50 180 {}
C {lab_pin.sym} -50 180 0 0 {name=l6 lab=d0}
N 20 120 20 150 {}
C {nfet.sym} 0 270 0 0 {name=NM1 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 45 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=vss}
N -20 270 -50 270 {}
C {lab_pin.sym} -50 270 0 0 {name=l8 lab=d0}
N 20 210 20 240 {}
C {nfet.sym} 0 360 0 0 {name=NM2 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 45 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 360 0 1 {name=l9 lab=vss}
N -20 360 -50 360 {}
C {lab_pin.sym} -50 360 0 0 {name=l10 lab=ph0}
N 20 300 20 330 {}
C {nfet.sym} 0 450 0 0 {name=NM3 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 45 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=vss}
N -20 450 -50 450 {}
C {lab_pin.sym} -50 450 0 0 {name=l12 lab=ph270}
N 20 390 20 420 {}
N 20 45 -30 45 {}
C {wire.sym} -30 65 0 0 {name=CW1}
C {lab_wire.sym} 20 45 0 0 {name=l13 sig_type=std_logic lab=up0_clock}
N 20 135 -30 135 {}
C {wire.sym} -30 155 0 0 {name=CW2}
C {lab_wire.sym} 20 135 0 0 {name=l14 sig_type=std_logic lab=up0_data}
N 20 315 -30 315 {}
C {wire.sym} -30 335 0 0 {name=CW3}
C {lab_wire.sym} 20 315 0 0 {name=l15 sig_type=std_logic lab=down0_data}
N 20 405 -30 405 {}
C {wire.sym} -30 425 0 0 {name=CW4}
C {lab_wire.sym} 20 405 0 0 {name=l16 sig_type=std_logic lab=down0_clock}
T {Window 1 (ph90 high, ph180 low)} 200 -130 0 0 0.3 0.3 {}
L 4 200 -95 460 -95 {}
C {pfet.sym} 300 0 2 1 {name=NP4 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 345 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 0 1 {name=l17 lab=vdd}
N 280 0 250 0 {}
C {lab_pin.sym} 250 0 0 0 {name=l18 lab=ph180}
C {pfet.sym} 300 90 2 1 {name=NP5 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 345 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 90 0 1 {name=l19 lab=vdd}
N 280 90 250 90 {}
C {lab_pin.sym} 250 90 0 0 {name=l20 lab=ph270}
N 320 30 320 60 {}
C {pfet.sym} 300 180 2 1 {name=NP6 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 345 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 180 0 1 {name=l21 lab=vdd}
N 280 180 250 180 {}
C {lab_pin.sym} 250 180 0 0 {name=l22 lab=d1}
N 320 120 320 150 {}
C {nfet.sym} 300 270 0 0 {name=NM4 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 345 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=vss}
N 280 270 250 270 {}
C {lab_pin.sym} 250 270 0 0 {name=l24 lab=d1}
N 320 210 320 240 {}
C {nfet.sym} 300 360 0 0 {name=NM5 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 345 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 360 0 1 {name=l25 lab=vss}
N 280 360 250 360 {}
C {lab_pin.sym} 250 360 0 0 {name=l26 lab=ph90}
N 320 300 320 330 {}
C {nfet.sym} 300 450 0 0 {name=NM6 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 345 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 450 0 1 {name=l27 lab=vss}
N 280 450 250 450 {}
C {lab_pin.sym} 250 450 0 0 {name=l28 lab=ph0}
N 320 390 320 420 {}
N 320 45 270 45 {}
C {wire.sym} 270 65 0 0 {name=CW5}
C {lab_wire.sym} 320 45 0 0 {name=l29 sig_type=std_logic lab=up1_clock}
N 320 135 270 135 {}
C {wire.sym} 270 155 0 0 {name=CW6}
C {lab_wire.sym} 320 135 0 0 {name=l30 sig_type=std_logic lab=up1_data}
N 320 315 270 315 {}
C {wire.sym} 270 335 0 0 {name=CW7}
C {lab_wire.sym} 320 315 0 0 {name=l31 sig_type=std_logic lab=down1_data}
N 320 405 270 405 {}
C {wire.sym} 270 425 0 0 {name=CW8}
C {lab_wire.sym} 320 405 0 0 {name=l32 sig_type=std_logic lab=down1_clock}
T {Window 2 (ph180 high, ph270 low)} 500 -130 0 0 0.3 0.3 {}
L 4 500 -95 760 -95 {}
C {pfet.sym} 600 0 2 1 {name=NP7 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 645 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 0 0 1 {name=l33 lab=vdd}
N 580 0 550 0 {}
C {lab_pin.sym} 550 0 0 0 {name=l34 lab=ph270}
C {pfet.sym} 600 90 2 1 {name=NP8 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 645 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 90 0 1 {name=l35 lab=vdd}
N 580 90 550 90 {}
C {lab_pin.sym} 550 90 0 0 {name=l36 lab=ph0}
N 620 30 620 60 {}
C {pfet.sym} 600 180 2 1 {name=NP9 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 645 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 180 0 1 {name=l37 lab=vdd}
N 580 180 550 180 {}
C {lab_pin.sym} 550 180 0 0 {name=l38 lab=d2}
N 620 120 620 150 {}
C {nfet.sym} 600 270 0 0 {name=NM7 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 645 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l39 lab=vss}
N 580 270 550 270 {}
C {lab_pin.sym} 550 270 0 0 {name=l40 lab=d2}
N 620 210 620 240 {}
C {nfet.sym} 600 360 0 0 {name=NM8 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 645 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 360 0 1 {name=l41 lab=vss}
N 580 360 550 360 {}
C {lab_pin.sym} 550 360 0 0 {name=l42 lab=ph180}
N 620 300 620 330 {}
C {nfet.sym} 600 450 0 0 {name=NM9 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 645 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 450 0 1 {name=l43 lab=vss}
N 580 450 550 450 {}
C {lab_pin.sym} 550 450 0 0 {name=l44 lab=ph90}
N 620 390 620 420 {}
N 620 45 570 45 {}
C {wire.sym} 570 65 0 0 {name=CW9}
C {lab_wire.sym} 620 45 0 0 {name=l45 sig_type=std_logic lab=up2_clock}
N 620 135 570 135 {}
C {wire.sym} 570 155 0 0 {name=CW10}
C {lab_wire.sym} 620 135 0 0 {name=l46 sig_type=std_logic lab=up2_data}
N 620 315 570 315 {}
C {wire.sym} 570 335 0 0 {name=CW11}
C {lab_wire.sym} 620 315 0 0 {name=l47 sig_type=std_logic lab=down2_data}
N 620 405 570 405 {}
C {wire.sym} 570 425 0 0 {name=CW12}
C {lab_wire.sym} 620 405 0 0 {name=l48 sig_type=std_logic lab=down2_clock}
T {Window 3 (ph270 high, ph0 low)} 800 -130 0 0 0.3 0.3 {}
L 4 800 -95 1060 -95 {}
C {pfet.sym} 900 0 2 1 {name=NP10 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 945 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 0 0 1 {name=l49 lab=vdd}
N 880 0 850 0 {}
C {lab_pin.sym} 850 0 0 0 {name=l50 lab=ph0}
C {pfet.sym} 900 90 2 1 {name=NP11 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 945 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 90 0 1 {name=l51 lab=vdd}
N 880 90 850 90 {}
C {lab_pin.sym} 850 90 0 0 {name=l52 lab=ph90}
N 920 30 920 60 {}
C {pfet.sym} 900 180 2 1 {name=NP12 model=pmos_lvt L=20n nfin=9}
T {9 fins: matches NMOS stack} 945 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 180 0 1 {name=l53 lab=vdd}
N 880 180 850 180 {}
C {lab_pin.sym} 850 180 0 0 {name=l54 lab=d3}
N 920 120 920 150 {}
C {nfet.sym} 900 270 0 0 {name=NM10 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 945 265 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l55 lab=vss}
N 880 270 850 270 {}
C {lab_pin.sym} 850 270 0 0 {name=l56 lab=d3}
N 920 210 920 240 {}
C {nfet.sym} 900 360 0 0 {name=NM11 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 945 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 360 0 1 {name=l57 lab=vss}
N 880 360 850 360 {}
C {lab_pin.sym} 850 360 0 0 {name=l58 lab=ph270}
N 920 300 920 330 {}
C {nfet.sym} 900 450 0 0 {name=NM12 model=nmos_lvt L=20n nfin=6}
T {6 fins: stack of three} 945 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 450 0 1 {name=l59 lab=vss}
N 880 450 850 450 {}
C {lab_pin.sym} 850 450 0 0 {name=l60 lab=ph180}
N 920 390 920 420 {}
N 920 45 870 45 {}
C {wire.sym} 870 65 0 0 {name=CW13}
C {lab_wire.sym} 920 45 0 0 {name=l61 sig_type=std_logic lab=up3_clock}
N 920 135 870 135 {}
C {wire.sym} 870 155 0 0 {name=CW14}
C {lab_wire.sym} 920 135 0 0 {name=l62 sig_type=std_logic lab=up3_data}
N 920 315 870 315 {}
C {wire.sym} 870 335 0 0 {name=CW15}
C {lab_wire.sym} 920 315 0 0 {name=l63 sig_type=std_logic lab=down3_data}
N 920 405 870 405 {}
C {wire.sym} 870 425 0 0 {name=CW16}
C {lab_wire.sym} 920 405 0 0 {name=l64 sig_type=std_logic lab=down3_clock}
N 20 -30 920 -30 {}
C {lab_pin.sym} 20 -30 0 0 {name=l65 lab=vdd}
N 20 480 920 480 {}
C {lab_pin.sym} 20 480 0 0 {name=l66 lab=vss}
N 20 225 320 225 {}
N 320 225 620 225 {}
N 620 225 920 225 {}
N 920 225 1150 225 {}
N 1150 225 1190 225 {}
C {wire.sym} 1080 245 0 0 {name=CW17}
C {lab_wire.sym} 1000 225 0 0 {name=l67 sig_type=std_logic lab=merge}
T {Output and keeper} 1150 -130 0 0 0.3 0.3 {}
L 4 1150 -95 1600 -95 {}
C {pfet.sym} 1250 180 2 1 {name=NP13 model=pmos_lvt L=20n nfin=10}
T {10 fins: squares slow merge edge} 1295 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 180 0 1 {name=l68 lab=vdd}
C {nfet.sym} 1250 270 0 0 {name=NM13 model=nmos_lvt L=20n nfin=6}
T {6 fins: drives tx_sst input} 1295 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 270 0 1 {name=l69 lab=vss}
N 1270 210 1270 240 {}
C {lab_pin.sym} 1270 150 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1270 300 0 1 {name=l71 lab=vss}
N 1190 180 1230 180 {}
N 1190 180 1190 270 {}
N 1190 270 1230 270 {}
C {pfet.sym} 1500 180 2 1 {name=NP14 model=pmos_lvt L=20n nfin=1}
T {1 fin: weak keeper} 1545 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 180 0 1 {name=l72 lab=vdd}
C {nfet.sym} 1500 270 0 0 {name=NM14 model=nmos_lvt L=20n nfin=1}
T {1 fin: weak keeper} 1545 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l73 lab=vss}
N 1520 210 1520 240 {}
C {lab_pin.sym} 1520 150 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1520 300 0 1 {name=l75 lab=vss}
N 1440 180 1480 180 {}
N 1440 180 1440 270 {}
N 1440 270 1480 270 {}
N 1270 225 1440 225 {}
C {lab_pin.sym} 1360 225 0 1 {name=l76 lab=out}
N 1520 225 1580 225 {}
N 1580 225 1580 540 {}
N 1580 540 1150 540 {}
N 1150 540 1150 225 {}
