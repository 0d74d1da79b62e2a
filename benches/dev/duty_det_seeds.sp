knitphase duty_det flip points in both chop phases, for mismatch seeds
* ----------------------------------------------------------------------------
* duty_det_seeds.sp    duty_det windows in both chop phases
* ----------------------------------------------------------------------------

* The script writes stimulus.sp: the edge source of t4, whose duty error
* holds one value through each window, and the dump and chop lines. Stages 3
* and 4 of the line give t4 its own slews, stage 5 and three multiplexer
* inputs load it as in the line.
.include $ROOT/spice/rx_char.sp

.param tstop = 10n
.param code  = 32
.param half  = 0

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

.subckt bench_inv a y vdd vss fins=4
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
.ends bench_inv

* ----------------------------------------------------------------------------
* Supplies and code lines
* ----------------------------------------------------------------------------

vddr     vddr     0  {vdd}
vbench   vbench   0  {vdd}
vtap     vdd_tap  0  {vdd}
xcode    trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 halfon halfoff
+        vddr 0  code_lines  code={code}

* mode lines of their own, since code_lines holds full speed
vhalfl   halfl    0  '(1-half)*vdd'
xhalf    halfl    half   vddr 0  line_inv
xhalfb   half     halfb  vddr 0  line_inv

* ----------------------------------------------------------------------------
* Edge behind 100 ohm into stages 3, 4 and 5
* ----------------------------------------------------------------------------

.include stimulus.sp
rt4src   t4_src  t4_in  '100*rspread'
xdrvt4   t4_in   t2     vddr 0  bench_inv  fins=8
xstage3  t2  t3  mid3  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xstage4  t3  t4  mid4  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xstage5  t4  t5  mid5  half halfb  trim0 trim1 trim2 trim3 trim4 trim5
+        trimb0 trimb1 trimb2 trimb3 trimb4 trimb5  vddr 0  dl_stage
xtapt3   t3  vdd_tap 0  tap_share  copies=3
xtapt4   t4  vdd_tap 0  tap_share  copies=3
Ndum3n   0     t3  0     0     nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Ndum3p   vddr  t3  vddr  vddr  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
cw_t2    t2  0  'wire_clk*cspread'
cw_t3    t3  0  'wire_clk*cspread'
cw_t4    t4  0  'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Word logic controls behind 1 kohm
* ----------------------------------------------------------------------------

rdump   dumps  dump  1k
rchop   chops  chop  1k

* ----------------------------------------------------------------------------
* Detector and its logic-side load
* ----------------------------------------------------------------------------

xduty   t4  dump  chop  dup  vddr 0  duty_det
xldup   0 vbench  dup  ndup  INVx1_ASAP7_75t_L

.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
optran 0 0 1 2p 0.5n 0
run
set wr_singlescale
wrdata duty_det_seeds.wave v(t4) v(xduty.x) v(xduty.y) v(dup) v(dump) v(chop) v(xduty.ckc)
quit
.endc
