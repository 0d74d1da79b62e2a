knitphase clock start: clock lane, channel and clk_rx from an operating point with the coupling node set
* ----------------------------------------------------------------------------
* clock_start.sp    running bias of clk_rx's coupling node
* ----------------------------------------------------------------------------

.include $ROOT/spice/tx_lane.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* The TX phases, clock lane and channel are those of every clock-path deck.
* The script writes start.sp with the coupling node's value at the
* operating point.
.param period = 250p
.param tphase = 100p
.param tstop  = 3n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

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
* Clock lane TX (1010) and channel between quiet lines
* ----------------------------------------------------------------------------

rhi    vddc  one   1k
rlo    zero  0     1k
xtxc   one zero one zero  ph0 ph90 ph180 ph270  zero  ctx  vddc 0  tx_lane
xchc   cq1tx ctx cq2tx  cq1rx crx cq2rx  channel
rcq1t  cq1tx  vbench  50
rcq2t  cq2tx  vbench  50
xtcq1  cq1rx  vbench 0  rx_term
xtcq2  cq2rx  vbench 0  rx_term

* ----------------------------------------------------------------------------
* Receiver, duty code at mid-scale, and the delay line's first stage as its load
* ----------------------------------------------------------------------------

xtermc  crx  vddc 0  rx_term
vduty5  duty5s  0  {vdd}
rduty5  duty5s  duty5  1k
rduty0  0  duty0  1k
rduty1  0  duty1  1k
rduty2  0  duty2  1k
rduty3  0  duty3  1k
rduty4  0  duty4  1k
xclk    crx  ck  duty0 duty1 duty2 duty3 duty4 duty5  vddr  vddr 0  clk_rx
xstage0 ck  t0  mid0  0 vddr  0 0 0 0 0 vddr  vddr vddr vddr vddr vddr 0  vddr 0  dl_stage
cw_ck   ck  0  'wire_clk*cspread'
cw_t0   t0  0  'wire_clk*cspread'

.include start.sp

.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
* source stepping keeps the .ic of start.sp exactly
optran 0 0 1 2p 0.5n 0
run
set wr_singlescale
wrdata clock_start.wave v(crx) v(xclk.in) v(xclk.rep) v(ck) v(ph0) v(t0)
quit
.endc
