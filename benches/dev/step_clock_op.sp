knitphase clock path from its solved operating point
* ----------------------------------------------------------------------------
* step_clock_op.sp    Clock path from a solved operating point
* ----------------------------------------------------------------------------


.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/tx_lane.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/rx_lane.sp
.include $ROOT/spice/rx_loads.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Defaults (the lane script sets every one)
* ----------------------------------------------------------------------------
.param tstop=3n tmax=1p tphase=100p
.param half=0 biasic=0.35

* ----------------------------------------------------------------------------
* Supplies: data lane, clock lane, bench drivers
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddc  vddc  0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* TX phases, 2 GHz, 15 ps edges behind 100 ohm
* ----------------------------------------------------------------------------
vph0   ph0s   0 pulse(0 {vdd} {tphase}      15p 15p 235p 500p)
vph90  ph90s  0 pulse(0 {vdd} {tphase+125p} 15p 15p 235p 500p)
vph180 ph180s 0 pulse(0 {vdd} {tphase+250p} 15p 15p 235p 500p)
vph270 ph270s 0 pulse(0 {vdd} {tphase+375p} 15p 15p 235p 500p)
rph0 ph0s ph0 100
rph90 ph90s ph90 100
rph180 ph180s ph180 100
rph270 ph270s ph270 100


* ----------------------------------------------------------------------------
* TX: clock lane (1010)
* ----------------------------------------------------------------------------
rhi vddc one 1k
rlo zero 0 1k
xtxc one zero one zero ph0 ph90 ph180 ph270 zero ctx vddc 0 tx_lane

* ----------------------------------------------------------------------------
* Channel: clock between quiet lines; the data pad idles at its termination
* ----------------------------------------------------------------------------
xchc cq1tx ctx cq2tx cq1rx crx cq2rx channel
cdpad drx 0 150f
rcq1t cq1tx vbench 50
rcq2t cq2tx vbench 50
xtcq1 cq1rx vbench 0 rx_term
xtcq2 cq2rx vbench 0 rx_term

* ----------------------------------------------------------------------------
* RX boundary: vref, reset, enable and codes through source impedance
* ----------------------------------------------------------------------------
vvref vrefs 0 {0.75*vdd}
rvref vrefs vref 1k
cvref vref 0 200f
vrst rstns 0 pwl(0 0 1n 0 1.015n {vdd})
rrst rstns rst_n 1k
ven    ens    0 {vdd}
ren    ens    en 1k
vhalf  halfs  0 {vdd*half}
rhalf  halfs  half_in 1k
vid      ids      0        0
rid      ids      id       1k
vie      ies      0        {vdd}
rie      ies      ie       1k
vil      ils      0        0
ril      ils      il       1k
vsd0     sd0s     0        {vdd}
rsd0     sd0s     sd0      1k
vsd1     sd1s     0        0
rsd1     sd1s     sd1      1k
vsd2     sd2s     0        0
rsd2     sd2s     sd2      1k
vsd3     sd3s     0        0
rsd3     sd3s     sd3      1k
vsd4     sd4s     0        0
rsd4     sd4s     sd4      1k
vsd5     sd5s     0        0
rsd5     sd5s     sd5      1k
vsd6     sd6s     0        0
rsd6     sd6s     sd6      1k
vsd7     sd7s     0        0
rsd7     sd7s     sd7      1k
vse0     se0s     0        0
rse0     se0s     se0      1k
vse1     se1s     0        0
rse1     se1s     se1      1k
vse2     se2s     0        0
rse2     se2s     se2      1k
vse3     se3s     0        0
rse3     se3s     se3      1k
vse4     se4s     0        0
rse4     se4s     se4      1k
vse5     se5s     0        0
rse5     se5s     se5      1k
vse6     se6s     0        {vdd}
rse6     se6s     se6      1k
vse7     se7s     0        0
rse7     se7s     se7      1k
vsl0     sl0s     0        0
rsl0     sl0s     sl0      1k
vsl1     sl1s     0        0
rsl1     sl1s     sl1      1k
vsl2     sl2s     0        {vdd}
rsl2     sl2s     sl2      1k
vsl3     sl3s     0        0
rsl3     sl3s     sl3      1k
vsl4     sl4s     0        0
rsl4     sl4s     sl4      1k
vsl5     sl5s     0        0
rsl5     sl5s     sl5      1k
vsl6     sl6s     0        0
rsl6     sl6s     sl6      1k
vsl7     sl7s     0        0
rsl7     sl7s     sl7      1k
vtrim_0  trim_0s  0        0
rtrim_0  trim_0s  trim_0   1k
vtrim_1  trim_1s  0        0
rtrim_1  trim_1s  trim_1   1k
vtrim_2  trim_2s  0        0
rtrim_2  trim_2s  trim_2   1k
vtrim_3  trim_3s  0        0
rtrim_3  trim_3s  trim_3   1k
vtrim_4  trim_4s  0        {vdd}
rtrim_4  trim_4s  trim_4   1k

* ----------------------------------------------------------------------------
* Receiver and its logic-side loads
* ----------------------------------------------------------------------------
xrx drx crx vref rst_n en half_in trim_0 trim_1 trim_2 trim_3 trim_4
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 id
+ se0 se1 se2 se3 se4 se5 se6 se7 ie
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 il
+ qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 qe0 qe1 qe2 qe3 ql0 ql1 ql2 ql3
+ clk2g clk1g up vddc vdd 0 rx_lane
xload qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 qe0 qe1 qe2 qe3 ql0 ql1 ql2 ql3 clk2g clk1g up vdd 0 rx_loads

* ----------------------------------------------------------------------------
* Operating point: reset asserted, codes at DC
* ----------------------------------------------------------------------------

* The operating point comes from a transient solve from zero with the sources held at
* their t = 0 values (optran below), because a direct solve fails without voltage limiting
* in the OSDI model. No uic, no .ic.
.options rshunt=1e12 method=gear
.tran 1p {tstop} 0 {tmax}

.control
set wr_singlescale
optran 0 0 0 2p 0.5n 0
run
wrdata step_clock_op.wave v(ctx) v(crx) v(xrx.ck) v(xrx.t0) v(xrx.t4) v(xrx.t7) v(xrx.ckd) v(xrx.ckdb) v(drx)
rusage all
quit
.endc
