v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -480 300 -480 {}
T {rx_term.sch    50 ohm receive termination to vdd} -200 -470 0 0 0.4 0.4 {}
L 4 -200 -430 300 -430 {}
T {Ports} -200 -380 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -250 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=vss}
T {Termination} -100 -100 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=R1 m=1 value="'50*rspread'"}
T {50 ohm: matches the line} 30 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=pad}
