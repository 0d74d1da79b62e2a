v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dl_pd.sch    two edge races of t0 against mid8
------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=t0}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=mid8}
C {opin.sym} -400 -400 0 0 {name=p3 lab=up_rise}
C {opin.sym} -400 -370 0 0 {name=p4 lab=up_fall}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p6 lab=vss}
T {Each race is a mutex that is reset while both of} 0 -160 0 0 0.2 0.2 {}
T {its inputs are low, so it decides once a clock period, and a NAND latch holds the vote until} 0 -130 0 0 0.2 0.2 {}
T {the next race. The t0 and mid8 paths are mirror images apart from the slew compensation.} 0 -100 0 0 0.2 0.2 {}
T {---- Input buffers ----} 0 -10 0 0 0.3 0.3 {}
C {pfet.sym} 0 90 0 0 {name=NPB1 model=pmos_lvt L=20n nfin=1}
T {1 fin: t0 load equals duty_det} -20 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 60 0 0 {name=l1 lab=t0_b}
C {lab_pin.sym} -20 90 0 0 {name=l2 lab=t0}
C {lab_pin.sym} 20 120 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l4 lab=vdd}
C {nfet.sym} 240 90 0 0 {name=NMB1 model=nmos_lvt L=20n nfin=1}
T {1 fin: t0 load equals duty_det} 220 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 60 0 0 {name=l5 lab=t0_b}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=t0}
C {lab_pin.sym} 260 120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 90 0 0 {name=l8 lab=vss}
C {pfet.sym} 480 90 0 0 {name=NPB2 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPB1} 460 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 60 0 0 {name=l9 lab=mid8_b}
C {lab_pin.sym} 460 90 0 0 {name=l10 lab=mid8}
C {lab_pin.sym} 500 120 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 90 0 0 {name=l12 lab=vdd}
C {nfet.sym} 720 90 0 0 {name=NMB2 model=nmos_lvt L=20n nfin=1}
T {1 fin: mirrors NMB1} 700 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 60 0 0 {name=l13 lab=mid8_b}
C {lab_pin.sym} 700 90 0 0 {name=l14 lab=mid8}
C {lab_pin.sym} 740 120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 90 0 0 {name=l16 lab=vss}
C {pfet.sym} 0 230 0 0 {name=NPB3 model=pmos_lvt L=20n nfin=1}
T {1 fin: rising race input} -20 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 200 0 0 {name=l17 lab=t0_d}
C {lab_pin.sym} -20 230 0 0 {name=l18 lab=t0_b}
C {lab_pin.sym} 20 260 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l20 lab=vdd}
C {nfet.sym} 240 230 0 0 {name=NMB3 model=nmos_lvt L=20n nfin=1}
T {1 fin: rising race input} 220 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 200 0 0 {name=l21 lab=t0_d}
C {lab_pin.sym} 220 230 0 0 {name=l22 lab=t0_b}
C {lab_pin.sym} 260 260 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 260 230 0 0 {name=l24 lab=vss}
C {pfet.sym} 480 230 0 0 {name=NPB4 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPB3} 460 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 200 0 0 {name=l25 lab=mid8_d}
C {lab_pin.sym} 460 230 0 0 {name=l26 lab=mid8_b}
C {lab_pin.sym} 500 260 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 500 230 0 0 {name=l28 lab=vdd}
C {nfet.sym} 720 230 0 0 {name=NMB4 model=nmos_lvt L=20n nfin=1}
T {1 fin: mirrors NMB3} 700 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 200 0 0 {name=l29 lab=mid8_d}
C {lab_pin.sym} 700 230 0 0 {name=l30 lab=mid8_b}
C {lab_pin.sym} 740 260 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 740 230 0 0 {name=l32 lab=vss}
C {wire.sym} 0 350 0 0 {name=CW1}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=t0_b}
C {wire.sym} 240 350 0 0 {name=CW2}
C {lab_pin.sym} 240 330 0 0 {name=l34 lab=mid8_b}
C {wire.sym} 480 350 0 0 {name=CW3}
C {lab_pin.sym} 480 330 0 0 {name=l35 lab=t0_d}
C {wire.sym} 720 350 0 0 {name=CW4}
C {lab_pin.sym} 720 330 0 0 {name=l36 lab=mid8_d}
T {---- Slew compensation on t0_b ----} 0 450 0 0 0.3 0.3 {}
T {mid8 carries the trim load, so its edges are two to three times slower than t0's, and the first} 0 490 0 0 0.2 0.2 {}
T {buffer then reads mid8 about 3.5 ps late at the operating code of every corner. Gate load on t0_b} 0 520 0 0 0.2 0.2 {}
T {delays t0's side by that and one or two picoseconds more. mid8 lies past the middle of its stage,} 0 550 0 0 0.2 0.2 {}
T {whose first inverter carries the trim load, so the extra line brings the ring's two wraps back toward} 0 580 0 0 0.2 0.2 {}
T {half a step. The N gates load the upper half of t0_b's swing and so act mostly on the rise race, the} 0 610 0 0 0.2 0.2 {}
T {P gates the lower half and the fall race.} 0 640 0 0 0.2 0.2 {}
C {pfet.sym} 0 730 0 0 {name=NPC1 model=pmos_lvt L=20n nfin=5}
T {5 fins: fall race: mid8 slew offset} -20 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 700 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 730 0 0 {name=l38 lab=t0_b}
C {lab_pin.sym} 20 760 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l40 lab=vdd}
C {nfet.sym} 240 730 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=6}
T {6 fins: rise race: mid8 slew offset} 220 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 700 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 220 730 0 0 {name=l42 lab=t0_b}
C {lab_pin.sym} 260 760 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 260 730 0 0 {name=l44 lab=vss}
T {---- Rise edge race ----} 0 870 0 0 0.3 0.3 {}
C {pfet.sym} 0 970 0 0 {name=NPSR1 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} -20 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 940 0 0 {name=l45 lab=pre_win_rise}
C {lab_pin.sym} -20 970 0 0 {name=l46 lab=t0_d}
C {lab_pin.sym} 20 1000 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 970 0 0 {name=l48 lab=vdd}
C {pfet.sym} 240 970 0 0 {name=NPSR2 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} 220 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 940 0 0 {name=l49 lab=win_rise}
C {lab_pin.sym} 220 970 0 0 {name=l50 lab=mid8_d}
C {lab_pin.sym} 260 1000 0 0 {name=l51 lab=pre_win_rise}
C {lab_pin.sym} 260 970 0 0 {name=l52 lab=vdd}
C {pfet.sym} 480 970 0 0 {name=NPXR1 model=pmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 460 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 940 0 0 {name=l53 lab=win_rise}
C {lab_pin.sym} 460 970 0 0 {name=l54 lab=lose_rise}
C {lab_pin.sym} 500 1000 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 500 970 0 0 {name=l56 lab=vdd}
C {nfet.sym} 720 970 0 0 {name=NMXR1 model=nmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 700 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 940 0 0 {name=l57 lab=win_rise}
C {lab_pin.sym} 700 970 0 0 {name=l58 lab=lose_rise}
C {lab_pin.sym} 740 1000 0 0 {name=l59 lab=low_win_rise}
C {lab_pin.sym} 740 970 0 0 {name=l60 lab=vss}
C {nfet.sym} 960 970 0 0 {name=NMIR1 model=nmos_lvt L=20n nfin=2}
T {2 fins: first edge pulls down} 940 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 940 0 0 {name=l61 lab=low_win_rise}
C {lab_pin.sym} 940 970 0 0 {name=l62 lab=mid8_d}
C {lab_pin.sym} 980 1000 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 980 970 0 0 {name=l64 lab=vss}
C {pfet.sym} 0 1110 0 0 {name=NPSR3 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSR1} -20 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1080 0 0 {name=l65 lab=pre_lose_rise}
C {lab_pin.sym} -20 1110 0 0 {name=l66 lab=mid8_d}
C {lab_pin.sym} 20 1140 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1110 0 0 {name=l68 lab=vdd}
C {pfet.sym} 240 1110 0 0 {name=NPSR4 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSR2} 220 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1080 0 0 {name=l69 lab=lose_rise}
C {lab_pin.sym} 220 1110 0 0 {name=l70 lab=t0_d}
C {lab_pin.sym} 260 1140 0 0 {name=l71 lab=pre_lose_rise}
C {lab_pin.sym} 260 1110 0 0 {name=l72 lab=vdd}
C {pfet.sym} 480 1110 0 0 {name=NPXR2 model=pmos_lvt L=20n nfin=2}
T {2 fins: mirrors NPXR1} 460 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1080 0 0 {name=l73 lab=lose_rise}
C {lab_pin.sym} 460 1110 0 0 {name=l74 lab=win_rise}
C {lab_pin.sym} 500 1140 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 500 1110 0 0 {name=l76 lab=vdd}
C {nfet.sym} 720 1110 0 0 {name=NMXR2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMXR1} 700 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1080 0 0 {name=l77 lab=lose_rise}
C {lab_pin.sym} 700 1110 0 0 {name=l78 lab=win_rise}
C {lab_pin.sym} 740 1140 0 0 {name=l79 lab=low_lose_rise}
C {lab_pin.sym} 740 1110 0 0 {name=l80 lab=vss}
C {nfet.sym} 960 1110 0 0 {name=NMIR2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMIR1} 940 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1080 0 0 {name=l81 lab=low_lose_rise}
C {lab_pin.sym} 940 1110 0 0 {name=l82 lab=t0_d}
C {lab_pin.sym} 980 1140 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 980 1110 0 0 {name=l84 lab=vss}
C {wire.sym} 0 1230 0 0 {name=CW5}
C {lab_pin.sym} 0 1210 0 0 {name=l85 lab=pre_win_rise}
C {wire.sym} 240 1230 0 0 {name=CW6}
C {lab_pin.sym} 240 1210 0 0 {name=l86 lab=pre_lose_rise}
C {wire.sym} 480 1230 0 0 {name=CW7}
C {lab_pin.sym} 480 1210 0 0 {name=l87 lab=low_win_rise}
C {wire.sym} 720 1230 0 0 {name=CW8}
C {lab_pin.sym} 720 1210 0 0 {name=l88 lab=low_lose_rise}
C {wire.sym} 960 1230 0 0 {name=CW9}
C {lab_pin.sym} 960 1210 0 0 {name=l89 lab=win_rise}
C {wire.sym} 1200 1230 0 0 {name=CW10}
C {lab_pin.sym} 1200 1210 0 0 {name=l90 lab=lose_rise}
C {pfet.sym} 0 1330 0 0 {name=NPLR1 model=pmos_lvt L=20n nfin=2}
T {2 fins: sets up_rise when early wins} -20 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1300 0 0 {name=l91 lab=up_rise}
C {lab_pin.sym} -20 1330 0 0 {name=l92 lab=win_rise}
C {lab_pin.sym} 20 1360 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l94 lab=vdd}
C {pfet.sym} 240 1330 0 0 {name=NPLR2 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 220 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1300 0 0 {name=l95 lab=up_rise}
C {lab_pin.sym} 220 1330 0 0 {name=l96 lab=up_rise_b}
C {lab_pin.sym} 260 1360 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 260 1330 0 0 {name=l98 lab=vdd}
C {nfet.sym} 480 1330 0 0 {name=NMLR1 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 460 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1300 0 0 {name=l99 lab=up_rise}
C {lab_pin.sym} 460 1330 0 0 {name=l100 lab=win_rise}
C {lab_pin.sym} 500 1360 0 0 {name=l101 lab=stack_up_rise}
C {lab_pin.sym} 500 1330 0 0 {name=l102 lab=vss}
C {nfet.sym} 720 1330 0 0 {name=NMLR2 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 700 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1300 0 0 {name=l103 lab=stack_up_rise}
C {lab_pin.sym} 700 1330 0 0 {name=l104 lab=up_rise_b}
C {lab_pin.sym} 740 1360 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 740 1330 0 0 {name=l106 lab=vss}
C {pfet.sym} 0 1470 0 0 {name=NPLR3 model=pmos_lvt L=20n nfin=2}
T {2 fins: clears up_rise when late wins} -20 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1440 0 0 {name=l107 lab=up_rise_b}
C {lab_pin.sym} -20 1470 0 0 {name=l108 lab=lose_rise}
C {lab_pin.sym} 20 1500 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1470 0 0 {name=l110 lab=vdd}
C {pfet.sym} 240 1470 0 0 {name=NPLR4 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 220 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1440 0 0 {name=l111 lab=up_rise_b}
C {lab_pin.sym} 220 1470 0 0 {name=l112 lab=up_rise}
C {lab_pin.sym} 260 1500 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 260 1470 0 0 {name=l114 lab=vdd}
C {nfet.sym} 480 1470 0 0 {name=NMLR3 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 460 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1440 0 0 {name=l115 lab=up_rise_b}
C {lab_pin.sym} 460 1470 0 0 {name=l116 lab=lose_rise}
C {lab_pin.sym} 500 1500 0 0 {name=l117 lab=stack_up_rise_b}
C {lab_pin.sym} 500 1470 0 0 {name=l118 lab=vss}
C {nfet.sym} 720 1470 0 0 {name=NMLR4 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 700 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1440 0 0 {name=l119 lab=stack_up_rise_b}
C {lab_pin.sym} 700 1470 0 0 {name=l120 lab=up_rise}
C {lab_pin.sym} 740 1500 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 740 1470 0 0 {name=l122 lab=vss}
C {wire.sym} 0 1590 0 0 {name=CW11}
C {lab_pin.sym} 0 1570 0 0 {name=l123 lab=up_rise_b}
C {wire.sym} 240 1590 0 0 {name=CW12}
C {lab_pin.sym} 240 1570 0 0 {name=l124 lab=stack_up_rise}
C {wire.sym} 480 1590 0 0 {name=CW13}
C {lab_pin.sym} 480 1570 0 0 {name=l125 lab=stack_up_rise_b}
T {---- Fall edge race ----} 0 1690 0 0 0.3 0.3 {}
C {pfet.sym} 0 1790 0 0 {name=NPSF1 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} -20 1830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1760 0 0 {name=l126 lab=pre_win_fall}
C {lab_pin.sym} -20 1790 0 0 {name=l127 lab=t0_b}
C {lab_pin.sym} 20 1820 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 20 1790 0 0 {name=l129 lab=vdd}
C {pfet.sym} 240 1790 0 0 {name=NPSF2 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} 220 1830 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1760 0 0 {name=l130 lab=win_fall}
C {lab_pin.sym} 220 1790 0 0 {name=l131 lab=mid8_b}
C {lab_pin.sym} 260 1820 0 0 {name=l132 lab=pre_win_fall}
C {lab_pin.sym} 260 1790 0 0 {name=l133 lab=vdd}
C {pfet.sym} 480 1790 0 0 {name=NPXF1 model=pmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 460 1830 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1760 0 0 {name=l134 lab=win_fall}
C {lab_pin.sym} 460 1790 0 0 {name=l135 lab=lose_fall}
C {lab_pin.sym} 500 1820 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 500 1790 0 0 {name=l137 lab=vdd}
C {nfet.sym} 720 1790 0 0 {name=NMXF1 model=nmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 700 1830 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1760 0 0 {name=l138 lab=win_fall}
C {lab_pin.sym} 700 1790 0 0 {name=l139 lab=lose_fall}
C {lab_pin.sym} 740 1820 0 0 {name=l140 lab=low_win_fall}
C {lab_pin.sym} 740 1790 0 0 {name=l141 lab=vss}
C {nfet.sym} 960 1790 0 0 {name=NMIF1 model=nmos_lvt L=20n nfin=2}
T {2 fins: first edge pulls down} 940 1830 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1760 0 0 {name=l142 lab=low_win_fall}
C {lab_pin.sym} 940 1790 0 0 {name=l143 lab=mid8_b}
C {lab_pin.sym} 980 1820 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 980 1790 0 0 {name=l145 lab=vss}
C {pfet.sym} 0 1930 0 0 {name=NPSF3 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSF1} -20 1970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1900 0 0 {name=l146 lab=pre_lose_fall}
C {lab_pin.sym} -20 1930 0 0 {name=l147 lab=mid8_b}
C {lab_pin.sym} 20 1960 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 20 1930 0 0 {name=l149 lab=vdd}
C {pfet.sym} 240 1930 0 0 {name=NPSF4 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSF2} 220 1970 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1900 0 0 {name=l150 lab=lose_fall}
C {lab_pin.sym} 220 1930 0 0 {name=l151 lab=t0_b}
C {lab_pin.sym} 260 1960 0 0 {name=l152 lab=pre_lose_fall}
C {lab_pin.sym} 260 1930 0 0 {name=l153 lab=vdd}
C {pfet.sym} 480 1930 0 0 {name=NPXF2 model=pmos_lvt L=20n nfin=2}
T {2 fins: mirrors NPXF1} 460 1970 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1900 0 0 {name=l154 lab=lose_fall}
C {lab_pin.sym} 460 1930 0 0 {name=l155 lab=win_fall}
C {lab_pin.sym} 500 1960 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 500 1930 0 0 {name=l157 lab=vdd}
C {nfet.sym} 720 1930 0 0 {name=NMXF2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMXF1} 700 1970 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1900 0 0 {name=l158 lab=lose_fall}
C {lab_pin.sym} 700 1930 0 0 {name=l159 lab=win_fall}
C {lab_pin.sym} 740 1960 0 0 {name=l160 lab=low_lose_fall}
C {lab_pin.sym} 740 1930 0 0 {name=l161 lab=vss}
C {nfet.sym} 960 1930 0 0 {name=NMIF2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMIF1} 940 1970 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1900 0 0 {name=l162 lab=low_lose_fall}
C {lab_pin.sym} 940 1930 0 0 {name=l163 lab=t0_b}
C {lab_pin.sym} 980 1960 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 980 1930 0 0 {name=l165 lab=vss}
C {wire.sym} 0 2050 0 0 {name=CW14}
C {lab_pin.sym} 0 2030 0 0 {name=l166 lab=pre_win_fall}
C {wire.sym} 240 2050 0 0 {name=CW15}
C {lab_pin.sym} 240 2030 0 0 {name=l167 lab=pre_lose_fall}
C {wire.sym} 480 2050 0 0 {name=CW16}
C {lab_pin.sym} 480 2030 0 0 {name=l168 lab=low_win_fall}
C {wire.sym} 720 2050 0 0 {name=CW17}
C {lab_pin.sym} 720 2030 0 0 {name=l169 lab=low_lose_fall}
C {wire.sym} 960 2050 0 0 {name=CW18}
C {lab_pin.sym} 960 2030 0 0 {name=l170 lab=win_fall}
C {wire.sym} 1200 2050 0 0 {name=CW19}
C {lab_pin.sym} 1200 2030 0 0 {name=l171 lab=lose_fall}
C {pfet.sym} 0 2150 0 0 {name=NPLF1 model=pmos_lvt L=20n nfin=2}
T {2 fins: sets up_fall when early wins} -20 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2120 0 0 {name=l172 lab=up_fall}
C {lab_pin.sym} -20 2150 0 0 {name=l173 lab=win_fall}
C {lab_pin.sym} 20 2180 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 20 2150 0 0 {name=l175 lab=vdd}
C {pfet.sym} 240 2150 0 0 {name=NPLF2 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 220 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 2120 0 0 {name=l176 lab=up_fall}
C {lab_pin.sym} 220 2150 0 0 {name=l177 lab=up_fall_b}
C {lab_pin.sym} 260 2180 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 260 2150 0 0 {name=l179 lab=vdd}
C {nfet.sym} 480 2150 0 0 {name=NMLF1 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 460 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2120 0 0 {name=l180 lab=up_fall}
C {lab_pin.sym} 460 2150 0 0 {name=l181 lab=win_fall}
C {lab_pin.sym} 500 2180 0 0 {name=l182 lab=stack_up_fall}
C {lab_pin.sym} 500 2150 0 0 {name=l183 lab=vss}
C {nfet.sym} 720 2150 0 0 {name=NMLF2 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 700 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2120 0 0 {name=l184 lab=stack_up_fall}
C {lab_pin.sym} 700 2150 0 0 {name=l185 lab=up_fall_b}
C {lab_pin.sym} 740 2180 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 740 2150 0 0 {name=l187 lab=vss}
C {pfet.sym} 0 2290 0 0 {name=NPLF3 model=pmos_lvt L=20n nfin=2}
T {2 fins: clears up_fall when late wins} -20 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2260 0 0 {name=l188 lab=up_fall_b}
C {lab_pin.sym} -20 2290 0 0 {name=l189 lab=lose_fall}
C {lab_pin.sym} 20 2320 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 20 2290 0 0 {name=l191 lab=vdd}
C {pfet.sym} 240 2290 0 0 {name=NPLF4 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 220 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 2260 0 0 {name=l192 lab=up_fall_b}
C {lab_pin.sym} 220 2290 0 0 {name=l193 lab=up_fall}
C {lab_pin.sym} 260 2320 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 260 2290 0 0 {name=l195 lab=vdd}
C {nfet.sym} 480 2290 0 0 {name=NMLF3 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 460 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2260 0 0 {name=l196 lab=up_fall_b}
C {lab_pin.sym} 460 2290 0 0 {name=l197 lab=lose_fall}
C {lab_pin.sym} 500 2320 0 0 {name=l198 lab=stack_up_fall_b}
C {lab_pin.sym} 500 2290 0 0 {name=l199 lab=vss}
C {nfet.sym} 720 2290 0 0 {name=NMLF4 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 700 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2260 0 0 {name=l200 lab=stack_up_fall_b}
C {lab_pin.sym} 700 2290 0 0 {name=l201 lab=up_fall}
C {lab_pin.sym} 740 2320 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 740 2290 0 0 {name=l203 lab=vss}
C {wire.sym} 0 2410 0 0 {name=CW20}
C {lab_pin.sym} 0 2390 0 0 {name=l204 lab=up_fall_b}
C {wire.sym} 240 2410 0 0 {name=CW21}
C {lab_pin.sym} 240 2390 0 0 {name=l205 lab=stack_up_fall}
C {wire.sym} 480 2410 0 0 {name=CW22}
C {lab_pin.sym} 480 2390 0 0 {name=l206 lab=stack_up_fall_b}
