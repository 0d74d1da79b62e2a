v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -560 2300 -560 {}
T {clkdiv.sch    divide by 2 and 4, reset synchronised} -100 -540 0 0 0.4 0.4 {}
L 4 -100 -480 2300 -480 {}
T {Ports} -100 -440 0 0 0.3 0.3 {}
L 4 -100 -405 200 -405 {}
C {ipin.sym} -100 -370 0 0 {name=p1 lab=ck}
C {ipin.sym} -100 -340 0 0 {name=p2 lab=rst_n}
C {opin.sym} 50 -370 0 0 {name=p3 lab=clk2g}
C {opin.sym} 50 -340 0 0 {name=p4 lab=clk1g}
C {iopin.sym} 50 -310 0 0 {name=p5 lab=vdd}
C {iopin.sym} 50 -280 0 0 {name=p6 lab=vss}
T {Notes} 350 -440 0 0 0.3 0.3 {}
L 4 350 -405 1250 -405 {}
T {Every flop is a true single-phase flop with no keeper, so ck must run.
rst_n clears the synchroniser and the divide-by-4 flop at once. The synchroniser releases on two falling
ck edges, so the divide-by-2 flop sees its clear removed half a period before the rising edge it starts on.
The divide-by-2 flop is cleared through its precharge node and needs one ck high phase to reach its reset
state, which holds clk2g low.
sync1 pulses high after every falling edge once released (the usual output glitch of this flop). XR2
samples on that same edge and has closed by then, so the pulse does not pass.} 350 -390 0 0 0.2 0.2 {}
T {Reset and synchroniser, falling ck} -100 -220 0 0 0.3 0.3 {}
L 4 -100 -185 800 -185 {}
C {pfet.sym} 120 300 2 1 {name=NPR0 model=pmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 165 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 300 0 1 {name=l1 lab=vdd}
C {nfet.sym} 120 390 0 0 {name=NMR0 model=nmos_lvt L=20n nfin=2}
T {2 fins: four clear gates} 165 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 390 0 1 {name=l2 lab=vss}
N 140 330 140 360 {}
C {lab_pin.sym} 140 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 420 0 1 {name=l4 lab=vss}
N 60 300 100 300 {}
N 60 300 60 390 {}
N 60 390 100 390 {}
C {tspc_fall_set.sym} 400 0 0 0 {name=XR1}
C {lab_pin.sym} 400 -80 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 440 80 0 1 {name=l6 lab=vss}
C {tspc_fall_clear.sym} 700 0 0 0 {name=XR2}
C {lab_pin.sym} 700 -80 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 740 80 0 1 {name=l8 lab=vss}
N 40 -20 320 -20 {}
N 40 -20 40 345 {}
N 40 345 60 345 {}
N 0 160 40 160 {}
C {lab_pin.sym} 0 160 0 0 {name=l9 lab=rst_n}
N 400 80 400 160 {}
N 400 160 40 160 {}
N 480 -20 620 -20 {}
N 100 120 960 120 {}
C {lab_pin.sym} 100 120 0 0 {name=l10 lab=ck}
N 360 80 360 120 {}
N 660 80 660 120 {}
N 140 345 200 345 {}
N 200 345 200 200 {}
N 200 200 1550 200 {}
N 1550 200 1550 500 {}
N 1550 500 1700 500 {}
N 1700 500 1700 380 {}
N 700 80 700 200 {}
T {Divide by 2, rising ck} 850 -220 0 0 0.3 0.3 {}
L 4 850 -185 1600 -185 {}
C {tspc_rise_pre.sym} 1000 0 0 0 {name=XH}
C {lab_pin.sym} 1000 -80 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1040 80 0 1 {name=l12 lab=vss}
N 960 80 960 120 {}
N 780 -20 820 -20 {}
N 820 -20 820 140 {}
N 820 140 1000 140 {}
N 1000 140 1000 80 {}
N 1080 -20 1150 -20 {}
N 1150 -110 1150 45 {}
N 1150 -110 900 -110 {}
N 900 -110 900 -20 {}
N 900 -20 920 -20 {}
C {pfet.sym} 1250 0 2 1 {name=NPH7 model=pmos_lvt L=20n nfin=4}
T {4 fins: drives the 16-fin stage} 1295 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 0 0 1 {name=l13 lab=vdd}
C {nfet.sym} 1250 90 0 0 {name=NMH7 model=nmos_lvt L=20n nfin=4}
T {4 fins: drives the 16-fin stage} 1295 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 90 0 1 {name=l14 lab=vss}
N 1270 30 1270 60 {}
C {lab_pin.sym} 1270 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1270 120 0 1 {name=l16 lab=vss}
N 1190 0 1230 0 {}
N 1190 0 1190 90 {}
N 1190 90 1230 90 {}
C {pfet.sym} 1450 0 2 1 {name=NPH8 model=pmos_lvt L=20n nfin=16}
T {16 fins: four demux4 and a kit INVx2} 1495 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1470 0 0 1 {name=l17 lab=vdd}
C {nfet.sym} 1450 90 0 0 {name=NMH8 model=nmos_lvt L=20n nfin=16}
T {16 fins: four demux4 and a kit INVx2} 1495 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1470 90 0 1 {name=l18 lab=vss}
N 1470 30 1470 60 {}
C {lab_pin.sym} 1470 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1470 120 0 1 {name=l20 lab=vss}
N 1390 0 1430 0 {}
N 1390 0 1390 90 {}
N 1390 90 1430 90 {}
N 1150 45 1190 45 {}
N 1270 45 1390 45 {}
N 1470 45 1620 45 {}
C {lab_pin.sym} 1620 45 0 1 {name=l21 lab=clk2g}
T {Divide by 4, rising clk2g} 1650 -220 0 0 0.3 0.3 {}
L 4 1650 -185 2300 -185 {}
C {tspc_rise_clear.sym} 1700 300 0 0 {name=XQ}
C {lab_pin.sym} 1700 220 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1740 380 0 1 {name=l23 lab=vss}
N 1500 45 1500 420 {}
N 1500 420 1660 420 {}
N 1660 420 1660 380 {}
N 1780 280 1850 280 {}
N 1850 190 1850 345 {}
N 1850 190 1600 190 {}
N 1600 190 1600 280 {}
N 1600 280 1620 280 {}
C {pfet.sym} 1950 300 2 1 {name=NPQ7 model=pmos_lvt L=20n nfin=1}
T {1 fin: one stage} 1995 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 300 0 1 {name=l24 lab=vdd}
C {nfet.sym} 1950 390 0 0 {name=NMQ7 model=nmos_lvt L=20n nfin=1}
T {1 fin: one stage} 1995 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 390 0 1 {name=l25 lab=vss}
N 1970 330 1970 360 {}
C {lab_pin.sym} 1970 270 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1970 420 0 1 {name=l27 lab=vss}
N 1890 300 1930 300 {}
N 1890 300 1890 390 {}
N 1890 390 1930 390 {}
C {pfet.sym} 2150 300 2 1 {name=NPQ8 model=pmos_lvt L=20n nfin=4}
T {4 fins: kit INVx2} 2195 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2170 300 0 1 {name=l28 lab=vdd}
C {nfet.sym} 2150 390 0 0 {name=NMQ8 model=nmos_lvt L=20n nfin=4}
T {4 fins: kit INVx2} 2195 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2170 390 0 1 {name=l29 lab=vss}
N 2170 330 2170 360 {}
C {lab_pin.sym} 2170 270 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2170 420 0 1 {name=l31 lab=vss}
N 2090 300 2130 300 {}
N 2090 300 2090 390 {}
N 2090 390 2130 390 {}
N 1850 345 1890 345 {}
N 1970 345 2090 345 {}
N 2170 345 2300 345 {}
C {lab_pin.sym} 2300 345 0 1 {name=l32 lab=clk1g}
C {wire.sym} 300 220 0 0 {name=CW1}
C {lab_wire.sym} 340 200 0 0 {name=l33 sig_type=std_logic lab=reset}
C {wire.sym} 560 0 0 0 {name=CW2}
C {lab_wire.sym} 600 -20 0 0 {name=l34 sig_type=std_logic lab=sync1}
C {wire.sym} 900 160 0 0 {name=CW3}
C {lab_wire.sym} 940 140 0 0 {name=l35 sig_type=std_logic lab=release_n}
C {wire.sym} 1030 -90 0 0 {name=CW4}
C {lab_wire.sym} 1070 -110 0 0 {name=l36 sig_type=std_logic lab=half}
C {wire.sym} 1350 65 0 0 {name=CW5}
C {lab_wire.sym} 1390 45 0 0 {name=l37 sig_type=std_logic lab=half_drive}
C {wire.sym} 1720 210 0 0 {name=CW6}
C {lab_wire.sym} 1760 190 0 0 {name=l38 sig_type=std_logic lab=quarter}
C {wire.sym} 2050 365 0 0 {name=CW7}
C {lab_wire.sym} 2090 345 0 0 {name=l39 sig_type=std_logic lab=quarter_drive}
