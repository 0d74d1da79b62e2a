v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mux_pass"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
T {low} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {high} -75 14 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
L 4 -20 60 -20 80 {}
T {select} -28 42 0 0 0.12 0.12 {}
L 4 20 60 20 80 {}
T {select_n} 12 42 0 0 0.12 0.12 {}
L 4 -20 -80 -20 -60 {}
T {vdd} -28 -56 0 0 0.12 0.12 {}
L 4 20 -80 20 -60 {}
T {vss} 12 -56 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=low dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=high dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=select dir=in}
B 5 17.5 77.5 22.5 82.5 {name=select_n dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vss dir=inout}
T {2:1 pass} -70 -20 0 0 0.22 0.22 {}
T {@name} -70 -88 0 0 0.18 0.18 {}
