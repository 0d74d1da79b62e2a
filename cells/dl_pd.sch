v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -560 4500 -560 {}
T {dl_pd.sch    two edge races of t0 against mid8} -300 -540 0 0 0.4 0.4 {}
L 4 -300 -480 4500 -480 {}
T {Ports} -300 -440 0 0 0.3 0.3 {}
L 4 -300 -405 200 -405 {}
C {ipin.sym} -300 -370 0 0 {name=p1 lab=t0}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=mid8}
C {opin.sym} -150 -370 0 0 {name=p3 lab=up_rise}
C {opin.sym} -150 -340 0 0 {name=p4 lab=up_fall}
C {iopin.sym} -150 -310 0 0 {name=p5 lab=vdd}
C {iopin.sym} -150 -280 0 0 {name=p6 lab=vss}
T {Notes} 100 -440 0 0 0.3 0.3 {}
L 4 100 -405 1500 -405 {}
T {Each race is a mutex that is reset while both of its inputs are low, so it decides once a clock period,
and a NAND latch holds the vote until the next race. The t0 and mid8 paths are mirror images apart from
the slew compensation. A falling edge at t0 or mid8 is a rising edge at its buffer output, so the fall
race reads the first buffers and the rise race the second.} 100 -390 0 0 0.2 0.2 {}
T {Slew compensation on t0_b} 1700 -440 0 0 0.3 0.3 {}
L 4 1700 -405 1500 -405 {}
T {mid8 carries the trim load, so its edges are slower than t0's, and the first buffer reads mid8 late.
Gate load on t0_b delays t0's side by about as much, and more at the low codes of the slow corners, where
the loop sets the line a few picoseconds past T/2. mid8 lies past the middle of its stage, whose first inverter
carries the trim load, so that extra line brings the ring's two wraps back toward half a step. The N gates load
the upper half of t0_b's swing and so act mostly on the rise race, the P gates the lower half and the fall race.} 1700 -390 0 0 0.2 0.2 {}
T {Input buffers} -300 -150 0 0 0.3 0.3 {}
L 4 -300 -115 800 -115 {}
C {pfet.sym} 0 0 2 1 {name=NPB1 model=pmos_lvt L=20n nfin=1}
T {1 fin: t0 load equals duty_det} 45 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {nfet.sym} 0 90 0 0 {name=NMB1 model=nmos_lvt L=20n nfin=1}
T {1 fin: t0 load equals duty_det} 45 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vss}
N 20 30 20 60 {}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vss}
N -60 0 -20 0 {}
N -60 0 -60 90 {}
N -60 90 -20 90 {}
C {pfet.sym} 450 0 2 1 {name=NPB3 model=pmos_lvt L=20n nfin=1}
T {1 fin: rising race input} 495 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 0 0 1 {name=l5 lab=vdd}
C {nfet.sym} 450 90 0 0 {name=NMB3 model=nmos_lvt L=20n nfin=1}
T {1 fin: rising race input} 495 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 90 0 1 {name=l6 lab=vss}
N 470 30 470 60 {}
C {lab_pin.sym} 470 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 470 120 0 1 {name=l8 lab=vss}
N 390 0 430 0 {}
N 390 0 390 90 {}
N 390 90 430 90 {}
N -140 45 -60 45 {}
C {lab_pin.sym} -140 45 0 0 {name=l9 lab=t0}
N 20 45 200 45 {}
N 200 45 390 45 {}
N 470 45 660 45 {}
C {lab_pin.sym} 660 45 0 1 {name=l10 lab=t0_d}
C {pfet.sym} 0 400 2 1 {name=NPB2 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPB1} 45 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=vdd}
C {nfet.sym} 0 490 0 0 {name=NMB2 model=nmos_lvt L=20n nfin=1}
T {1 fin: mirrors NMB1} 45 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l12 lab=vss}
N 20 430 20 460 {}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l14 lab=vss}
N -60 400 -20 400 {}
N -60 400 -60 490 {}
N -60 490 -20 490 {}
C {pfet.sym} 450 400 2 1 {name=NPB4 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPB3} 495 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 400 0 1 {name=l15 lab=vdd}
C {nfet.sym} 450 490 0 0 {name=NMB4 model=nmos_lvt L=20n nfin=1}
T {1 fin: mirrors NMB3} 495 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 490 0 1 {name=l16 lab=vss}
N 470 430 470 460 {}
C {lab_pin.sym} 470 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 470 520 0 1 {name=l18 lab=vss}
N 390 400 430 400 {}
N 390 400 390 490 {}
N 390 490 430 490 {}
N -140 445 -60 445 {}
C {lab_pin.sym} -140 445 0 0 {name=l19 lab=mid8}
N 20 445 200 445 {}
N 200 445 390 445 {}
N 470 445 660 445 {}
C {lab_pin.sym} 660 445 0 1 {name=l20 lab=mid8_d}
C {wire.sym} 120 65 0 0 {name=CW1}
C {wire.sym} 560 65 0 0 {name=CW2}
C {wire.sym} 120 465 0 0 {name=CW3}
C {wire.sym} 560 465 0 0 {name=CW4}
C {lab_wire.sym} 320 45 0 0 {name=l21 sig_type=std_logic lab=t0_b}
C {lab_wire.sym} 600 45 0 0 {name=l22 sig_type=std_logic lab=t0_d}
C {lab_wire.sym} 320 445 0 0 {name=l23 sig_type=std_logic lab=mid8_b}
C {lab_wire.sym} 600 445 0 0 {name=l24 sig_type=std_logic lab=mid8_d}
C {pfet.sym} 220 150 2 1 {name=NPC1 model=pmos_lvt L=20n nfin=3}
T {3 fins: fall race: mid8 slew offset} 265 145 0 0 0.2 0.2 {}
C {nfet.sym} 220 260 0 0 {name=NMC1 model=nmos_lvt L=20n nfin=5}
T {5 fins: rise race: mid8 slew offset} 265 255 0 0 0.2 0.2 {}
N 200 45 200 150 {}
N 200 150 200 260 {}
N 240 120 290 120 {}
N 290 120 290 180 {}
N 290 180 240 180 {}
N 240 150 290 150 {}
C {lab_pin.sym} 290 120 0 1 {name=l25 lab=vdd}
N 240 230 290 230 {}
N 290 230 290 290 {}
N 290 290 240 290 {}
N 240 260 290 260 {}
C {lab_pin.sym} 290 290 0 1 {name=l26 lab=vss}
T {Rise edge race, early mid8_d against late t0_d} 1000 -150 0 0 0.3 0.3 {}
L 4 1000 -115 2750 -115 {}
C {pfet.sym} 1300 0 2 1 {name=NPSR1 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} 1340 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 0 0 1 {name=l27 lab=vdd}
C {pfet.sym} 1300 90 2 1 {name=NPSR2 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} 1340 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 90 0 1 {name=l28 lab=vdd}
C {nfet.sym} 1300 180 0 0 {name=NMXR1 model=nmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 1345 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 180 0 1 {name=l29 lab=vss}
C {nfet.sym} 1300 270 0 0 {name=NMIR1 model=nmos_lvt L=20n nfin=2}
T {2 fins: first edge pulls down} 1345 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 270 0 1 {name=l30 lab=vss}
C {pfet.sym} 1100 90 2 1 {name=NPXR1 model=pmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 980 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 90 0 1 {name=l31 lab=vdd}
N 1320 30 1320 60 {}
N 1320 120 1320 150 {}
N 1320 210 1320 240 {}
N 1120 120 1320 120 {}
C {lab_pin.sym} 1120 60 0 1 {name=l32 lab=vdd}
N 1280 0 1250 0 {}
C {lab_pin.sym} 1250 0 0 0 {name=l33 lab=t0_d}
N 1280 90 1250 90 {}
C {lab_pin.sym} 1250 90 0 0 {name=l34 lab=mid8_d}
N 1280 270 1250 270 {}
C {lab_pin.sym} 1250 270 0 0 {name=l35 lab=mid8_d}
C {pfet.sym} 1780 0 2 0 {name=NPSR3 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSR1} 1580 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 0 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1780 90 2 0 {name=NPSR4 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSR2} 1580 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 90 0 0 {name=l37 lab=vdd}
C {nfet.sym} 1780 180 0 1 {name=NMXR2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMXR1} 1580 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 180 0 0 {name=l38 lab=vss}
C {nfet.sym} 1780 270 0 1 {name=NMIR2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMIR1} 1580 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 270 0 0 {name=l39 lab=vss}
C {pfet.sym} 1980 90 2 0 {name=NPXR2 model=pmos_lvt L=20n nfin=2}
T {2 fins: mirrors NPXR1} 2040 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 90 0 0 {name=l40 lab=vdd}
N 1760 30 1760 60 {}
N 1760 120 1760 150 {}
N 1760 210 1760 240 {}
N 1960 120 1760 120 {}
C {lab_pin.sym} 1960 60 0 0 {name=l41 lab=vdd}
N 1800 0 1830 0 {}
C {lab_pin.sym} 1830 0 0 1 {name=l42 lab=mid8_d}
N 1800 90 1830 90 {}
C {lab_pin.sym} 1830 90 0 1 {name=l43 lab=t0_d}
N 1800 270 1830 270 {}
C {lab_pin.sym} 1830 270 0 1 {name=l44 lab=t0_d}
N 1320 -30 1760 -30 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l45 lab=vdd}
N 1320 300 1760 300 {}
C {lab_pin.sym} 1760 300 0 1 {name=l46 lab=vss}
N 1080 90 1040 90 {}
N 1040 90 1040 180 {}
N 1040 180 1280 180 {}
N 2000 90 2040 90 {}
N 2040 90 2040 180 {}
N 2040 180 1800 180 {}
N 1320 135 2040 135 {}
N 1760 145 1040 145 {}
C {pfet.sym} 2230 0 2 1 {name=NPLR1 model=pmos_lvt L=20n nfin=2}
T {2 fins: sets up_rise when early wins} 2190 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 2250 0 0 1 {name=l47 lab=vdd}
C {pfet.sym} 2380 0 2 1 {name=NPLR2 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 2360 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 0 0 1 {name=l48 lab=vdd}
C {nfet.sym} 2380 150 0 0 {name=NMLR1 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 2425 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 150 0 1 {name=l49 lab=vss}
C {nfet.sym} 2380 240 0 0 {name=NMLR2 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 2425 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 240 0 1 {name=l50 lab=vss}
C {pfet.sym} 2680 0 2 0 {name=NPLR4 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 2640 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 0 0 0 {name=l51 lab=vdd}
C {pfet.sym} 2830 0 2 0 {name=NPLR3 model=pmos_lvt L=20n nfin=2}
T {2 fins: clears up_rise when late wins} 2770 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 2810 0 0 0 {name=l52 lab=vdd}
C {nfet.sym} 2680 150 0 1 {name=NMLR3 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 2725 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 150 0 0 {name=l53 lab=vss}
C {nfet.sym} 2680 240 0 1 {name=NMLR4 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 2725 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 240 0 0 {name=l54 lab=vss}
N 2250 -30 2810 -30 {}
C {lab_pin.sym} 2810 -30 0 1 {name=l55 lab=vdd}
N 2250 30 2250 60 {}
N 2250 60 2400 60 {}
N 2400 60 2400 30 {}
N 2400 60 2400 120 {}
N 2400 180 2400 210 {}
C {lab_pin.sym} 2400 270 0 1 {name=l56 lab=vss}
N 2180 0 2210 0 {}
N 2180 0 2180 150 {}
N 2180 150 2360 150 {}
N 2360 0 2330 0 {}
N 2330 0 2330 240 {}
N 2330 240 2360 240 {}
N 2810 30 2810 60 {}
N 2810 60 2660 60 {}
N 2660 60 2660 30 {}
N 2660 60 2660 120 {}
N 2660 180 2660 210 {}
C {lab_pin.sym} 2660 270 0 0 {name=l57 lab=vss}
N 2880 0 2850 0 {}
N 2880 0 2880 150 {}
N 2880 150 2700 150 {}
N 2700 0 2730 0 {}
N 2730 0 2730 240 {}
N 2730 240 2700 240 {}
N 2400 85 2730 85 {}
N 2660 110 2330 110 {}
N 2250 60 2250 120 {}
C {lab_pin.sym} 2250 120 0 1 {name=l58 lab=up_rise}
N 2040 135 2180 135 {}
N 1040 180 1040 360 {}
N 1040 360 2930 360 {}
N 2930 360 2930 150 {}
N 2930 150 2880 150 {}
C {lab_wire.sym} 1320 45 0 0 {name=l59 sig_type=std_logic lab=pre_win_rise}
C {lab_wire.sym} 1760 45 0 0 {name=l60 sig_type=std_logic lab=pre_lose_rise}
C {lab_wire.sym} 1320 225 0 0 {name=l61 sig_type=std_logic lab=low_win_rise}
C {lab_wire.sym} 1760 225 0 0 {name=l62 sig_type=std_logic lab=low_lose_rise}
N 1320 45 1380 45 {}
C {wire.sym} 1380 65 0 0 {name=CW5}
N 1760 45 1700 45 {}
C {wire.sym} 1700 65 0 0 {name=CW6}
N 1320 225 1380 225 {}
C {wire.sym} 1380 245 0 0 {name=CW7}
N 1760 225 1700 225 {}
C {wire.sym} 1700 245 0 0 {name=CW8}
C {wire.sym} 1640 155 0 0 {name=CW9}
C {wire.sym} 1400 165 0 0 {name=CW10}
C {lab_wire.sym} 1520 135 0 0 {name=l63 sig_type=std_logic lab=win_rise}
C {lab_wire.sym} 1700 145 0 0 {name=l64 sig_type=std_logic lab=lose_rise}
C {wire.sym} 2770 80 0 0 {name=CW11}
C {lab_wire.sym} 2750 60 0 0 {name=l65 sig_type=std_logic lab=up_rise_b}
N 2400 195 2340 195 {}
C {wire.sym} 2340 215 0 0 {name=CW12}
C {lab_wire.sym} 2370 195 0 0 {name=l66 sig_type=std_logic lab=stack_up_rise}
N 2660 195 2720 195 {}
C {wire.sym} 2720 215 0 0 {name=CW13}
C {lab_wire.sym} 2690 195 0 0 {name=l67 sig_type=std_logic lab=stack_up_rise_b}
T {Fall edge race, early mid8_b against late t0_b} 3100 -150 0 0 0.3 0.3 {}
L 4 3100 -115 4850 -115 {}
C {pfet.sym} 3400 0 2 1 {name=NPSF1 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} 3440 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 0 0 1 {name=l68 lab=vdd}
C {pfet.sym} 3400 90 2 1 {name=NPSF2 model=pmos_lvt L=20n nfin=1}
T {1 fin: reset when both inputs low} 3440 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 90 0 1 {name=l69 lab=vdd}
C {nfet.sym} 3400 180 0 0 {name=NMXF1 model=nmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 3445 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 180 0 1 {name=l70 lab=vss}
C {nfet.sym} 3400 270 0 0 {name=NMIF1 model=nmos_lvt L=20n nfin=2}
T {2 fins: first edge pulls down} 3445 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 270 0 1 {name=l71 lab=vss}
C {pfet.sym} 3200 90 2 1 {name=NPXF1 model=pmos_lvt L=20n nfin=2}
T {2 fins: regeneration} 3080 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 90 0 1 {name=l72 lab=vdd}
N 3420 30 3420 60 {}
N 3420 120 3420 150 {}
N 3420 210 3420 240 {}
N 3220 120 3420 120 {}
C {lab_pin.sym} 3220 60 0 1 {name=l73 lab=vdd}
N 3380 0 3350 0 {}
C {lab_pin.sym} 3350 0 0 0 {name=l74 lab=t0_b}
N 3380 90 3350 90 {}
C {lab_pin.sym} 3350 90 0 0 {name=l75 lab=mid8_b}
N 3380 270 3350 270 {}
C {lab_pin.sym} 3350 270 0 0 {name=l76 lab=mid8_b}
C {pfet.sym} 3880 0 2 0 {name=NPSF3 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSF1} 3680 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 3860 0 0 0 {name=l77 lab=vdd}
C {pfet.sym} 3880 90 2 0 {name=NPSF4 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NPSF2} 3680 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 3860 90 0 0 {name=l78 lab=vdd}
C {nfet.sym} 3880 180 0 1 {name=NMXF2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMXF1} 3680 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 3860 180 0 0 {name=l79 lab=vss}
C {nfet.sym} 3880 270 0 1 {name=NMIF2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NMIF1} 3680 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3860 270 0 0 {name=l80 lab=vss}
C {pfet.sym} 4080 90 2 0 {name=NPXF2 model=pmos_lvt L=20n nfin=2}
T {2 fins: mirrors NPXF1} 4140 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 4060 90 0 0 {name=l81 lab=vdd}
N 3860 30 3860 60 {}
N 3860 120 3860 150 {}
N 3860 210 3860 240 {}
N 4060 120 3860 120 {}
C {lab_pin.sym} 4060 60 0 0 {name=l82 lab=vdd}
N 3900 0 3930 0 {}
C {lab_pin.sym} 3930 0 0 1 {name=l83 lab=mid8_b}
N 3900 90 3930 90 {}
C {lab_pin.sym} 3930 90 0 1 {name=l84 lab=t0_b}
N 3900 270 3930 270 {}
C {lab_pin.sym} 3930 270 0 1 {name=l85 lab=t0_b}
N 3420 -30 3860 -30 {}
C {lab_pin.sym} 3420 -30 0 0 {name=l86 lab=vdd}
N 3420 300 3860 300 {}
C {lab_pin.sym} 3860 300 0 1 {name=l87 lab=vss}
N 3180 90 3140 90 {}
N 3140 90 3140 180 {}
N 3140 180 3380 180 {}
N 4100 90 4140 90 {}
N 4140 90 4140 180 {}
N 4140 180 3900 180 {}
N 3420 135 4140 135 {}
N 3860 145 3140 145 {}
C {pfet.sym} 4330 0 2 1 {name=NPLF1 model=pmos_lvt L=20n nfin=2}
T {2 fins: sets up_fall when early wins} 4290 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 4350 0 0 1 {name=l88 lab=vdd}
C {pfet.sym} 4480 0 2 1 {name=NPLF2 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 4460 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 0 0 1 {name=l89 lab=vdd}
C {nfet.sym} 4480 150 0 0 {name=NMLF1 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 4525 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 150 0 1 {name=l90 lab=vss}
C {nfet.sym} 4480 240 0 0 {name=NMLF2 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 4525 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 240 0 1 {name=l91 lab=vss}
C {pfet.sym} 4780 0 2 0 {name=NPLF4 model=pmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 4740 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 0 0 0 {name=l92 lab=vdd}
C {pfet.sym} 4930 0 2 0 {name=NPLF3 model=pmos_lvt L=20n nfin=2}
T {2 fins: clears up_fall when late wins} 4870 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 4910 0 0 0 {name=l93 lab=vdd}
C {nfet.sym} 4780 150 0 1 {name=NMLF3 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 4825 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 150 0 0 {name=l94 lab=vss}
C {nfet.sym} 4780 240 0 1 {name=NMLF4 model=nmos_lvt L=20n nfin=2}
T {2 fins: holds between races} 4825 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 240 0 0 {name=l95 lab=vss}
N 4350 -30 4910 -30 {}
C {lab_pin.sym} 4910 -30 0 1 {name=l96 lab=vdd}
N 4350 30 4350 60 {}
N 4350 60 4500 60 {}
N 4500 60 4500 30 {}
N 4500 60 4500 120 {}
N 4500 180 4500 210 {}
C {lab_pin.sym} 4500 270 0 1 {name=l97 lab=vss}
N 4280 0 4310 0 {}
N 4280 0 4280 150 {}
N 4280 150 4460 150 {}
N 4460 0 4430 0 {}
N 4430 0 4430 240 {}
N 4430 240 4460 240 {}
N 4910 30 4910 60 {}
N 4910 60 4760 60 {}
N 4760 60 4760 30 {}
N 4760 60 4760 120 {}
N 4760 180 4760 210 {}
C {lab_pin.sym} 4760 270 0 0 {name=l98 lab=vss}
N 4980 0 4950 0 {}
N 4980 0 4980 150 {}
N 4980 150 4800 150 {}
N 4800 0 4830 0 {}
N 4830 0 4830 240 {}
N 4830 240 4800 240 {}
N 4500 85 4830 85 {}
N 4760 110 4430 110 {}
N 4350 60 4350 120 {}
C {lab_pin.sym} 4350 120 0 1 {name=l99 lab=up_fall}
N 4140 135 4280 135 {}
N 3140 180 3140 360 {}
N 3140 360 5030 360 {}
N 5030 360 5030 150 {}
N 5030 150 4980 150 {}
C {lab_wire.sym} 3420 45 0 0 {name=l100 sig_type=std_logic lab=pre_win_fall}
C {lab_wire.sym} 3860 45 0 0 {name=l101 sig_type=std_logic lab=pre_lose_fall}
C {lab_wire.sym} 3420 225 0 0 {name=l102 sig_type=std_logic lab=low_win_fall}
C {lab_wire.sym} 3860 225 0 0 {name=l103 sig_type=std_logic lab=low_lose_fall}
N 3420 45 3480 45 {}
C {wire.sym} 3480 65 0 0 {name=CW14}
N 3860 45 3800 45 {}
C {wire.sym} 3800 65 0 0 {name=CW15}
N 3420 225 3480 225 {}
C {wire.sym} 3480 245 0 0 {name=CW16}
N 3860 225 3800 225 {}
C {wire.sym} 3800 245 0 0 {name=CW17}
C {wire.sym} 3740 155 0 0 {name=CW18}
C {wire.sym} 3500 165 0 0 {name=CW19}
C {lab_wire.sym} 3620 135 0 0 {name=l104 sig_type=std_logic lab=win_fall}
C {lab_wire.sym} 3800 145 0 0 {name=l105 sig_type=std_logic lab=lose_fall}
C {wire.sym} 4870 80 0 0 {name=CW20}
C {lab_wire.sym} 4850 60 0 0 {name=l106 sig_type=std_logic lab=up_fall_b}
N 4500 195 4440 195 {}
C {wire.sym} 4440 215 0 0 {name=CW21}
C {lab_wire.sym} 4470 195 0 0 {name=l107 sig_type=std_logic lab=stack_up_fall}
N 4760 195 4820 195 {}
C {wire.sym} 4820 215 0 0 {name=CW22}
C {lab_wire.sym} 4790 195 0 0 {name=l108 sig_type=std_logic lab=stack_up_fall_b}
