v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -540 2900 -540 {}
T {sampler.sch    StrongARM sampler with SR latch and clock gate} -200 -520 0 0 0.4 0.4 {}
L 4 -200 -460 2900 -460 {}
T {Ports} -200 -420 0 0 0.3 0.3 {}
L 4 -200 -385 300 -385 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -250 0 0 {name=p2 lab=vref}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=en}
C {opin.sym} 100 -300 0 0 {name=p5 lab=q}
C {iopin.sym} 100 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} 100 -200 0 0 {name=p7 lab=vss}
T {Clock gate} -100 -130 0 0 0.3 0.3 {}
L 4 -100 -95 450 -95 {}
C {pfet.sym} 0 0 2 1 {name=NP1 model=pmos_lvt L=20n nfin=4}
T {4 fins: clock edge} -10 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {pfet.sym} 150 0 2 1 {name=NP2 model=pmos_lvt L=20n nfin=2}
T {2 fins: static enable} 190 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 0 0 1 {name=l2 lab=vdd}
C {nfet.sym} 0 150 0 0 {name=NM1 model=nmos_lvt L=20n nfin=6}
T {6 fins: stacked pull-down} 45 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=vss}
C {nfet.sym} 0 240 0 0 {name=NM2 model=nmos_lvt L=20n nfin=6}
T {6 fins: stacked pull-down} 45 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=vss}
C {pfet.sym} 350 0 2 1 {name=NP3 model=pmos_lvt L=20n nfin=16}
T {16 fins: fast evaluate edge} 395 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 0 0 1 {name=l5 lab=vdd}
C {nfet.sym} 350 150 0 0 {name=NM3 model=nmos_lvt L=20n nfin=8}
T {8 fins: precharge edge} 395 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 150 0 1 {name=l6 lab=vss}
N 20 -30 370 -30 {}
C {lab_pin.sym} 370 -30 0 1 {name=l7 lab=vdd}
N 20 30 20 120 {}
N 20 60 170 60 {}
N 170 60 170 30 {}
N 20 180 20 210 {}
C {lab_pin.sym} 20 270 0 1 {name=l8 lab=vss}
N -60 0 -20 0 {}
N -60 0 -60 150 {}
N -60 150 -20 150 {}
N -110 75 -60 75 {}
C {lab_pin.sym} -110 75 0 0 {name=l9 lab=clk}
N -60 240 -20 240 {}
C {lab_pin.sym} -60 240 0 0 {name=l10 lab=en}
N 100 0 130 0 {}
C {lab_pin.sym} 100 0 0 0 {name=l11 lab=en}
N 170 60 300 60 {}
N 300 0 330 0 {}
N 300 0 300 150 {}
N 300 150 330 150 {}
N 370 30 370 120 {}
C {lab_pin.sym} 370 180 0 1 {name=l12 lab=vss}
C {wire.sym} 240 80 0 0 {name=CW1}
N 20 195 70 195 {}
C {wire.sym} 70 215 0 0 {name=CW2}
C {wire.sym} 700 95 0 0 {name=CW3}
T {StrongARM} 1000 -130 0 0 0.3 0.3 {}
L 4 1000 -95 1850 -95 {}
C {pfet.sym} 1050 0 2 1 {name=NP6 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 990 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1070 0 0 1 {name=l13 lab=vdd}
C {pfet.sym} 1200 0 2 1 {name=NP4 model=pmos_lvt L=20n nfin=8}
T {8 fins: latch offset} 1140 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vdd}
C {pfet.sym} 1500 0 2 0 {name=NP5 model=pmos_lvt L=20n nfin=8}
T {8 fins: latch offset} 1490 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=vdd}
C {pfet.sym} 1650 0 2 0 {name=NP7 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 1670 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1630 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1200 150 0 0 {name=NM7 model=nmos_lvt L=20n nfin=12}
T {12 fins: latch offset} 1250 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 150 0 1 {name=l17 lab=vss}
C {nfet.sym} 1500 150 0 1 {name=NM8 model=nmos_lvt L=20n nfin=12}
T {12 fins: latch offset} 1250 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 150 0 0 {name=l18 lab=vss}
C {pfet.sym} 1050 180 2 1 {name=NP8 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 920 225 0 0 0.2 0.2 {}
C {lab_pin.sym} 1070 180 0 1 {name=l19 lab=vdd}
C {pfet.sym} 1650 180 2 0 {name=NP9 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 1695 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1630 180 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1200 260 0 0 {name=NM5 model=nmos_lvt L=20n nfin=48}
T {48 fins: input offset} 1030 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 260 0 1 {name=l21 lab=vss}
C {nfet.sym} 1500 260 0 1 {name=NM6 model=nmos_lvt L=20n nfin=48}
T {48 fins: input offset} 1545 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 260 0 0 {name=l22 lab=vss}
C {nfet.sym} 1330 380 0 0 {name=NM4 model=nmos_lvt L=20n nfin=4}
T {4 fins: slow discharge, offset} 1375 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 380 0 1 {name=l23 lab=vss}
N 1070 -30 1630 -30 {}
C {lab_pin.sym} 1070 -30 0 0 {name=l24 lab=vdd}
N 1220 30 1220 120 {}
N 1070 30 1070 60 {}
N 1070 60 1220 60 {}
N 1480 30 1480 120 {}
N 1630 30 1630 60 {}
N 1180 0 1180 150 {}
N 1520 0 1520 150 {}
N 1220 80 1520 80 {}
N 1520 80 2000 80 {}
N 1480 100 1180 100 {}
N 1480 60 1630 60 {}
N 1630 60 1800 60 {}
N 1800 60 1800 330 {}
N 1800 330 2700 330 {}
N 2700 330 2700 240 {}
N 1220 180 1220 230 {}
N 1070 210 1220 210 {}
C {lab_pin.sym} 1070 150 0 0 {name=l25 lab=vdd}
N 1480 180 1480 230 {}
N 1630 210 1480 210 {}
C {lab_pin.sym} 1630 150 0 1 {name=l26 lab=vdd}
N 1100 260 1180 260 {}
C {lab_pin.sym} 1100 260 0 0 {name=l27 lab=in}
N 1520 260 1600 260 {}
C {lab_pin.sym} 1600 260 0 1 {name=l28 lab=vref}
N 1220 290 1220 320 {}
N 1220 320 1480 320 {}
N 1480 320 1480 290 {}
N 1350 320 1350 350 {}
C {lab_pin.sym} 1350 410 0 1 {name=l29 lab=vss}
N 370 30 370 75 {}
N 370 75 950 75 {}
N 950 0 950 380 {}
N 950 0 1030 0 {}
N 950 180 1030 180 {}
N 950 380 1310 380 {}
N 1670 0 1720 0 {}
N 1720 0 1720 180 {}
N 1720 180 1670 180 {}
C {lab_pin.sym} 1720 90 0 1 {name=l30 lab=clk_int}
C {wire.sym} 1420 340 0 0 {name=CW4}
C {wire.sym} 1130 230 0 0 {name=CW5}
C {wire.sym} 1560 230 0 0 {name=CW6}
C {wire.sym} 1130 80 0 0 {name=CW7}
C {wire.sym} 1580 80 0 0 {name=CW8}
T {SR latch} 1950 -130 0 0 0.3 0.3 {}
L 4 1950 -95 2750 -95 {}
C {pfet.sym} 2050 0 2 1 {name=NP10 model=pmos_lvt L=20n nfin=4}
T {4 fins: q drive} 2010 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 2070 0 0 1 {name=l31 lab=vdd}
C {pfet.sym} 2200 0 2 1 {name=NP11 model=pmos_lvt L=20n nfin=2}
T {2 fins: hold} 2170 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 0 0 1 {name=l32 lab=vdd}
C {nfet.sym} 2200 150 0 0 {name=NM9 model=nmos_lvt L=20n nfin=4}
T {4 fins: q drive} 2245 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 150 0 1 {name=l33 lab=vss}
C {nfet.sym} 2200 240 0 0 {name=NM10 model=nmos_lvt L=20n nfin=4}
T {4 fins: q drive} 2245 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 240 0 1 {name=l34 lab=vss}
C {pfet.sym} 2500 0 2 0 {name=NP13 model=pmos_lvt L=20n nfin=2}
T {2 fins: hold} 2470 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 0 0 0 {name=l35 lab=vdd}
C {pfet.sym} 2650 0 2 0 {name=NP12 model=pmos_lvt L=20n nfin=4}
T {4 fins: matches q side} 2590 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 2630 0 0 0 {name=l36 lab=vdd}
C {nfet.sym} 2500 150 0 1 {name=NM11 model=nmos_lvt L=20n nfin=4}
T {4 fins: matches q side} 2545 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 150 0 0 {name=l37 lab=vss}
C {nfet.sym} 2500 240 0 1 {name=NM12 model=nmos_lvt L=20n nfin=4}
T {4 fins: matches q side} 2545 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 240 0 0 {name=l38 lab=vss}
N 2070 -30 2630 -30 {}
C {lab_pin.sym} 2630 -30 0 1 {name=l39 lab=vdd}
N 2070 30 2070 60 {}
N 2070 60 2220 60 {}
N 2220 60 2220 30 {}
N 2220 60 2220 120 {}
N 2220 180 2220 210 {}
C {lab_pin.sym} 2220 270 0 1 {name=l40 lab=vss}
N 2000 0 2030 0 {}
N 2000 0 2000 240 {}
N 2000 240 2180 240 {}
N 2180 0 2180 150 {}
N 2630 30 2630 60 {}
N 2630 60 2480 60 {}
N 2480 60 2480 30 {}
N 2480 60 2480 120 {}
N 2480 180 2480 210 {}
C {lab_pin.sym} 2480 270 0 0 {name=l41 lab=vss}
N 2700 0 2670 0 {}
N 2700 0 2700 240 {}
N 2700 240 2520 240 {}
N 2520 0 2520 150 {}
N 2220 85 2520 85 {}
N 2480 110 2180 110 {}
N 2070 60 2070 120 {}
C {lab_pin.sym} 2070 120 0 0 {name=l42 lab=q}
C {wire.sym} 2580 80 0 0 {name=CW9}
N 2220 195 2160 195 {}
C {wire.sym} 2160 215 0 0 {name=CW10}
N 2480 195 2540 195 {}
C {wire.sym} 2540 215 0 0 {name=CW11}
C {lab_wire.sym} 270 60 0 0 {name=l43 sig_type=std_logic lab=clk_gate_b}
C {lab_wire.sym} 45 195 0 0 {name=l44 sig_type=std_logic lab=clk_gate_stack}
C {lab_wire.sym} 600 75 0 0 {name=l45 sig_type=std_logic lab=clk_int}
C {lab_wire.sym} 1280 320 0 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1170 210 0 0 {name=l47 sig_type=std_logic lab=inner_in}
C {lab_wire.sym} 1600 210 0 0 {name=l48 sig_type=std_logic lab=inner_ref}
C {lab_wire.sym} 1100 60 0 0 {name=l49 sig_type=std_logic lab=out_in}
C {lab_wire.sym} 1670 60 0 0 {name=l50 sig_type=std_logic lab=out_ref}
C {lab_wire.sym} 2610 60 0 0 {name=l51 sig_type=std_logic lab=q_b}
C {lab_wire.sym} 2190 195 0 0 {name=l52 sig_type=std_logic lab=set_stack}
C {lab_wire.sym} 2510 195 0 0 {name=l53 sig_type=std_logic lab=reset_stack}
