knitphase clock path from zero volts, 4 ps maximum step
* ----------------------------------------------------------------------------
* step_clock_uic.sp    Clock path from zero volts, committed set-up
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
.param tstop=3n tmax=4p tphase=100p
.param half=0 biasic=0.35 code=34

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

* Trim, duty and position codes held from the start: the line at code, the
* duty code mid-range, every mux at position 0 (the reset position) and
* duty_det held in dump.
vtrim0   trim0s   0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1   trim1s   0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2   trim2s   0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3   trim3s   0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4   trim4s   0  {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5   trim5s   0  {vdd*(floor(code/32) - 2*floor(code/64))}
rtrim0   trim0s   trim0  1k
rtrim1   trim1s   trim1  1k
rtrim2   trim2s   trim2  1k
rtrim3   trim3s   trim3  1k
rtrim4   trim4s   trim4  1k
rtrim5   trim5s   trim5  1k
vduty    dutys    0  0
vduty5   duty5s   0  {vdd}
rduty0   dutys    duty0  1k
rduty1   dutys    duty1  1k
rduty2   dutys    duty2  1k
rduty3   dutys    duty3  1k
rduty4   dutys    duty4  1k
rduty5   duty5s   duty5  1k
vdump    dumps    0  {vdd}
rdump    dumps    dump   1k
vchop    chops    0  0
rchop    chops    chop   1k
vpos     poss     0  0
rpd0     poss     pd0    1k
rpd1     poss     pd1    1k
rpd2     poss     pd2    1k
rpd3     poss     pd3    1k
rpe0     poss     pe0    1k
rpe1     poss     pe1    1k
rpe2     poss     pe2    1k
rpe3     poss     pe3    1k
rpl0     poss     pl0    1k
rpl1     poss     pl1    1k
rpl2     poss     pl2    1k
rpl3     poss     pl3    1k

* ----------------------------------------------------------------------------
* Receiver and its logic-side loads
* ----------------------------------------------------------------------------
xrx drx crx vref rst_n en half_in
+ trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 duty4 duty5 dump chop
+ pd0 pd1 pd2 pd3 pe0 pe1 pe2 pe3 pl0 pl1 pl2 pl3
+ qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 qe0 qe1 qe2 qe3 ql0 ql1 ql2 ql3
+ clk2g clk1g up_rise up_fall dup vddc vdd vdd 0 rx_lane
xload qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 qe0 qe1 qe2 qe3 ql0 ql1 ql2 ql3
+ clk2g clk1g up_rise up_fall dup vdd 0 rx_loads

* The run starts from zero on every node (uic) and powers up: the operating point of this
* many flops took 3000 iterations with gmin stepping and failed without it.
* The clock receiver's coupling capacitor starts charged to its working voltage, so
* the replica bias need not settle first.
.ic v(crx)={0.75*vdd} v(xrx.xclk.in)={biasic}
* Gear integration: with the trapezoidal rule the step collapsed on the pad nodes at ff.
.options rshunt=1e12 method=gear
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
run
wrdata step_clock_uic.wave v(ctx) v(crx) v(xrx.ck) v(xrx.t0) v(xrx.t4) v(xrx.t7) v(xrx.ckd)
quit
.endc
