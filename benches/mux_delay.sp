knitphase data mux delay: a line stage drives t0, the mux at position 0 and then 8 with its real loads
* ----------------------------------------------------------------------------
* mux_delay.sp    tap to ckd and ckdb through the data mux
* ----------------------------------------------------------------------------

.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/rx_char.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* The mux holds position 0 from its reset and is set to position 8 (Gray
* 1100) at move. Each position is measured over the last periods before the
* next change, a code change taking up to two periods through the register.
.param period = 250p
.param move   = 1.5n
.param tstop  = 2.75n
.param code  = 32

.csparam move_time = {move}
.csparam stop_time = {tstop}

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

.subckt bench_inv a y vdd vss fins=4
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
.ends bench_inv

* ----------------------------------------------------------------------------
* Supplies and code lines, every stage at one delay code and full speed
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vddr     vddr     0  {vdd}
vbench   vbench   0  {vdd}
xcode    trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 half halfb
+        vddr 0  code_lines  code={code}

* ----------------------------------------------------------------------------
* Clock behind 100 ohm into stages 0 and 1, t0 loaded as in the line
* ----------------------------------------------------------------------------

vcksrc   ck_src  0  pulse(0 {vdd} 50p 15p 15p {period/2-15p} {period})
rcksrc   ck_src  ck_in  '100*rspread'
xdrvck   ck_in   ck     vddr 0  bench_inv  fins=8
xstage0  ck  t0  mid0  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xstage1  t0  t1  mid1  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xtapt0   t0  vdd 0  tap_share  copies=2
Ndpdn    0     t0  0     0     nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Ndpdp    vddr  t0  vddr  vddr  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
cw_ck    ck  0  'wire_clk*cspread'
cw_t0    t0  0  'wire_clk*cspread'

* ----------------------------------------------------------------------------
* RX boundary: data pad idle at its termination, vref, reset, enable, position
* ----------------------------------------------------------------------------

xtermd  dpad  vdd 0  rx_term
cdpad   dpad  0  150f
vvref   vrefs  0  {0.75*vdd}
rvref   vrefs  vref  1k
cvref   vref   0  200f
vrst    rstns  0  pwl(0 0 0.3n 0 0.315n {vdd})
rrst    rstns  rst_n  1k
ven     ens    0  {vdd}
ren     ens    en  1k
vpd0    pd0s   0  0
vpd1    pd1s   0  0
vpd2    pd2s   0  pwl(0 0 {move} 0 {move+10p} {vdd})
vpd3    pd3s   0  pwl(0 0 {move} 0 {move+10p} {vdd})
rpd0    pd0s   pd0  1k
rpd1    pd1s   pd1  1k
rpd2    pd2s   pd2  1k
rpd3    pd3s   pd3  1k

* ----------------------------------------------------------------------------
* Data mux and its loads, as xmuxd in rx_lane.sp
* ----------------------------------------------------------------------------

xmuxd   t0 0 0 0 0 0 0 0  pd0 pd1 pd2 pd3  rst_n  ckd ckdb  vdd 0  tap_mux
xsampr  dpad  vref  ckd   en  sr  vdd 0  sampler
xsampf  dpad  vref  ckdb  en  sf  vdd 0  sampler
xdemr   sr  ckd  clk2g  qr0 qr1 qr2 qr3  vdd 0  demux4
xdemf   sf  ckd  clk2g  qf0 qf1 qf2 qf3  vdd 0  demux4
xdiv    ckd  rst_n  clk2g clk1g  vdd 0  clkdiv
Ndumdn  0    ckdb  0    0    nmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Ndumdp  vdd  ckdb  vdd  vdd  pmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
cw_ckd   ckd   0  'wire_clk*cspread'
cw_ckdb  ckdb  0  'wire_clk*cspread'
cw_sr    sr    0  'wire*cspread'
cw_sf    sf    0  'wire*cspread'

* logic-side loads of the demux4 nibbles and the divider
xlqr0  0 vbench  qr0  nqr0  INVx1_ASAP7_75t_L
xlqr1  0 vbench  qr1  nqr1  INVx1_ASAP7_75t_L
xlqr2  0 vbench  qr2  nqr2  INVx1_ASAP7_75t_L
xlqr3  0 vbench  qr3  nqr3  INVx1_ASAP7_75t_L
xlqf0  0 vbench  qf0  nqf0  INVx1_ASAP7_75t_L
xlqf1  0 vbench  qf1  nqf1  INVx1_ASAP7_75t_L
xlqf2  0 vbench  qf2  nqf2  INVx1_ASAP7_75t_L
xlqf3  0 vbench  qf3  nqf3  INVx1_ASAP7_75t_L
xlc2a  0 vbench  clk2g  nc2a  INVx2_ASAP7_75t_L
xlc2b  0 vbench  clk2g  nc2b  INVx2_ASAP7_75t_L
xlc1   0 vbench  clk1g  nc1   INVx2_ASAP7_75t_L

.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
optran 0 0 1 2p 0.5n 0
let moved = move_time
let stop_at = stop_time
echo "schedule_move = $&moved"
echo "schedule_stop = $&stop_at"
run
set wr_singlescale
wrdata mux_delay.wave v(t0) v(ckd) v(ckdb) v(ck)
quit
.endc
