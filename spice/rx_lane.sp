* ----------------------------------------------------------------------------
* rx_lane.sp    receiver of one data bit with its clock path
* ----------------------------------------------------------------------------

* The clock receiver, delay line and trim detector sit on vddc, which the
* sixteen lanes of a link share; everything else is the data lane's own.

.subckt rx_lane dpad cpad vref rst_n en half trim0 trim1 trim2 trim3 trim4
+ seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7 invd
+ sele0 sele1 sele2 sele3 sele4 sele5 sele6 sele7 inve
+ sell0 sell1 sell2 sell3 sell4 sell5 sell6 sell7 invl
+ qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 qe0 qe1 qe2 qe3 ql0 ql1 ql2 ql3
+ clk2g clk1g up vddc vdd vss

* terminations
xtermd dpad vdd vss rx_term
xtermc cpad vddc vss rx_term

* clock path
xclk cpad ck vddc vss clk_rx
xline ck t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 vddc vss delay_line
xpd t0 mid8 up vddc vss dl_pd

* tap multiplexers
xmuxd t0 t1 t2 t3 t4 t5 t6 t7 seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7 invd rst_n ckd ckdb vdd vss tap_mux
xmuxe t0 t1 t2 t3 t4 t5 t6 t7 sele0 sele1 sele2 sele3 sele4 sele5 sele6 sele7 inve rst_n cke ckeb vdd vss tap_mux
xmuxl t0 t1 t2 t3 t4 t5 t6 t7 sell0 sell1 sell2 sell3 sell4 sell5 sell6 sell7 invl rst_n ckl cklb vdd vss tap_mux

* samplers: data on both edges, early and late on the rising edge
xsampr dpad vref ckd en sr vdd vss sampler
xsampf dpad vref ckdb en sf vdd vss sampler
xsampe dpad vref cke en se vdd vss sampler
xsampl dpad vref ckl en sl vdd vss sampler

* demultiplexers; the falling sampler's demux4 runs on ckd, whose falling edge is mid-bit for it
xdemr sr ckd clk2g qr0 qr1 qr2 qr3 vdd vss demux4
xdemf sf ckd clk2g qf0 qf1 qf2 qf3 vdd vss demux4
xdeme se cke clk2g qe0 qe1 qe2 qe3 vdd vss demux4
xdeml sl ckl clk2g ql0 ql1 ql2 ql3 vdd vss demux4
xdiv ckd rst_n clk2g clk1g vdd vss clkdiv

* wire loads between blocks (the taps and mid8 carry theirs in delay_line)
cw_ck   ck   vss 'wire_clk*cspread'
cw_ckd  ckd  vss 'wire_clk*cspread'
cw_ckdb ckdb vss 'wire_clk*cspread'
cw_cke  cke  vss 'wire_clk*cspread'
cw_ckeb ckeb vss 'wire_clk*cspread'
cw_ckl  ckl  vss 'wire_clk*cspread'
cw_cklb cklb vss 'wire_clk*cspread'
cw_sr   sr   vss 'wire*cspread'
cw_sf   sf   vss 'wire*cspread'
cw_se   se   vss 'wire*cspread'
cw_sl   sl   vss 'wire*cspread'
.ends rx_lane
