v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @@d @@ck @@clear @@q @@vdd @@vss tspc_fall_clear"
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
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
L 4 0 -80 0 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=ck dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=clear dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@name} -65 -90 0 0 0.2 0.2 {}
T {tspc_fall_clear} -62 -50 0 0 0.18 0.18 {}
T {falling ck, clear} -62 0 0 0 0.15 0.15 {}
T {d} -64 -27 0 0 0.15 0.15 {}
T {q} 55 -27 0 0 0.15 0.15 {}
T {ck} -48 42 0 0 0.15 0.15 {}
T {clear} -12 42 0 0 0.15 0.15 {}
T {vss} 30 42 0 0 0.15 0.15 {}
