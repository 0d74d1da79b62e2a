v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mux_latch"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
T {d} -75 -6 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {q} 75 -26 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {q_n} 75 14 0 1 0.15 0.15 {}
L 4 -20 60 -20 80 {}
T {en} -28 42 0 0 0.12 0.12 {}
L 4 20 60 20 80 {}
T {en_n} 12 42 0 0 0.12 0.12 {}
L 4 -20 -80 -20 -60 {}
T {vdd} -28 -56 0 0 0.12 0.12 {}
L 4 20 -80 20 -60 {}
T {vss} 12 -56 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
B 5 97.5 17.5 102.5 22.5 {name=q_n dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=en dir=in}
B 5 17.5 77.5 22.5 82.5 {name=en_n dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vss dir=inout}
T {latch} -70 -20 0 0 0.22 0.22 {}
T {@name} -70 -88 0 0 0.18 0.18 {}
