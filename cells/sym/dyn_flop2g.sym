v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @@d @@ck @@ck_b @@slave @@out @@vdd @@vss dyn_flop2g"
template="name=X1"}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -80 -20 -70 -20 {}
L 4 70 -20 80 -20 {}
L 4 70 20 80 20 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
L 4 0 -80 0 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=ck dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=ck_b dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=slave dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@name} -65 -90 0 0 0.2 0.2 {}
T {dyn_flop2g} -62 -50 0 0 0.2 0.2 {}
T {1-fin stacks, 2-fin out} -62 -5 0 0 0.15 0.15 {}
T {d} -64 -27 0 0 0.15 0.15 {}
T {slave} 30 -27 0 0 0.15 0.15 {}
T {out} 42 13 0 0 0.15 0.15 {}
T {ck} -48 42 0 0 0.15 0.15 {}
T {ck_b} -12 42 0 0 0.15 0.15 {}
T {vss} 30 42 0 0 0.15 0.15 {}
