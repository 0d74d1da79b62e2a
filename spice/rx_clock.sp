* ----------------------------------------------------------------------------
* rx_clock.sp    clock path of one lane for the trim and position runs
* ----------------------------------------------------------------------------

* The receiver of rx_lane.sp with the early and late multiplexers and their
* data path left out. Each tap still sees their inputs, as a 2+2-fin inverter
* for each multiplexer driving its own 2+2-fin gate, the load every tap_mux
* input presents. The data multiplexer keeps its real samplers, demux4 and
* clkdiv, so ckd and ckdb carry the lane's loads.

.subckt rx_clock dpad cpad vref rst_n en half
+ trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 dump dclk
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

xclk   cpad  ck  duty0 duty1 duty2 duty3  rst_n  vddr vss  clk_rx
xline  ck  t0 t1 t2 t3 t4 t5 t6 t7 t8  mid8  half  trim0 trim1 trim2 trim3 trim4 trim5  vddr vss  delay_line
xpd    t0  mid8  up_rise up_fall  vddr vss  dl_pd
xduty  t4  dump  dclk  dup  vddr vss  duty_det

* ----------------------------------------------------------------------------
* Data multiplexer and its loads
* ----------------------------------------------------------------------------

xmuxd  t0 t1 t2 t3 t4 t5 t6 t7  pd0 pd1 pd2 pd3  rst_n  ckd ckdb  vdd vss  tap_mux
xsampr  dpad  vref  ckd   en  sr  vdd vss  sampler
xsampf  dpad  vref  ckdb  en  sf  vdd vss  sampler
xdemr  sr  ckd  clk2g  qr0 qr1 qr2 qr3  vdd vss  demux4
xdemf  sf  ckd  clk2g  qf0 qf1 qf2 qf3  vdd vss  demux4
xdiv   ckd  rst_n  clk2g clk1g  vdd vss  clkdiv

* ckdb carries a dummy of the clock inputs that ckd alone drives (both data
* demux4 and clkdiv: 20+20 gate fins), as in rx_lane.sp.
Ndumdn  vss  ckdb  vss  vss  nmos_lvt  L=20n  nfin=20
Ndumdp  vdd  ckdb  vdd  vdd  pmos_lvt  L=20n  nfin=20

* ----------------------------------------------------------------------------
* Tap inputs of the early and late multiplexers
* ----------------------------------------------------------------------------

xine0  t0  vdd vss  tap_input
xine1  t1  vdd vss  tap_input
xine2  t2  vdd vss  tap_input
xine3  t3  vdd vss  tap_input
xine4  t4  vdd vss  tap_input
xine5  t5  vdd vss  tap_input
xine6  t6  vdd vss  tap_input
xine7  t7  vdd vss  tap_input
xinl0  t0  vdd vss  tap_input
xinl1  t1  vdd vss  tap_input
xinl2  t2  vdd vss  tap_input
xinl3  t3  vdd vss  tap_input
xinl4  t4  vdd vss  tap_input
xinl5  t5  vdd vss  tap_input
xinl6  t6  vdd vss  tap_input
xinl7  t7  vdd vss  tap_input

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------

cw_ck    ck    vss  'wire_clk*cspread'
cw_ckd   ckd   vss  'wire_clk*cspread'
cw_ckdb  ckdb  vss  'wire_clk*cspread'
cw_sr    sr    vss  'wire*cspread'
cw_sf    sf    vss  'wire*cspread'

.ends rx_clock

.subckt tap_input t vdd vss
Nip  split  t      vdd  vdd  pmos_lvt  L=20n  nfin=2
Nin  split  t      vss  vss  nmos_lvt  L=20n  nfin=2
Nlp  vdd    split  vdd  vdd  pmos_lvt  L=20n  nfin=2
Nln  vss    split  vss  vss  nmos_lvt  L=20n  nfin=2
cw   split  vss  'wire_clk*cspread'
.ends tap_input
