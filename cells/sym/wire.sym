v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist vss 'wire*cspread'"
template="name=CW1"}
V {}
S {}
E {}
L 4 0 -20 0 -5 {}
L 4 -8 -5 8 -5 {}
L 4 -8 0 8 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=p dir=inout}
T {w} 10 -10 0 0 0.15 0.15 {}
