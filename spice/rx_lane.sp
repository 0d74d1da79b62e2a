* ----------------------------------------------------------------------------
* rx_lane.sp    receiver of one data bit with its clock path
* ----------------------------------------------------------------------------

.subckt rx_lane dpad cpad vref rst_n en half
+ trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 duty4 duty5 dump chop
+ pd0 pd1 pd2 pd3 pe0 pe1 pe2 pe3 pl0 pl1 pl2 pl3
+ qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 qe0 qe1 qe2 qe3 ql0 ql1 ql2 ql3
+ clk2g clk1g up_rise up_fall dup vddc vddr vdd vss

* ----------------------------------------------------------------------------
* Terminations
* ----------------------------------------------------------------------------

* The clock line and its termination serve sixteen lanes, so the clock
* termination sits on the clock lane's supply vddc.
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
* Tap multiplexers: data, early, late
* ----------------------------------------------------------------------------

xmuxd  t0 t1 t2 t3 t4 t5 t6 t7  pd0 pd1 pd2 pd3  rst_n  ckd ckdb  vdd vss  tap_mux
xmuxe  t0 t1 t2 t3 t4 t5 t6 t7  pe0 pe1 pe2 pe3  rst_n  cke ckeb  vdd vss  tap_mux
xmuxl  t0 t1 t2 t3 t4 t5 t6 t7  pl0 pl1 pl2 pl3  rst_n  ckl cklb  vdd vss  tap_mux

* ----------------------------------------------------------------------------
* Samplers: data on both edges, early and late on the rising edge
* ----------------------------------------------------------------------------

xsampr  dpad  vref  ckd   en  sr  vdd vss  sampler
xsampf  dpad  vref  ckdb  en  sf  vdd vss  sampler
xsampe  dpad  vref  cke   en  se  vdd vss  sampler
xsampl  dpad  vref  ckl   en  sl  vdd vss  sampler

* ----------------------------------------------------------------------------
* Demultiplexers and divider
* ----------------------------------------------------------------------------

* The falling sampler's demux4 runs on ckd, whose falling edge is mid-bit for it.
xdemr  sr  ckd  clk2g  qr0 qr1 qr2 qr3  vdd vss  demux4
xdemf  sf  ckd  clk2g  qf0 qf1 qf2 qf3  vdd vss  demux4
xdeme  se  cke  clk2g  qe0 qe1 qe2 qe3  vdd vss  demux4
xdeml  sl  ckl  clk2g  ql0 ql1 ql2 ql3  vdd vss  demux4
xdiv   ckd  rst_n  clk2g clk1g  vdd vss  clkdiv

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------

* The taps and mid8 carry theirs in delay_line.
cw_ck    ck    vss  'wire_clk*cspread'
cw_ckd   ckd   vss  'wire_clk*cspread'
cw_ckdb  ckdb  vss  'wire_clk*cspread'
cw_cke   cke   vss  'wire_clk*cspread'
cw_ckeb  ckeb  vss  'wire_clk*cspread'
cw_ckl   ckl   vss  'wire_clk*cspread'
cw_cklb  cklb  vss  'wire_clk*cspread'
* ----------------------------------------------------------------------------
* Dummy clock loads
* ----------------------------------------------------------------------------

* Each mux's two outputs carry equal gate loads, as its register, clocked from
* both, and the data clock's duty need. ckd alone clocks both data demux4 and
* clkdiv (6+6 fins each demux4, 8+8 clkdiv), cke and ckl one demux4 each.
* Gates tied as capacitors to the rail they leave off stand in for them.
Ndumdn  vss  ckdb  vss  vss  nmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Ndumdp  vdd  ckdb  vdd  vdd  pmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Ndumen  vss  ckeb  vss  vss  nmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Ndumep  vdd  ckeb  vdd  vdd  pmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Ndumln  vss  cklb  vss  vss  nmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Ndumlp  vdd  cklb  vdd  vdd  pmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'

* Wire loads of the sampler outputs
cw_sr    sr    vss  'wire*cspread'
cw_sf    sf    vss  'wire*cspread'
cw_se    se    vss  'wire*cspread'
cw_sl    sl    vss  'wire*cspread'

.ends rx_lane
