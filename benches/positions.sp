knitphase position run: the data mux stepped through its sixteen positions
* ----------------------------------------------------------------------------
* positions.sp    clock path at held codes, data mux at every position
* ----------------------------------------------------------------------------

.include $ROOT/spice/tx_lane.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/rx_clock.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Defaults (the bench script sets tstop and release)
* ----------------------------------------------------------------------------

.param tstop   = 15.5n
.param release = 1n
.param period  = 250p
.param tphase  = 100p
.param half    = 0

* ----------------------------------------------------------------------------
* Supplies: data lane, RX clock path, clock lane, bench
* ----------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vddr    vddr    0  {vdd}
vddc    vddc    0  {vdd}
vbench  vbench  0  {vdd}

* ----------------------------------------------------------------------------
* TX phases, 15 ps edges behind 100 ohm
* ----------------------------------------------------------------------------

vph0    ph0s    0  pulse(0 {vdd} {tphase}            15p 15p {period-15p} {2*period})
vph90   ph90s   0  pulse(0 {vdd} {tphase+period/2}   15p 15p {period-15p} {2*period})
vph180  ph180s  0  pulse(0 {vdd} {tphase+period}     15p 15p {period-15p} {2*period})
vph270  ph270s  0  pulse(0 {vdd} {tphase+3*period/2} 15p 15p {period-15p} {2*period})
rph0    ph0s    ph0    100
rph90   ph90s   ph90   100
rph180  ph180s  ph180  100
rph270  ph270s  ph270  100

* ----------------------------------------------------------------------------
* Clock lane TX (1010) and channel; the data pad idles at its termination
* ----------------------------------------------------------------------------

rhi    vddc  one   1k
rlo    zero  0     1k
xtxc   one zero one zero  ph0 ph90 ph180 ph270  zero  ctx  vddc 0  tx_lane
xchc   cq1tx ctx cq2tx  cq1rx crx cq2rx  channel
rcq1t  cq1tx  vbench  50
rcq2t  cq2tx  vbench  50
xtcq1  cq1rx  vbench 0  rx_term
xtcq2  cq2rx  vbench 0  rx_term
cdpad  drx    0  150f

* ----------------------------------------------------------------------------
* RX boundary: vref, reset, enable, mode behind 1 kohm
* ----------------------------------------------------------------------------

vvref  vrefs  0  {0.75*vdd}
rvref  vrefs  vref  1k
cvref  vref   0  200f
vrst   rstns  0  pwl(0 0 {release} 0 {release+15p} {vdd})
rrst   rstns  rst_n  1k
ven    ens    0  {vdd}
ren    ens    en  1k
vhalf  halfs  0  {vdd*half}
rhalf  halfs  half_in  1k

* ----------------------------------------------------------------------------
* Word logic: duty_det keeps tracking, codes and mux steps from codes.sp
* ----------------------------------------------------------------------------

vdump  dumps  0  pulse({vdd} 0 {6*period} 15p 15p {16*period-15p} {24*period})
rdump  dumps  dump  1k
* chop changes halfway through every dump, the phases taken in turn
vchop  chops  0  pulse(0 {vdd} {26*period} 15p 15p {24*period-15p} {48*period})
rchop  chops  chop  1k
.include codes.sp

* ----------------------------------------------------------------------------
* Receiver clock path
* ----------------------------------------------------------------------------

* The logic-side loads of rx_loads.sp are left out: nothing they load reaches
* ckd, ckdb or the line.
xrx  drx crx vref rst_n en half_in
+ trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 duty4 duty5 dump chop
+ pd0 pd1 pd2 pd3 qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3
+ clk2g clk1g up_rise up_fall dup vddc vddr vdd 0  rx_clock

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Operating point hints for the storage nodes, written by the bench script.
.include start.sp

* A 100 Mohm shunt on every node gives the dynamic flops and switched loads a DC path (7 nA at vdd).
* The trapezoidal rule at a 1 ps maximum step is the setting the convergence check chose.
.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
* Source stepping first: a pseudo-transient operating point drifts off the
* coupling node's .ic, which the clock then takes 3 ns to recover from.
optran 0 0 1 2p 0.5n 0
save v(ph0) v(xrx.ckd) v(xrx.ckdb) v(xrx.t0) v(xrx.mid8)
run
set wr_singlescale
wrdata positions.wave v(ph0) v(xrx.ckd) v(xrx.ckdb) v(xrx.t0) v(xrx.mid8)
quit
.endc
