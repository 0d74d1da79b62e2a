v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dl_pd    delay line trim phase detector
------------------------------------------------------------} -700 -360 0 0 0.3 0.3 {}
C {ipin.sym} -700 -220 0 0 {name=p1 lab=t0}
C {ipin.sym} -700 -180 0 0 {name=p2 lab=mid8}
C {opin.sym} 1300 -220 0 0 {name=p3 lab=up}
C {iopin.sym} 1300 -270 0 0 {name=p4 lab=vdd}
C {iopin.sym} 1300 -320 0 0 {name=p5 lab=vss}

T {The race stage is symmetric in t0 and mid8, so the decision skew does not depend
on a sampling aperture. Precharge needs both inputs low.} -420 -220 0 0 0.2 0.2 {}

T {---- edge race ----} -420 -140 0 0 0.25 0.25 {}

C {pfet.sym} -400 0 0 0 {name=NP3 model=pmos_lvt L=20n nfin=1}
T {1 fin: mid8 load} -370 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=pre_t0}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=mid8}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vdd}

C {pfet.sym} -400 100 0 0 {name=NP4 model=pmos_lvt L=20n nfin=1}
T {1 fin: t0 load} -370 55 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 70 0 0 {name=l5 lab=out_t0}
C {lab_pin.sym} -420 100 0 0 {name=l6 lab=t0}
C {lab_pin.sym} -380 130 0 0 {name=l7 lab=pre_t0}
C {lab_pin.sym} -380 100 0 0 {name=l8 lab=vdd}

C {pfet.sym} -200 100 0 0 {name=NP1 model=pmos_lvt L=20n nfin=2}
T {2 fins: regeneration} -170 55 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 70 0 0 {name=l9 lab=out_t0}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=out_mid8}
C {lab_pin.sym} -180 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -180 100 0 0 {name=l12 lab=vdd}

C {pfet.sym} 200 100 0 0 {name=NP2 model=pmos_lvt L=20n nfin=2}
T {2 fins: mirrors NP1} 230 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=out_mid8}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=out_t0}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vdd}

C {pfet.sym} 400 0 0 0 {name=NP5 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NP3} 430 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=pre_mid8}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}

C {pfet.sym} 400 100 0 0 {name=NP6 model=pmos_lvt L=20n nfin=1}
T {1 fin: mirrors NP4} 430 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=out_mid8}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=mid8}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=pre_mid8}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vdd}

C {nfet.sym} -200 200 0 0 {name=NM3 model=nmos_lvt L=20n nfin=2}
T {2 fins: regeneration} -170 155 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 170 0 0 {name=l25 lab=out_t0}
C {lab_pin.sym} -220 200 0 0 {name=l26 lab=out_mid8}
C {lab_pin.sym} -180 230 0 0 {name=l27 lab=low_t0}
C {lab_pin.sym} -180 200 0 0 {name=l28 lab=vss}

C {nfet.sym} 200 200 0 0 {name=NM4 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NM3} 230 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=out_mid8}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=out_t0}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=low_mid8}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}

C {nfet.sym} -200 300 0 0 {name=NM1 model=nmos_lvt L=20n nfin=2}
T {2 fins: t0 load} -170 255 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 270 0 0 {name=l33 lab=low_t0}
C {lab_pin.sym} -220 300 0 0 {name=l34 lab=t0}
C {lab_pin.sym} -180 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -180 300 0 0 {name=l36 lab=vss}

C {nfet.sym} 200 300 0 0 {name=NM2 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NM1} 230 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=low_mid8}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=mid8}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vss}

T {---- SR latch ----} 680 -140 0 0 0.25 0.25 {}

C {pfet.sym} 700 100 0 0 {name=NP7 model=pmos_lvt L=20n nfin=2}
T {2 fins: drives up} 730 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l41 lab=up}
C {lab_pin.sym} 680 100 0 0 {name=l42 lab=out_t0}
C {lab_pin.sym} 720 130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l44 lab=vdd}

