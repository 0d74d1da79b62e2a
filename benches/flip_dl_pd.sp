knitphase dl_pd flip points: line stages drive t0 and mid8, mid8 walks against t0
* ----------------------------------------------------------------------------
* flip_dl_pd.sp    dl_pd vote flips with the line's own slews
* ----------------------------------------------------------------------------

.include $ROOT/spice/rx_char.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* The script writes the two edge sources into stimulus.sp. t0 runs at the
* clock period, and each edge of mid8 walks against its edge of t0 by a fixed
* step a period, first earlier, then back.
.param tstop = 6n
.param code = 32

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

vddr     vddr     0  {vdd}
vbench   vbench   0  {vdd}
xcode    trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 half halfb
+        vddr 0  code_lines  code={code}

* ----------------------------------------------------------------------------
* Edges behind 100 ohm, each into a driver sized as clk_rx's output
* ----------------------------------------------------------------------------

.include stimulus.sp
rt0src   t0_src    t0_in    '100*rspread'
rm8src   mid8_src  mid8_in  '100*rspread'
xdrvt0   t0_in     ck_a     vddr 0  bench_inv  fins=8
xdrvm8   mid8_in   ck_b     vddr 0  bench_inv  fins=8

* ----------------------------------------------------------------------------
* t0: stage 0 of a line, loaded by three tap_mux inputs and stage 1
* ----------------------------------------------------------------------------

xstage0  ck_a  t0  mid0  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xstage1  t0    t1  mid1  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xtapt0   t0    vdd_tap 0  tap_share  copies=3
cw_t0    t0    0  'wire_clk*cspread'
cw_ck    ck_a  0  'wire_clk*cspread'
vtap     vdd_tap  0  {vdd}

* ----------------------------------------------------------------------------
* mid8: stages 7 and 8, t7 and t8 loaded as taps
* ----------------------------------------------------------------------------

xstage7  ck_b  t7  mid7  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xstage8  t7    t8  mid8  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xtapt7   t7    vdd_tap 0  tap_share  copies=3
xtapt8   t8    vdd_tap 0  tap_share  copies=3
Ndum7n   0     t7  0     0     nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Ndum7p   vddr  t7  vddr  vddr  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Ndum8n   0     t8  0     0     nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Ndum8p   vddr  t8  vddr  vddr  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
cw_t7    t7    0  'wire_clk*cspread'
cw_t8    t8    0  'wire_clk*cspread'
cw_mid8  mid8  0  'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Detector and its logic-side loads
* ----------------------------------------------------------------------------

xpd      t0  mid8  up_rise  up_fall  vddr 0  dl_pd
xlupr    0 vbench  up_rise  nupr  INVx1_ASAP7_75t_L
xlupf    0 vbench  up_fall  nupf  INVx1_ASAP7_75t_L

.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
optran 0 0 1 2p 0.5n 0
run
set wr_singlescale
wrdata flip_dl_pd.wave v(t0) v(mid8) v(up_rise) v(up_fall)
quit
.endc
