* knitphase lane: PRBS7 through pads and channel, every data path block as transistors

.include $ROOT/spice/tx_lane.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/rx_lane.sp
.include $ROOT/spice/rx_loads.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Defaults (the lane script sets every one)
* ----------------------------------------------------------------------------
.param tstop=26n tphase=100p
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
* Stimulus: data lanes d0..d3 behind 100 ohm, and aggressors
* ----------------------------------------------------------------------------
.include stimulus.sp
rd0 ds0 d0 100
rd1 ds1 d1 100
rd2 ds2 d2 100
rd3 ds3 d3 100
rag1 ag1s ag1tx 50
rag2 ag2s ag2tx 50

* ----------------------------------------------------------------------------
* TX: data lane and clock lane (1010)
* ----------------------------------------------------------------------------
rhi vddc one 1k
rlo zero 0 1k
xtxd d0 d1 d2 d3 ph0 ph90 ph180 ph270 zero dtx vdd 0 tx_lane
xtxc one zero one zero ph0 ph90 ph180 ph270 zero ctx vddc 0 tx_lane

* ----------------------------------------------------------------------------
* Channels: data between two PRBS aggressors, clock between quiet lines
* ----------------------------------------------------------------------------
xchd ag1tx dtx ag2tx ag1rx drx ag2rx channel
xchc cq1tx ctx cq2tx cq1rx crx cq2rx channel
xtag1 ag1rx vbench 0 rx_term
xtag2 ag2rx vbench 0 rx_term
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
.include codes.sp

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

* The run starts from zero on every node (uic) and powers up: the operating point of this
* many flops took 3000 iterations with gmin stepping and failed without it.
* The clock receiver's coupling capacitor starts charged to its working voltage (the
* self-bias settles with a 25 ns time constant from anywhere else).
.ic v(crx)={0.75*vdd} v(xrx.xclk.bias)={biasic}
* Gear integration: with the trapezoidal rule the step collapsed at 13 ns on a node of the
* channel ladder, whose skin-effect branches have picosecond time constants.
.options rshunt=1e12 method=gear
.tran 1p {tstop} 0 4p uic