C {pfet.sym} 850 100 0 0 {name=NP8 model=pmos_lvt L=20n nfin=2}
T {2 fins: drives up} 880 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 870 70 0 0 {name=l45 lab=up}
C {lab_pin.sym} 830 100 0 0 {name=l46 lab=upb}
C {lab_pin.sym} 870 130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 870 100 0 0 {name=l48 lab=vdd}

C {nfet.sym} 700 200 0 0 {name=NM5 model=nmos_lvt L=20n nfin=2}
T {2 fins: drives up} 730 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l49 lab=up}
C {lab_pin.sym} 680 200 0 0 {name=l50 lab=out_t0}
C {lab_pin.sym} 720 230 0 0 {name=l51 lab=stack_up}
C {lab_pin.sym} 720 200 0 0 {name=l52 lab=vss}

C {nfet.sym} 700 300 0 0 {name=NM6 model=nmos_lvt L=20n nfin=2}
T {2 fins: drives up} 730 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 270 0 0 {name=l53 lab=stack_up}
C {lab_pin.sym} 680 300 0 0 {name=l54 lab=upb}
C {lab_pin.sym} 720 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l56 lab=vss}

C {pfet.sym} 1000 100 0 0 {name=NP9 model=pmos_lvt L=20n nfin=2}
T {2 fins: mirrors NP7} 1030 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l57 lab=upb}
C {lab_pin.sym} 980 100 0 0 {name=l58 lab=out_mid8}
C {lab_pin.sym} 1020 130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l60 lab=vdd}

C {pfet.sym} 1150 100 0 0 {name=NP10 model=pmos_lvt L=20n nfin=2}
T {2 fins: mirrors NP8} 1180 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 70 0 0 {name=l61 lab=upb}
C {lab_pin.sym} 1130 100 0 0 {name=l62 lab=up}
C {lab_pin.sym} 1170 130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1170 100 0 0 {name=l64 lab=vdd}

C {nfet.sym} 1000 200 0 0 {name=NM7 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NM5} 1030 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=upb}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=out_mid8}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=stack_upb}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=vss}

C {nfet.sym} 1000 300 0 0 {name=NM8 model=nmos_lvt L=20n nfin=2}
T {2 fins: mirrors NM6} 1030 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 0 {name=l69 lab=stack_upb}
C {lab_pin.sym} 980 300 0 0 {name=l70 lab=up}
C {lab_pin.sym} 1020 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l72 lab=vss}

T {---- wire loads ----} -420 420 0 0 0.25 0.25 {}
C {wire.sym} -400 520 0 0 {name=CW1}
C {lab_pin.sym} -400 500 0 0 {name=w1 lab=pre_t0}
C {wire.sym} -300 520 0 0 {name=CW2}
C {lab_pin.sym} -300 500 0 0 {name=w2 lab=pre_mid8}
C {wire.sym} -200 520 0 0 {name=CW3}
C {lab_pin.sym} -200 500 0 0 {name=w3 lab=low_t0}
C {wire.sym} -100 520 0 0 {name=CW4}
C {lab_pin.sym} -100 500 0 0 {name=w4 lab=low_mid8}
C {wire.sym} 0 520 0 0 {name=CW5}
C {lab_pin.sym} 0 500 0 0 {name=w5 lab=out_t0}
C {wire.sym} 100 520 0 0 {name=CW6}
C {lab_pin.sym} 100 500 0 0 {name=w6 lab=out_mid8}
C {wire.sym} 200 520 0 0 {name=CW7}
C {lab_pin.sym} 200 500 0 0 {name=w7 lab=upb}
C {wire.sym} 300 520 0 0 {name=CW8}
C {lab_pin.sym} 300 500 0 0 {name=w8 lab=stack_up}
C {wire.sym} 400 520 0 0 {name=CW9}
C {lab_pin.sym} 400 500 0 0 {name=w9 lab=stack_upb}
