v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -540 3400 -540 {}
T {sampler.sch    StrongARM sampler with SR latch and clock gate} -200 -520 0 0 0.4 0.4 {}
L 4 -200 -460 3400 -460 {}
T {Ports} -200 -420 0 0 0.3 0.3 {}
L 4 -200 -385 300 -385 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -250 0 0 {name=p2 lab=vref}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=en}
C {opin.sym} 100 -300 0 0 {name=p5 lab=q}
C {iopin.sym} 100 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} 100 -200 0 0 {name=p7 lab=vss}
T {Clock gate} -100 -100 0 0 0.3 0.3 {}
L 4 -100 -65 900 -65 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt L=20n nfin=4}
T {4 fins: clock edge} 70 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clk_gate_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 300 0 0 0 {name=NP2 model=pmos_lvt L=20n nfin=2}
T {2 fins: static enable} 370 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=clk_gate_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=NM1 model=nmos_lvt L=20n nfin=6}
T {6 fins: stacked pull-down} 70 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=clk_gate_b}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=clk_gate_stack}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {nfet.sym} 0 400 0 0 {name=NM2 model=nmos_lvt L=20n nfin=6}
T {6 fins: stacked pull-down} 70 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=clk_gate_stack}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
C {pfet.sym} 600 0 0 0 {name=NP3 model=pmos_lvt L=20n nfin=16}
T {16 fins: fast evaluate edge} 670 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=clk_int}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=clk_gate_b}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 600 200 0 0 {name=NM3 model=nmos_lvt L=20n nfin=8}
T {8 fins: precharge edge} 670 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=clk_int}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=clk_gate_b}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {StrongARM} 1000 -100 0 0 0.3 0.3 {}
L 4 1000 -65 2100 -65 {}
C {pfet.sym} 1000 0 0 0 {name=NP6 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 1070 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=out_in}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=clk_int}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1300 0 0 0 {name=NP4 model=pmos_lvt L=20n nfin=8}
T {8 fins: latch offset} 1370 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l29 lab=out_in}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=out_ref}
C {lab_pin.sym} 1320 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 1600 0 0 0 {name=NP5 model=pmos_lvt L=20n nfin=8}
T {8 fins: latch offset} 1670 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=out_ref}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=out_in}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1900 0 0 0 {name=NP7 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 1970 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l37 lab=out_ref}
C {lab_pin.sym} 1880 0 0 0 {name=l38 lab=clk_int}
C {lab_pin.sym} 1920 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l40 lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=NP8 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 1070 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=inner_in}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=clk_int}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1300 200 0 0 {name=NM7 model=nmos_lvt L=20n nfin=12}
T {12 fins: latch offset} 1370 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=out_in}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=out_ref}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=inner_in}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
C {nfet.sym} 1600 200 0 0 {name=NM8 model=nmos_lvt L=20n nfin=12}
T {12 fins: latch offset} 1670 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 170 0 0 {name=l49 lab=out_ref}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=out_in}
C {lab_pin.sym} 1620 230 0 0 {name=l51 lab=inner_ref}
C {lab_pin.sym} 1620 200 0 0 {name=l52 lab=vss}
C {pfet.sym} 1900 200 0 0 {name=NP9 model=pmos_lvt L=20n nfin=4}
T {4 fins: precharge} 1970 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 170 0 0 {name=l53 lab=inner_ref}
C {lab_pin.sym} 1880 200 0 0 {name=l54 lab=clk_int}
C {lab_pin.sym} 1920 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1920 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1300 400 0 0 {name=NM5 model=nmos_lvt L=20n nfin=48}
T {48 fins: input offset} 1370 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 0 0 {name=l57 lab=inner_in}
C {lab_pin.sym} 1280 400 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1320 430 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1320 400 0 0 {name=l60 lab=vss}
C {nfet.sym} 1600 400 0 0 {name=NM6 model=nmos_lvt L=20n nfin=48}
T {48 fins: input offset} 1670 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 0 {name=l61 lab=inner_ref}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=vref}
C {lab_pin.sym} 1620 430 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1620 400 0 0 {name=l64 lab=vss}
C {nfet.sym} 1450 600 0 0 {name=NM4 model=nmos_lvt L=20n nfin=4}
T {4 fins: slow discharge, offset} 1520 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1470 570 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 1430 600 0 0 {name=l66 lab=clk_int}
C {lab_pin.sym} 1470 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1470 600 0 0 {name=l68 lab=vss}
T {SR latch} 2300 -100 0 0 0.3 0.3 {}
L 4 2300 -65 3400 -65 {}
C {pfet.sym} 2300 0 0 0 {name=NP10 model=pmos_lvt L=20n nfin=4}
T {4 fins: q drive} 2370 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -30 0 0 {name=l69 lab=q}
C {lab_pin.sym} 2280 0 0 0 {name=l70 lab=out_in}
C {lab_pin.sym} 2320 30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l72 lab=vdd}
C {pfet.sym} 2600 0 0 0 {name=NP11 model=pmos_lvt L=20n nfin=2}
T {2 fins: hold} 2670 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -30 0 0 {name=l73 lab=q}
C {lab_pin.sym} 2580 0 0 0 {name=l74 lab=q_b}
C {lab_pin.sym} 2620 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l76 lab=vdd}
C {nfet.sym} 2300 200 0 0 {name=NM9 model=nmos_lvt L=20n nfin=4}
T {4 fins: q drive} 2370 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 170 0 0 {name=l77 lab=q}
C {lab_pin.sym} 2280 200 0 0 {name=l78 lab=q_b}
C {lab_pin.sym} 2320 230 0 0 {name=l79 lab=set_stack}
C {lab_pin.sym} 2320 200 0 0 {name=l80 lab=vss}
C {nfet.sym} 2300 400 0 0 {name=NM10 model=nmos_lvt L=20n nfin=4}
T {4 fins: q drive} 2370 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 370 0 0 {name=l81 lab=set_stack}
C {lab_pin.sym} 2280 400 0 0 {name=l82 lab=out_in}
C {lab_pin.sym} 2320 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l84 lab=vss}
C {pfet.sym} 2900 0 0 0 {name=NP12 model=pmos_lvt L=20n nfin=4}
T {4 fins: matches q side} 2970 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 -30 0 0 {name=l85 lab=q_b}
C {lab_pin.sym} 2880 0 0 0 {name=l86 lab=out_ref}
C {lab_pin.sym} 2920 30 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l88 lab=vdd}
C {pfet.sym} 3200 0 0 0 {name=NP13 model=pmos_lvt L=20n nfin=2}
T {2 fins: hold} 3270 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -30 0 0 {name=l89 lab=q_b}
C {lab_pin.sym} 3180 0 0 0 {name=l90 lab=q}
C {lab_pin.sym} 3220 30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l92 lab=vdd}
C {nfet.sym} 2900 200 0 0 {name=NM11 model=nmos_lvt L=20n nfin=4}
T {4 fins: matches q side} 2970 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 170 0 0 {name=l93 lab=q_b}
C {lab_pin.sym} 2880 200 0 0 {name=l94 lab=q}
C {lab_pin.sym} 2920 230 0 0 {name=l95 lab=reset_stack}
C {lab_pin.sym} 2920 200 0 0 {name=l96 lab=vss}
C {nfet.sym} 2900 400 0 0 {name=NM12 model=nmos_lvt L=20n nfin=4}
T {4 fins: matches q side} 2970 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 370 0 0 {name=l97 lab=reset_stack}
C {lab_pin.sym} 2880 400 0 0 {name=l98 lab=out_ref}
C {lab_pin.sym} 2920 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2920 400 0 0 {name=l100 lab=vss}
T {Wire loads} 0 700 0 0 0.3 0.3 {}
L 4 0 735 2100 735 {}
C {wire.sym} 0 820 0 0 {name=CW1}
C {lab_pin.sym} 0 800 0 0 {name=l101 lab=clk_gate_b}
C {wire.sym} 200 820 0 0 {name=CW2}
C {lab_pin.sym} 200 800 0 0 {name=l102 lab=clk_gate_stack}
C {wire.sym} 400 820 0 0 {name=CW3}
C {lab_pin.sym} 400 800 0 0 {name=l103 lab=clk_int}
C {wire.sym} 600 820 0 0 {name=CW4}
C {lab_pin.sym} 600 800 0 0 {name=l104 lab=tail}
C {wire.sym} 800 820 0 0 {name=CW5}
C {lab_pin.sym} 800 800 0 0 {name=l105 lab=inner_in}
C {wire.sym} 1000 820 0 0 {name=CW6}
C {lab_pin.sym} 1000 800 0 0 {name=l106 lab=inner_ref}
C {wire.sym} 1200 820 0 0 {name=CW7}
C {lab_pin.sym} 1200 800 0 0 {name=l107 lab=out_in}
C {wire.sym} 1400 820 0 0 {name=CW8}
C {lab_pin.sym} 1400 800 0 0 {name=l108 lab=out_ref}
C {wire.sym} 1600 820 0 0 {name=CW9}
C {lab_pin.sym} 1600 800 0 0 {name=l109 lab=q_b}
C {wire.sym} 1800 820 0 0 {name=CW10}
C {lab_pin.sym} 1800 800 0 0 {name=l110 lab=set_stack}
C {wire.sym} 2000 820 0 0 {name=CW11}
C {lab_pin.sym} 2000 800 0 0 {name=l111 lab=reset_stack}
