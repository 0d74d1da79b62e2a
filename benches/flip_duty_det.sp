knitphase duty_det flip point: line stages drive t4, two decisions either side of the flip
* ----------------------------------------------------------------------------
* flip_duty_det.sp    duty_det decisions with the line's own slews
* ----------------------------------------------------------------------------

.include $ROOT/spice/rx_char.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* The script writes stimulus.sp: the edge source, whose duty error at t4
* holds one value through each decision window, and dump and dclk. Each
* window opens as dump falls with a rising edge of dclk, which then rises
* every eight periods as the word clock does, and decides at the sixteenth.
.param tstop = 10n

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

.subckt bench_inv a y vdd vss fins=4
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}
NM1 y a vss vss nmos_lvt L=20n nfin={fins}
.ends bench_inv

* ----------------------------------------------------------------------------
* Supplies and code lines
* ----------------------------------------------------------------------------

* Every stage holds the mid-scale code (trim5 alone) and full speed, its
* code lines held by inverters as in delay_line.
vddr     vddr     0  {vdd}
vbench   vbench   0  {vdd}
vtap     vdd_tap  0  {vdd}
xcodehi  0     code_hi  vddr 0  bench_inv  fins=4
xcodelo  vddr  code_lo  vddr 0  bench_inv  fins=4

* ----------------------------------------------------------------------------
* Edge behind 100 ohm into stages 3, 4 and 5, each tap loaded as in the line
* ----------------------------------------------------------------------------

.include stimulus.sp
rt4src   t4_src  t4_in  '100*rspread'
xdrvt4   t4_in   t2     vddr 0  bench_inv  fins=8
xstage3  t2  t3  mid3  code_lo code_hi  code_lo code_lo code_lo code_lo code_lo code_hi
+        code_hi code_hi code_hi code_hi code_hi code_lo  vddr 0  dl_stage
xstage4  t3  t4  mid4  code_lo code_hi  code_lo code_lo code_lo code_lo code_lo code_hi
+        code_hi code_hi code_hi code_hi code_hi code_lo  vddr 0  dl_stage
xstage5  t4  t5  mid5  code_lo code_hi  code_lo code_lo code_lo code_lo code_lo code_hi
+        code_hi code_hi code_hi code_hi code_hi code_lo  vddr 0  dl_stage
xtapt3   t3  vdd_tap 0  tap_share  copies=3
xtapt4   t4  vdd_tap 0  tap_share  copies=3
Ndum3n   0     t3  0     0     nmos_lvt  L=20n  nfin=1
Ndum3p   vddr  t3  vddr  vddr  pmos_lvt  L=20n  nfin=1
cw_t2    t2  0  'wire_clk*cspread'
cw_t3    t3  0  'wire_clk*cspread'
cw_t4    t4  0  'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Word logic controls behind 1 kohm
* ----------------------------------------------------------------------------

rdump   dumps  dump  1k
rdclk   dclks  dclk  1k

* ----------------------------------------------------------------------------
* Detector and its logic-side load
* ----------------------------------------------------------------------------

xduty   t4  dump  dclk  dup  vddr 0  duty_det
xldup   0 vbench  dup  ndup  INVx1_ASAP7_75t_L

.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
optran 0 0 1 2p 0.5n 0
run
set wr_singlescale
wrdata flip_duty_det.wave v(t4) v(xduty.x) v(xduty.y) v(dup) v(dump) v(dclk) v(xduty.ckc)
quit
.endc
