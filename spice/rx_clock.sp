* ----------------------------------------------------------------------------
* rx_clock.sp    clock path of one lane for the position run
* ----------------------------------------------------------------------------

* The receiver of rx_lane.sp with the early and late multiplexers cut down to
* their tap_in, the whole load a tap_mux puts on the line, and their data path
* left out. The data multiplexer keeps its samplers, demux4 and clkdiv, so ckd
* and ckdb carry the lane's loads.

.subckt rx_clock dpad cpad vref rst_n en half
+ trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 duty4 duty5 dump chop
+ pd0 pd1 pd2 pd3 qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3
+ clk2g clk1g up_rise up_fall dup vddc vddr vdd vss

* ----------------------------------------------------------------------------
* Terminations
* ----------------------------------------------------------------------------

xtermd  dpad  vdd   vss  rx_term
xtermc  cpad  vddc  vss  rx_term

* ----------------------------------------------------------------------------
* Clock path (vddr)
* ----------------------------------------------------------------------------

xclk   cpad  ck  duty0 duty1 duty2 duty3 duty4 duty5  rst_n  vddr vss  clk_rx
xline  ck  t0 t1 t2 t3 t4 t5 t6 t7 t8  mid8  half  trim0 trim1 trim2 trim3 trim4 trim5  vddr vss  delay_line
xpd    t0  mid8  up_rise up_fall  vddr vss  dl_pd
xduty  t4  dump  chop  dup  vddr vss  duty_det

* ----------------------------------------------------------------------------
* Data multiplexer and its loads
* ----------------------------------------------------------------------------

xmuxd   t0 t1 t2 t3 t4 t5 t6 t7  pd0 pd1 pd2 pd3  rst_n  ckd ckdb  vdd vss  tap_mux
xsampr  dpad  vref  ckd   en  sr  vdd vss  sampler
xsampf  dpad  vref  ckdb  en  sf  vdd vss  sampler
xdemr   sr  ckd  clk2g  qr0 qr1 qr2 qr3  vdd vss  demux4
xdemf   sf  ckd  clk2g  qf0 qf1 qf2 qf3  vdd vss  demux4
xdiv    ckd  rst_n  clk2g clk1g  vdd vss  clkdiv

* ckdb carries a dummy of the clock inputs that ckd alone drives (both data
* demux4 and clkdiv), as in rx_lane.sp.
Ndumdn  vss  ckdb  vss  vss  nmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Ndumdp  vdd  ckdb  vdd  vdd  pmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'

* ----------------------------------------------------------------------------
* Early and late multiplexers: input networks only
* ----------------------------------------------------------------------------

* Both sit at a position below 8, so select3 is low. Their leaf outputs keep
* the wire loads drawn in tap_in and drive nothing else.
xine  t0 t1 t2 t3 t4 t5 t6 t7  vss vdd
+     leafe0 leafe1 leafe2 leafe3 leafe4 leafe5 leafe6 leafe7  vdd vss  tap_in
xinl  t0 t1 t2 t3 t4 t5 t6 t7  vss vdd
+     leafl0 leafl1 leafl2 leafl3 leafl4 leafl5 leafl6 leafl7  vdd vss  tap_in

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------

* The taps and mid8 carry theirs in delay_line.
cw_ck    ck    vss  'wire_clk*cspread'
cw_ckd   ckd   vss  'wire_clk*cspread'
cw_ckdb  ckdb  vss  'wire_clk*cspread'
cw_sr    sr    vss  'wire*cspread'
cw_sf    sf    vss  'wire*cspread'

.ends rx_clock
