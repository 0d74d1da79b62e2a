v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
duty_det.sch    Chopped integrate-and-dump duty detector of tap t4
------------------------------------------------------------} -200 -520 0 0 0.4 0.4 {}
T {The pump charges x while its input u is high and discharges it while u is low. Chop low passes t4
to u and chop high its complement, and the logic inverts the decision taken with chop high.
Everything behind the chop switches is then common to both phases and its offset cancels in
the mean of the two phases' flip points. Only I, X and the chop switches stand before it.
dump is retimed on u, so each window opens and closes on a rising edge of u, exactly 16 periods
(8 at half speed) apart, and the comparator fires on the edge that closes it. x and y are
released from vm together and y holds the start level for the comparator.
dup is valid from one period after dump rises until dump next falls. Every internal net carries its
0.15 fF wire load (CW1 to CW48) where it is drawn.} -200 -400 0 0 0.25 0.25 {}
C {ipin.sym} -200 50 0 0 {name=p1 lab=t4}
C {ipin.sym} -200 1250 0 0 {name=p2 lab=dump}
C {ipin.sym} -200 1750 0 0 {name=p3 lab=chop}
C {opin.sym} 3300 250 0 0 {name=p4 lab=dup}
C {iopin.sym} -200 -150 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -110 0 0 {name=p6 lab=vss}
T {---- input and chop ----} -40 -120 0 0 0.3 0.3 {}
C {wire.sym} 900 470 0 0 {name=CW7}
C {nfet.sym} 1380 400 0 0 {name=NNW model=nmos_lvt L=20n nfin=2}
T {1+1 fins: the tap load
the line's dummies match} -10 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
N -200 50 -20 50 {lab=t4}
N -20 0 -20 50 {lab=t4}
N -20 50 -20 100 {lab=t4}
N 20 30 20 50 {lab=n1}
N 20 50 20 70 {lab=n1}
N 20 50 100 50 {lab=n1}
N 100 50 180 50 {lab=n1}
C {res.sym} 1000 200 0 0 {name=RB value="'20k*rspread'" m=1}
C {nfet.sym} 380 1350 0 0 {name=NNF2 model=nmos_lvt L=20n nfin=1}
T {1+1 fins: as I, so n1 and n2
match; half its asymmetry stays
in the chopped flip} 190 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
N 180 0 180 50 {lab=n1}
N 180 50 180 100 {lab=n1}
N 220 30 220 50 {lab=n2}
N 220 50 220 70 {lab=n2}
N 220 50 300 50 {lab=n2}
N 300 50 380 50 {lab=n2}
C {pfet.sym} 1180 100 2 1 {name=NPR2 model=pmos_lvt L=20n nfin=4}
C {pfet.sym} 980 1150 2 1 {name=NPG3 model=pmos_lvt L=20n nfin=1}
T {1+1 fins: dummy gate,
n2 loaded as n1 is by X} 390 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 70 0 1 {name=l14 lab=vss}
N 380 0 380 50 {lab=n2}
N 380 50 380 100 {lab=n2}
N 100 50 100 340 {lab=n1}
N 100 340 100 740 {lab=n1}
N 100 340 570 340 {lab=n1}
N 100 740 570 740 {lab=n1}
N 300 50 300 540 {lab=n2}
N 300 540 300 940 {lab=n2}
N 300 540 570 540 {lab=n2}
N 300 940 570 940 {lab=n2}
C {pfet.sym} 780 1250 2 1 {name=NPG2 model=pmos_lvt L=20n nfin=1}
C {wire.sym} 1220 130 3 0 {name=CW11}
T {A: n1 to v, chop low} 660 290 0 0 0.15 0.15 {}
C {nfet.sym} 2380 600 0 0 {name=NNT model=nmos_lvt L=20n nfin=16}
C {nfet.sym} 0 100 0 0 {name=NNI model=nmos_lvt L=20n nfin=1}
T {B: n2 to v, chop high} 660 490 0 0 0.15 0.15 {}
C {wire.sym} 420 1380 3 0 {name=CW25}
C {wire.sym} 2200 560 0 0 {name=CW20}
T {C: n1 to w, chop high} 660 690 0 0 0.15 0.15 {}
C {nfet.sym} 600 700 1 0 {name=NNTC model=nmos_lvt L=20n nfin=1}
C {nfet.sym} 2520 500 0 1 {name=NNIN model=nmos_lvt L=20n nfin=48}
T {D: n2 to w, chop low} 660 890 0 0 0.15 0.15 {}
T {1 fin each: n1 and n2 each drive
one open and one closed switch in
either phase, so their loads stay
equal when chop changes} 700 940 0 0 0.15 0.15 {}
N 570 320 570 340 {lab=n1}
N 570 340 570 360 {lab=n1}
N 630 320 630 360 {lab=v}
N 570 520 570 540 {lab=n2}
N 570 540 570 560 {lab=n2}
N 630 520 630 560 {lab=v}
N 630 360 630 450 {lab=v}
N 630 450 630 520 {lab=v}
N 570 720 570 740 {lab=n1}
N 570 740 570 760 {lab=n1}
N 630 720 630 760 {lab=w}
N 570 920 570 940 {lab=n2}
N 570 940 570 960 {lab=n2}
N 630 920 630 960 {lab=w}
N 630 760 630 850 {lab=w}
N 630 850 630 920 {lab=w}
C {lab_pin.sym} 600 280 3 0 {name=l15 lab=chopb}
C {lab_pin.sym} 600 400 1 0 {name=l16 lab=chopt}
C {lab_pin.sym} 600 480 3 0 {name=l17 lab=chopt}
C {lab_pin.sym} 600 600 1 0 {name=l18 lab=chopb}
C {lab_pin.sym} 600 680 3 0 {name=l19 lab=chopt}
C {lab_pin.sym} 600 800 1 0 {name=l20 lab=chopb}
C {lab_pin.sym} 600 880 3 0 {name=l21 lab=chopb}
C {lab_pin.sym} 600 1000 1 0 {name=l22 lab=chopt}
C {lab_pin.sym} 600 320 1 1 {name=l23 lab=vss}
C {lab_pin.sym} 600 360 3 1 {name=l24 lab=vdd}
C {lab_pin.sym} 600 520 1 1 {name=l25 lab=vss}
C {lab_pin.sym} 600 560 3 1 {name=l26 lab=vdd}
C {lab_pin.sym} 600 720 1 1 {name=l27 lab=vss}
C {lab_pin.sym} 600 760 3 1 {name=l28 lab=vdd}
C {lab_pin.sym} 600 920 1 1 {name=l29 lab=vss}
C {lab_pin.sym} 600 960 3 1 {name=l30 lab=vdd}
C {wire.sym} 2620 450 3 0 {name=CW42}
C {capa.sym} 1500 450 0 0 {name=CX value="'160f*cspread'" m=1}
T {2 fins: drives the
flops' clocks} 840 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 820 530 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l34 lab=vss}
N 630 450 700 450 {lab=v}
N 700 450 780 450 {lab=v}
N 780 400 780 450 {lab=v}
N 780 450 780 500 {lab=v}
N 820 430 820 450 {lab=u}
N 820 450 820 470 {lab=u}
N 820 450 900 450 {lab=u}
C {lab_wire.sym} 880 450 0 0 {name=l35 lab=u}
C {wire.sym} 1020 330 3 0 {name=CW10}
C {pfet.sym} 1600 1450 2 1 {name=NPK1 model=pmos_lvt L=20n nfin=2}
T {2 fins: as U, drives
the pump switches} 840 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l39 lab=vss}
N 630 850 700 850 {lab=w}
N 700 850 780 850 {lab=w}
N 780 800 780 850 {lab=w}
N 780 850 780 900 {lab=w}
N 820 830 820 850 {lab=ub}
N 820 850 820 870 {lab=ub}
N 820 850 1250 850 {lab=ub}
T {---- pump and integrator ----} 960 -120 0 0 0.3 0.3 {}
C {nfet.sym} 580 1450 0 0 {name=NNF3 model=nmos_lvt L=20n nfin=2}
T {20k: about 12 uA of pump current} 1020 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 170 3 0 {name=l40 lab=vdd}
C {nfet.sym} 980 400 0 0 {name=NNR2 model=nmos_lvt L=20n nfin=4}
C {wire.sym} 300 960 0 0 {name=CW2}
T {4+4 fins stacked:
reference of both
stacked sources} 860 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 300 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1000 400 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1000 430 0 1 {name=l43 lab=vss}
N 1000 230 1000 250 {lab=nb}
N 1000 250 1000 270 {lab=nb}
N 960 250 1000 250 {lab=nb}
N 960 250 960 300 {lab=nb}
N 960 300 960 400 {lab=nb}
N 960 400 960 460 {lab=nb}
N 1000 330 1000 370 {lab=nr}
N 960 460 1160 460 {lab=nb}
C {lab_wire.sym} 1060 460 0 0 {name=l44 lab=nb}
C {pfet.sym} 1380 100 2 1 {name=NPP2 model=pmos_lvt L=20n nfin=4}
C {nfet.sym} 1180 1250 0 0 {name=NNA1 model=nmos_lvt L=20n nfin=2}
C {wire.sym} 1420 430 3 0 {name=CW17}
C {pfet.sym} 2180 300 2 1 {name=NPC1 model=pmos_lvt L=20n nfin=2}
T {4+4 fins each: copy the reference
into the PMOS reference} 1100 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1200 100 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1200 200 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1200 300 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1200 400 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1200 430 0 1 {name=l50 lab=vss}
N 1200 130 1200 170 {lab=pr}
N 1200 230 1200 250 {lab=pb}
N 1200 250 1200 270 {lab=pb}
N 1160 250 1200 250 {lab=pb}
N 1160 100 1160 200 {lab=pb}
N 1160 100 1160 40 {lab=pb}
N 1160 40 1360 40 {lab=pb}
N 1360 40 1360 100 {lab=pb}
N 1160 200 1160 250 {lab=pb}
N 1200 330 1200 370 {lab=nm}
N 1160 300 1160 400 {lab=nb}
N 1160 400 1160 460 {lab=nb}
N 1160 460 1160 550 {lab=nb}
N 1160 550 1360 550 {lab=nb}
C {lab_wire.sym} 1260 40 0 0 {name=l51 lab=pb}
C {pfet.sym} 600 380 3 0 {name=NPTA model=pmos_lvt L=20n nfin=1}
C {wire.sym} 100 760 0 0 {name=CW1}
C {wire.sym} 3080 460 3 0 {name=CW45}
C {pfet.sym} 1180 1150 2 1 {name=NPA1 model=pmos_lvt L=20n nfin=1}
C {wire.sym} 2100 340 1 0 {name=CW43}
C {wire.sym} 960 230 2 0 {name=CW9}
T {4+4 fins stacked: source,
twice the output resistance
of one device} 1440 60 0 0 0.15 0.15 {}
T {2 fins: switches} 1420 300 0 0 0.15 0.15 {}
T {4+4 fins stacked: sink} 1420 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 70 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1400 100 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1400 200 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1400 300 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1400 400 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1400 500 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1400 600 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1400 630 0 1 {name=l59 lab=vss}
N 1400 130 1400 170 {lab=pk}
N 1400 230 1400 270 {lab=ps}
N 1400 330 1400 350 {lab=x}
N 1400 350 1400 370 {lab=x}
N 1400 430 1400 470 {lab=ns}
N 1400 530 1400 570 {lab=nk}
N 1360 100 1360 200 {lab=pb}
N 1360 300 1360 350 {lab=ub}
N 1360 350 1360 400 {lab=ub}
N 1360 500 1360 550 {lab=nb}
N 1360 550 1360 600 {lab=nb}
N 1250 850 1250 350 {lab=ub}
N 1250 350 1360 350 {lab=ub}
C {lab_wire.sym} 1300 350 0 0 {name=l60 lab=ub}
N 1400 350 1500 350 {lab=x}
N 1500 350 1500 420 {lab=x}
N 1500 350 1540 350 {lab=x}
C {lab_wire.sym} 1480 350 0 0 {name=l61 lab=x}
C {nfet.sym} 780 1350 0 0 {name=NNG2 model=nmos_lvt L=20n nfin=1}
T {160 fF: ripple 8 mV
a half period at 4 GHz} 1420 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 480 0 0 {name=l62 lab=vss}
T {---- reference and equaliser ----} 1560 -120 0 0 0.3 0.3 {}
C {wire.sym} 2920 730 3 0 {name=CW47}
C {wire.sym} 1700 1520 0 0 {name=CW38}
T {6k over 4k: vm at 0.4 vdd, where the pump's
currents match at ss and ff, stiff enough that
a dump moves it by a few mV} 1620 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 120 3 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1600 280 1 0 {name=l64 lab=vss}
N 1600 180 1600 200 {lab=vm}
N 1600 200 1600 220 {lab=vm}
N 1600 200 1700 200 {lab=vm}
N 1700 200 1700 220 {lab=vm}
N 1700 200 1760 200 {lab=vm}
N 1760 200 1760 540 {lab=vm}
C {lab_wire.sym} 1740 200 0 0 {name=l65 lab=vm}
C {pfet.sym} 2280 300 2 1 {name=NPLP model=pmos_lvt L=20n nfin=8}
T {400 fF: holds vm} 1720 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 280 1 0 {name=l66 lab=vss}
N 1540 350 1540 540 {lab=x}
N 1540 540 1570 540 {lab=x}
C {pfet.sym} 980 1250 2 1 {name=NPG4 model=pmos_lvt L=20n nfin=1}
C {pfet.sym} 2620 300 2 0 {name=NPC2 model=pmos_lvt L=20n nfin=2}
N 1570 520 1570 540 {lab=x}
N 1570 540 1570 560 {lab=x}
N 1630 520 1630 540 {lab=vm}
N 1630 540 1630 560 {lab=vm}
N 1630 540 1760 540 {lab=vm}
N 1760 540 1870 540 {lab=vm}
C {lab_pin.sym} 1600 480 3 0 {name=l67 lab=sh}
C {lab_pin.sym} 1600 600 1 0 {name=l68 lab=shb}
C {lab_pin.sym} 1600 520 1 1 {name=l69 lab=vss}
C {lab_pin.sym} 1600 560 3 1 {name=l70 lab=vdd}
C {nfet.sym} 2880 300 0 0 {name=NMS1 model=nmos_lvt L=20n nfin=1}
C {nfet.sym} 0 1300 0 0 {name=NND1 model=nmos_lvt L=20n nfin=1}
T {6+6 fins each: x and y settle to vm within the dump
and carry the same charge off their switches} 1560 640 0 0 0.15 0.15 {}
N 1870 520 1870 540 {lab=vm}
N 1870 540 1870 560 {lab=vm}
N 1930 520 1930 540 {lab=y}
N 1930 540 1930 560 {lab=y}
N 1930 540 2000 540 {lab=y}
N 2000 540 2000 570 {lab=y}
C {lab_pin.sym} 1900 480 3 0 {name=l71 lab=sh}
C {lab_pin.sym} 1900 600 1 0 {name=l72 lab=shb}
C {lab_pin.sym} 1900 520 1 1 {name=l73 lab=vss}
C {lab_pin.sym} 1900 560 3 1 {name=l74 lab=vdd}
C {nfet.sym} 2280 500 0 0 {name=NNIP model=nmos_lvt L=20n nfin=48}
T {160 fF: as CX} 2020 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 630 1 0 {name=l75 lab=vss}
C {lab_wire.sym} 1980 540 0 0 {name=l76 lab=y}
T {---- comparator ----} 2200 -120 0 0 0.3 0.3 {}
N 1540 540 1540 700 {lab=x}
N 1540 700 2650 700 {lab=x}
N 2650 700 2650 500 {lab=x}
N 2650 500 2540 500 {lab=x}
N 2000 540 2200 540 {lab=y}
N 2200 540 2200 500 {lab=y}
N 2200 500 2260 500 {lab=y}
C {wire.sym} 1020 1180 3 0 {name=CW32}
T {16 fins: tail} 2420 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2400 600 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2360 600 0 0 {name=l79 lab=ckc}
C {wire.sym} 100 1270 0 0 {name=CW21}
C {pfet.sym} 1380 300 2 1 {name=NPW model=pmos_lvt L=20n nfin=2}
T {48 fins: offset 3 sigma 16 mV,
chopped with the rest} 2300 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 500 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2500 500 0 0 {name=l81 lab=vss}
N 2300 530 2300 550 {lab=ct}
N 2300 550 2400 550 {lab=ct}
N 2400 550 2500 550 {lab=ct}
N 2500 530 2500 550 {lab=ct}
N 2400 550 2400 570 {lab=ct}
C {nfet.sym} 2880 800 0 0 {name=NMS4 model=nmos_lvt L=20n nfin=1}
C {nfet.sym} 0 1800 0 0 {name=NNH1 model=nmos_lvt L=20n nfin=1}
C {nfet.sym} 600 300 1 0 {name=NNTA model=nmos_lvt L=20n nfin=1}
C {pfet.sym} 380 1250 2 1 {name=NPF2 model=pmos_lvt L=20n nfin=1}
T {8 fins: latch, offset
under the inputs'} 2330 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 400 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2500 400 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2300 270 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 2300 300 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2500 270 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2500 300 0 0 {name=l87 lab=vdd}
N 2300 430 2300 450 {lab=dp}
N 2300 450 2300 470 {lab=dp}
N 2500 430 2500 450 {lab=dn}
N 2500 450 2500 470 {lab=dn}
N 2300 330 2300 340 {lab=outp}
N 2300 340 2300 360 {lab=outp}
N 2300 360 2300 370 {lab=outp}
N 2500 330 2500 340 {lab=outn}
N 2500 340 2500 350 {lab=outn}
N 2500 350 2500 370 {lab=outn}
N 2260 300 2260 350 {lab=outn}
N 2260 350 2260 400 {lab=outn}
N 2260 350 2500 350 {lab=outn}
N 2540 300 2540 360 {lab=outp}
N 2540 360 2540 400 {lab=outp}
N 2300 360 2540 360 {lab=outp}
C {wire.sym} 3100 880 0 0 {name=CW48}
C {wire.sym} 1120 1300 3 0 {name=CW33}
C {res.sym} 1600 150 0 0 {name=RM1 value="'6k*rspread'" m=1}
C {nfet.sym} 1600 500 1 0 {name=NNQ model=nmos_lvt L=20n nfin=6}
T {2 fins: precharge} 2060 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 270 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2200 300 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2200 390 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2200 420 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2600 270 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2600 300 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2600 390 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2600 420 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2160 300 0 0 {name=l96 lab=ckc}
C {lab_pin.sym} 2160 420 0 0 {name=l97 lab=ckc}
C {lab_pin.sym} 2640 300 0 1 {name=l98 lab=ckc}
C {lab_pin.sym} 2640 420 0 1 {name=l99 lab=ckc}
N 2200 330 2200 340 {lab=outp}
N 2200 340 2300 340 {lab=outp}
N 2200 450 2300 450 {lab=dp}
N 2600 330 2600 340 {lab=outn}
N 2600 340 2500 340 {lab=outn}
N 2600 450 2500 450 {lab=dn}
N 2200 340 2120 340 {lab=outp}
N 2120 340 2120 20 {lab=outp}
N 2120 20 2860 20 {lab=outp}
N 2860 20 2860 200 {lab=outp}
C {lab_wire.sym} 2500 20 0 0 {name=l100 lab=outp}
N 2600 340 2700 340 {lab=outn}
N 2700 340 2700 650 {lab=outn}
N 2700 650 2860 650 {lab=outn}
C {lab_wire.sym} 2780 650 0 0 {name=l101 lab=outn}
T {---- hold latch ----} 2820 -120 0 0 0.3 0.3 {}
C {nfet.sym} 1380 500 0 0 {name=NNP1 model=nmos_lvt L=20n nfin=4}
C {wire.sym} 320 1770 0 0 {name=CW4}
C {pfet.sym} 1400 1150 2 1 {name=NPA3 model=pmos_lvt L=20n nfin=4}
C {pfet.sym} 1180 200 2 1 {name=NPR1 model=pmos_lvt L=20n nfin=4}
C {pfet.sym} 0 1200 2 1 {name=NPD1 model=pmos_lvt L=20n nfin=1}
C {wire.sym} 700 870 0 0 {name=CW6}
C {nfet.sym} 200 100 0 0 {name=NNX model=nmos_lvt L=20n nfin=1}
C {nfet.sym} 200 1300 0 0 {name=NND2 model=nmos_lvt L=20n nfin=1}
T {1 fin: static hold of the
decision through precharge} 3120 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 2900 170 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2900 200 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3000 170 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3000 200 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2900 300 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2900 400 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2900 430 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2900 570 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2900 600 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 3000 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3000 600 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2900 700 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2900 800 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2900 830 0 1 {name=l115 lab=vss}
N 2860 200 2860 250 {lab=outp}
N 2860 250 2860 300 {lab=outp}
N 2900 230 2900 250 {lab=dup}
N 2900 250 3000 250 {lab=dup}
N 3000 230 3000 250 {lab=dup}
N 2900 250 2900 270 {lab=dup}
N 2900 330 2900 370 {lab=s1}
N 2860 600 2860 650 {lab=outn}
N 2860 650 2860 700 {lab=outn}
N 2900 630 2900 650 {lab=dupb}
N 2900 650 3000 650 {lab=dupb}
N 3000 630 3000 650 {lab=dupb}
N 2900 650 2900 670 {lab=dupb}
N 2900 730 2900 770 {lab=s2}
N 3000 650 3060 650 {lab=dupb}
N 3060 650 3060 460 {lab=dupb}
N 3060 460 3060 140 {lab=dupb}
N 3060 460 2820 460 {lab=dupb}
N 2820 460 2820 400 {lab=dupb}
N 2820 400 2860 400 {lab=dupb}
N 3060 140 2940 140 {lab=dupb}
N 2940 140 2940 200 {lab=dupb}
N 2940 200 2960 200 {lab=dupb}
C {lab_wire.sym} 3060 300 3 0 {name=l116 lab=dupb}
N 3000 250 3100 250 {lab=dup}
N 3100 250 3300 250 {lab=dup}
N 3100 250 3100 540 {lab=dup}
N 3100 540 3100 860 {lab=dup}
N 3100 540 2940 540 {lab=dup}
N 2940 540 2940 600 {lab=dup}
N 2940 600 2960 600 {lab=dup}
N 3100 860 2820 860 {lab=dup}
N 2820 860 2820 800 {lab=dup}
N 2820 800 2860 800 {lab=dup}
T {---- dump retimed on u ----} -40 1020 0 0 0.3 0.3 {}
C {nfet.sym} 1900 500 1 0 {name=NNQY model=nmos_lvt L=20n nfin=6}
C {wire.sym} 620 1180 3 0 {name=CW26}
C {wire.sym} 1920 1520 0 0 {name=CW39}
C {wire.sym} 820 1180 3 0 {name=CW29}
T {1 fin: dump buffer} 0 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 220 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 220 1330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l124 lab=vss}
N -200 1250 -20 1250 {lab=dump}
N -20 1200 -20 1250 {lab=dump}
N -20 1250 -20 1300 {lab=dump}
N 20 1230 20 1250 {lab=dmb}
N 20 1250 20 1270 {lab=dmb}
N 20 1250 100 1250 {lab=dmb}
N 100 1250 180 1250 {lab=dmb}
N 180 1200 180 1250 {lab=dmb}
N 180 1250 180 1300 {lab=dmb}
N 220 1230 220 1250 {lab=dmp}
N 220 1250 220 1270 {lab=dmp}
N 220 1250 300 1250 {lab=dmp}
N 300 1250 300 1150 {lab=dmp}
N 300 1150 360 1150 {lab=dmp}
N 300 1250 300 1450 {lab=dmp}
N 300 1450 360 1450 {lab=dmp}
C {wire.sym} 420 1180 3 0 {name=CW23}
C {pfet.sym} 2620 420 2 0 {name=NPC4 model=pmos_lvt L=20n nfin=2}
C {pfet.sym} 580 1250 2 1 {name=NPF4 model=pmos_lvt L=20n nfin=2}
C {wire.sym} 1250 870 0 0 {name=CW8}
C {pfet.sym} 600 580 3 0 {name=NPTB model=pmos_lvt L=20n nfin=1}
C {wire.sym} 620 1380 3 0 {name=CW28}
C {wire.sym} 820 1380 3 0 {name=CW31}
C {nfet.sym} 1600 1550 0 0 {name=NNK1 model=nmos_lvt L=20n nfin=2}
T {C2MOS flop on u rising, which does not
glitch at its clock edge. 1 fin master,
2 fins slave: q1 drives 8 fins} 300 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1120 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 400 1150 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 400 1250 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 400 1350 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 400 1450 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 400 1480 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 600 1120 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 600 1150 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 600 1250 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 600 1350 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 600 1450 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 600 1480 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 360 1250 0 0 {name=l137 lab=u}
C {lab_pin.sym} 360 1350 0 0 {name=l138 lab=ub}
C {lab_pin.sym} 560 1250 0 0 {name=l139 lab=ub}
C {lab_pin.sym} 560 1350 0 0 {name=l140 lab=u}
N 400 1180 400 1220 {lab=fa}
N 400 1280 400 1300 {lab=fm}
N 400 1300 400 1320 {lab=fm}
N 400 1380 400 1420 {lab=fb}
N 400 1300 500 1300 {lab=fm}
N 500 1300 500 1150 {lab=fm}
N 500 1150 560 1150 {lab=fm}
N 500 1300 500 1450 {lab=fm}
N 500 1450 560 1450 {lab=fm}
N 600 1180 600 1220 {lab=fc}
N 600 1280 600 1300 {lab=q1}
N 600 1300 600 1320 {lab=q1}
N 600 1380 600 1420 {lab=fd}
N 600 1300 700 1300 {lab=q1}
N 700 1300 700 1150 {lab=q1}
N 700 1150 760 1150 {lab=q1}
N 700 1300 700 1450 {lab=q1}
N 700 1450 760 1450 {lab=q1}
N 700 1450 700 1550 {lab=q1}
C {lab_wire.sym} 660 1300 0 0 {name=l141 lab=q1}
C {wire.sym} 100 1770 0 0 {name=CW3}
C {nfet.sym} 580 1350 0 0 {name=NNF4 model=nmos_lvt L=20n nfin=2}
C {wire.sym} 1140 250 1 0 {name=CW12}
C {nfet.sym} 1400 1250 0 0 {name=NNA3 model=nmos_lvt L=20n nfin=4}
C {pfet.sym} 200 0 2 1 {name=NPX model=pmos_lvt L=20n nfin=1}
C {nfet.sym} 800 500 0 0 {name=NNU model=nmos_lvt L=20n nfin=2}
C {nfet.sym} 2880 400 0 0 {name=NMS2 model=nmos_lvt L=20n nfin=1}
C {pfet.sym} 2880 600 2 1 {name=NPS3 model=pmos_lvt L=20n nfin=1}
T {1 fin: q2, a period after q1,
holds the equaliser open until
the comparator has decided} 780 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1120 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 800 1150 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 800 1250 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 800 1350 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 800 1450 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 800 1480 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1000 1120 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1000 1150 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1000 1250 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1000 1350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1000 1450 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1000 1480 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 760 1250 0 0 {name=l154 lab=u}
C {lab_pin.sym} 760 1350 0 0 {name=l155 lab=ub}
C {lab_pin.sym} 960 1250 0 0 {name=l156 lab=ub}
C {lab_pin.sym} 960 1350 0 0 {name=l157 lab=u}
N 800 1180 800 1220 {lab=ga}
N 800 1280 800 1300 {lab=gm}
N 800 1300 800 1320 {lab=gm}
N 800 1380 800 1420 {lab=gb}
N 800 1300 900 1300 {lab=gm}
N 900 1300 900 1150 {lab=gm}
N 900 1150 960 1150 {lab=gm}
N 900 1300 900 1450 {lab=gm}
N 900 1450 960 1450 {lab=gm}
N 1000 1180 1000 1220 {lab=gc}
N 1000 1280 1000 1300 {lab=q2}
N 1000 1300 1000 1320 {lab=q2}
N 1000 1380 1000 1420 {lab=gd}
N 1000 1300 1100 1300 {lab=q2}
N 1100 1300 1100 1350 {lab=q2}
N 1100 1350 1160 1350 {lab=q2}
N 1100 1300 1100 1100 {lab=q2}
N 1100 1100 1240 1100 {lab=q2}
N 1240 1100 1240 1150 {lab=q2}
N 1240 1150 1260 1150 {lab=q2}
C {lab_wire.sym} 1060 1300 0 0 {name=l158 lab=q2}
C {nfet.sym} 980 300 0 0 {name=NNR1 model=nmos_lvt L=20n nfin=4}
C {nfet.sym} 1180 400 0 0 {name=NNM2 model=nmos_lvt L=20n nfin=4}
C {wire.sym} 2720 340 3 0 {name=CW44}
C {pfet.sym} 780 1150 2 1 {name=NPG1 model=pmos_lvt L=20n nfin=1}
T {NAND of q1 and q2: 1 fin up,
2 fins down, two in series} 1160 1420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1120 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1200 1150 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1300 1120 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1300 1150 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1200 1250 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1200 1350 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1200 1380 0 1 {name=l165 lab=vss}
N 700 1550 1140 1550 {lab=q1}
N 1140 1550 1140 1250 {lab=q1}
N 1140 1250 1140 1150 {lab=q1}
N 1140 1150 1160 1150 {lab=q1}
N 1140 1250 1160 1250 {lab=q1}
N 1200 1180 1200 1200 {lab=shb}
N 1200 1200 1200 1220 {lab=shb}
N 1200 1200 1300 1200 {lab=shb}
N 1300 1180 1300 1200 {lab=shb}
N 1200 1280 1200 1320 {lab=sa}
N 1300 1200 1380 1200 {lab=shb}
C {lab_wire.sym} 1340 1200 0 0 {name=l166 lab=shb}
C {capa.sym} 2000 600 0 0 {name=CY value="'160f*cspread'" m=1}
C {pfet.sym} 380 1150 2 1 {name=NPF1 model=pmos_lvt L=20n nfin=1}
T {4 fins: drives 24 fins
of equaliser gates} 1440 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1120 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1420 1150 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1420 1280 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1420 1250 0 1 {name=l170 lab=vss}
N 1380 1150 1380 1200 {lab=shb}
N 1380 1200 1380 1250 {lab=shb}
N 1420 1180 1420 1200 {lab=sh}
N 1420 1200 1420 1220 {lab=sh}
N 1420 1200 1520 1200 {lab=sh}
C {lab_pin.sym} 1520 1200 0 1 {name=l171 lab=sh}
N 1140 1550 1500 1550 {lab=q1}
N 1500 1550 1500 1500 {lab=q1}
N 1500 1500 1580 1500 {lab=q1}
C {wire.sym} 920 1300 3 0 {name=CW30}
C {nfet.sym} 380 1450 0 0 {name=NNF1 model=nmos_lvt L=20n nfin=1}
C {wire.sym} 300 1470 0 0 {name=CW22}
C {nfet.sym} 1380 600 0 0 {name=NNP2 model=nmos_lvt L=20n nfin=4}
T {2 then 6 fins: the comparator
clock, q1 buffered, drives 24 fins} 1600 1610 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1420 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1620 1450 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1620 1580 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1620 1550 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1820 1420 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1820 1450 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1820 1580 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1820 1550 0 1 {name=l179 lab=vss}
N 1580 1450 1580 1500 {lab=q1}
N 1580 1500 1580 1550 {lab=q1}
N 1620 1480 1620 1500 {lab=k1}
N 1620 1500 1620 1520 {lab=k1}
N 1620 1500 1700 1500 {lab=k1}
N 1700 1500 1780 1500 {lab=k1}
N 1780 1450 1780 1500 {lab=k1}
N 1780 1500 1780 1550 {lab=k1}
N 1820 1480 1820 1500 {lab=ckc}
N 1820 1500 1820 1520 {lab=ckc}
N 1820 1500 1920 1500 {lab=ckc}
C {lab_pin.sym} 1920 1500 0 1 {name=l180 lab=ckc}
T {---- chop buffer ----} -40 1640 0 0 0.3 0.3 {}
C {nfet.sym} 2880 700 0 0 {name=NMS3 model=nmos_lvt L=20n nfin=1}
C {nfet.sym} 800 900 0 0 {name=NND model=nmos_lvt L=20n nfin=2}
C {pfet.sym} 600 980 3 0 {name=NPTD model=pmos_lvt L=20n nfin=1}
C {pfet.sym} 2980 200 2 1 {name=NPS2 model=pmos_lvt L=20n nfin=1}
T {1 fin: static control} 240 1800 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1670 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 220 1670 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 220 1700 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 220 1830 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 220 1800 0 1 {name=l188 lab=vss}
N -200 1750 -20 1750 {lab=chop}
N -20 1700 -20 1750 {lab=chop}
N -20 1750 -20 1800 {lab=chop}
N 20 1730 20 1750 {lab=chopb}
N 20 1750 20 1770 {lab=chopb}
N 20 1750 100 1750 {lab=chopb}
N 100 1750 180 1750 {lab=chopb}
C {lab_wire.sym} 60 1750 0 0 {name=l189 lab=chopb}
N 180 1700 180 1750 {lab=chopb}
N 180 1750 180 1800 {lab=chopb}
N 220 1730 220 1750 {lab=chopt}
N 220 1750 220 1770 {lab=chopt}
N 220 1750 320 1750 {lab=chopt}
C {lab_pin.sym} 320 1750 0 1 {name=l190 lab=chopt}
C {wire.sym} 1420 530 3 0 {name=CW18}
C {wire.sym} 700 470 0 0 {name=CW5}
C {nfet.sym} 600 900 1 0 {name=NNTD model=nmos_lvt L=20n nfin=1}
C {pfet.sym} 1600 580 3 0 {name=NPQ model=pmos_lvt L=20n nfin=6}
C {wire.sym} 1300 1220 0 0 {name=CW35}
C {res.sym} 1600 250 0 0 {name=RM2 value="'4k*rspread'" m=1}
C {pfet.sym} 200 1200 2 1 {name=NPD2 model=pmos_lvt L=20n nfin=1}
C {pfet.sym} 800 800 2 1 {name=NPD model=pmos_lvt L=20n nfin=2}
C {wire.sym} 2280 550 1 0 {name=CW40}
C {wire.sym} 1220 1280 3 0 {name=CW36}
C {wire.sym} 1420 230 3 0 {name=CW15}
C {pfet.sym} 2980 600 2 1 {name=NPS4 model=pmos_lvt L=20n nfin=1}
C {wire.sym} 1020 1380 3 0 {name=CW34}
C {pfet.sym} 2180 420 2 1 {name=NPC3 model=pmos_lvt L=20n nfin=2}
C {nfet.sym} 200 1800 0 0 {name=NNH2 model=nmos_lvt L=20n nfin=1}
C {pfet.sym} 1280 1150 2 1 {name=NPA2 model=pmos_lvt L=20n nfin=1}
C {nfet.sym} 1800 1550 0 0 {name=NNK2 model=nmos_lvt L=20n nfin=6}
C {nfet.sym} 780 1450 0 0 {name=NNG1 model=nmos_lvt L=20n nfin=1}
C {wire.sym} 1420 130 3 0 {name=CW14}
C {pfet.sym} 2880 200 2 1 {name=NPS1 model=pmos_lvt L=20n nfin=1}
C {wire.sym} 2920 330 3 0 {name=CW46}
C {nfet.sym} 2280 400 0 0 {name=NNLP model=nmos_lvt L=20n nfin=8}
C {wire.sym} 1780 200 3 0 {name=CW19}
C {pfet.sym} 800 400 2 1 {name=NPU model=pmos_lvt L=20n nfin=2}
C {nfet.sym} 400 100 0 0 {name=NNY model=nmos_lvt L=20n nfin=1}
C {pfet.sym} 0 1700 2 1 {name=NPH1 model=pmos_lvt L=20n nfin=1}
C {capa.sym} 1700 250 0 0 {name=CM value="'400f*cspread'" m=1}
C {pfet.sym} 1380 200 2 1 {name=NPP1 model=pmos_lvt L=20n nfin=4}
C {wire.sym} 520 1300 3 0 {name=CW24}
C {pfet.sym} 580 1150 2 1 {name=NPF3 model=pmos_lvt L=20n nfin=2}
C {nfet.sym} 600 500 1 0 {name=NNTB model=nmos_lvt L=20n nfin=1}
C {pfet.sym} 400 0 2 1 {name=NPY model=pmos_lvt L=20n nfin=1}
C {pfet.sym} 0 0 2 1 {name=NPI model=pmos_lvt L=20n nfin=1}
C {nfet.sym} 980 1450 0 0 {name=NNG3 model=nmos_lvt L=20n nfin=1}
C {nfet.sym} 1180 300 0 0 {name=NNM1 model=nmos_lvt L=20n nfin=4}
C {wire.sym} 2180 450 1 0 {name=CW41}
C {pfet.sym} 1900 580 3 0 {name=NPQY model=pmos_lvt L=20n nfin=6}
C {pfet.sym} 1800 1450 2 1 {name=NPK2 model=pmos_lvt L=20n nfin=6}
C {pfet.sym} 600 780 3 0 {name=NPTC model=pmos_lvt L=20n nfin=1}
C {nfet.sym} 980 1350 0 0 {name=NNG4 model=nmos_lvt L=20n nfin=1}
C {wire.sym} 1220 330 3 0 {name=CW13}
C {wire.sym} 720 1300 3 0 {name=CW27}
C {wire.sym} 1520 1220 0 0 {name=CW37}
C {pfet.sym} 200 1700 2 1 {name=NPH2 model=pmos_lvt L=20n nfin=1}
C {wire.sym} 1560 350 3 0 {name=CW16}
C {nfet.sym} 2520 400 0 1 {name=NNLN model=nmos_lvt L=20n nfin=8}
C {pfet.sym} 2520 300 2 0 {name=NPLN model=pmos_lvt L=20n nfin=8}
C {nfet.sym} 1180 1350 0 0 {name=NNA2 model=nmos_lvt L=20n nfin=2}
C {lab_wire.sym} 60 50 0 0 {name=l201 lab=n1}
C {lab_wire.sym} 260 50 0 0 {name=l202 lab=n2}
C {lab_wire.sym} 660 450 0 0 {name=l203 lab=v}
C {lab_wire.sym} 660 850 0 0 {name=l204 lab=w}
C {lab_wire.sym} 1000 350 3 0 {name=l205 lab=nr}
C {lab_wire.sym} 1200 150 3 0 {name=l206 lab=pr}
C {lab_wire.sym} 1200 350 3 0 {name=l207 lab=nm}
C {lab_wire.sym} 1400 150 3 0 {name=l208 lab=pk}
C {lab_wire.sym} 1400 250 3 0 {name=l209 lab=ps}
C {lab_wire.sym} 1400 450 3 0 {name=l210 lab=ns}
C {lab_wire.sym} 1400 550 3 0 {name=l211 lab=nk}
C {lab_wire.sym} 140 1250 0 0 {name=l212 lab=dmb}
C {lab_wire.sym} 260 1250 0 0 {name=l213 lab=dmp}
C {lab_wire.sym} 400 1200 3 0 {name=l214 lab=fa}
C {lab_wire.sym} 450 1300 0 0 {name=l215 lab=fm}
C {lab_wire.sym} 400 1400 3 0 {name=l216 lab=fb}
C {lab_wire.sym} 600 1200 3 0 {name=l217 lab=fc}
C {lab_wire.sym} 600 1400 3 0 {name=l218 lab=fd}
C {lab_wire.sym} 800 1200 3 0 {name=l219 lab=ga}
C {lab_wire.sym} 850 1300 0 0 {name=l220 lab=gm}
C {lab_wire.sym} 800 1400 3 0 {name=l221 lab=gb}
C {lab_wire.sym} 1000 1200 3 0 {name=l222 lab=gc}
C {lab_wire.sym} 1000 1400 3 0 {name=l223 lab=gd}
C {lab_wire.sym} 1200 1300 3 0 {name=l224 lab=sa}
C {lab_wire.sym} 1660 1500 0 0 {name=l225 lab=k1}
C {lab_wire.sym} 2350 550 0 0 {name=l226 lab=ct}
C {lab_wire.sym} 2250 450 0 0 {name=l227 lab=dp}
C {lab_wire.sym} 2550 450 0 0 {name=l228 lab=dn}
C {lab_wire.sym} 2900 350 3 0 {name=l229 lab=s1}
C {lab_wire.sym} 2900 750 3 0 {name=l230 lab=s2}
