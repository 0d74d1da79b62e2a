* ----------------------------------------------------------------------------
* rx_char.sp    clock path for the characterisation deck
* ----------------------------------------------------------------------------

* The clock path of rx_lane.sp without the multiplexer trees and the data
* path. Each of the three tap_mux keeps its input network, tap_in, which is
* the whole load it puts on the taps. Its outputs run only into their own
* wire loads. The early and late networks hold select3 low and select_n3
* high, which enables the true leaves; the data network takes its polarity
* select from the ports, so a deck can park it at a position of 8 or more.

.subckt rx_char cpad half trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 duty4 duty5 dump chop
+ select3 select_n3 up_rise up_fall dup vddc vddr vdd vss

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------

xtermc  cpad  vddc  vss  rx_term

* ----------------------------------------------------------------------------
* Clock path (vddr)
* ----------------------------------------------------------------------------

xclk   cpad  ck  duty0 duty1 duty2 duty3 duty4 duty5  vddr  vddr vss  clk_rx
xline  ck  t0 t1 t2 t3 t4 t5 t6 t7 t8  mid8  half  trim0 trim1 trim2 trim3 trim4 trim5  vddr vss  delay_line
xpd    t0  mid8  up_rise up_fall  vddr vss  dl_pd
xduty  t4  dump  chop  dup  vddr vss  duty_det

* ----------------------------------------------------------------------------
* Tap loads: the input networks of the data, early and late multiplexers
* ----------------------------------------------------------------------------

xind  t0 t1 t2 t3 t4 t5 t6 t7  select3 select_n3
+     leafd0 leafd1 leafd2 leafd3 leafd4 leafd5 leafd6 leafd7  vdd vss  tap_in
xine  t0 t1 t2 t3 t4 t5 t6 t7  vss vdd
+     leafe0 leafe1 leafe2 leafe3 leafe4 leafe5 leafe6 leafe7  vdd vss  tap_in
xinl  t0 t1 t2 t3 t4 t5 t6 t7  vss vdd
+     leafl0 leafl1 leafl2 leafl3 leafl4 leafl5 leafl6 leafl7  vdd vss  tap_in

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------

cw_ck  ck  vss  'wire_clk*cspread'

.ends rx_char

* ----------------------------------------------------------------------------
* One tap's share of tap_in, for copies multiplexers
* ----------------------------------------------------------------------------

* The devices of tap_in that tap t drives: its splitter, its always-on pass
* gate, and the data and enable devices of the true leaf (enabled, as with
* select3 low) and of the complement leaf (disabled), each copy in parallel
* fins. The short decks load their taps with it where a whole tap_in would
* carry seven idle taps.

.subckt tap_share t vdd vss copies=3
Nsplitp  comp       t      vdd        vdd  pmos_lvt  L=20n  nfin={2*copies}  asej='2*copies * 459e-18' adej='2*copies * 459e-18' psej='2*copies * 27n' pdej='2*copies * 27n'
Nsplitn  comp       t      vss        vss  nmos_lvt  L=20n  nfin={2*copies}  asej='2*copies * 459e-18' adej='2*copies * 459e-18' psej='2*copies * 27n' pdej='2*copies * 27n'
Npassn   true       vdd    t          vss  nmos_lvt  L=20n  nfin={1*copies}  asej='1*copies * 459e-18' adej='1*copies * 459e-18' psej='1*copies * 27n' pdej='1*copies * 27n'
Npassp   true       vss    t          vdd  pmos_lvt  L=20n  nfin={1*copies}  asej='1*copies * 459e-18' adej='1*copies * 459e-18' psej='1*copies * 27n' pdej='1*copies * 27n'
Ntruep   true_up    true   vdd        vdd  pmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
Ntruepe  leaf_true  vss    true_up    vdd  pmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
Ntruene  leaf_true  vdd    true_down  vss  nmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
Ntruen   true_down  true   vss        vss  nmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
Ncompp   comp_up    comp   vdd        vdd  pmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
Ncomppe  leaf_comp  vdd    comp_up    vdd  pmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
Ncompne  leaf_comp  vss    comp_down  vss  nmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
Ncompn   comp_down  comp   vss        vss  nmos_lvt  L=20n  nfin={3*copies}  asej='3*copies * 459e-18' adej='3*copies * 459e-18' psej='3*copies * 27n' pdej='3*copies * 27n'
cw_comp       comp       vss  'copies*wire_clk*cspread'
cw_true       true       vss  'copies*wire_clk*cspread'
cw_true_up    true_up    vss  'copies*wire_clk*cspread'
cw_true_down  true_down  vss  'copies*wire_clk*cspread'
cw_comp_up    comp_up    vss  'copies*wire_clk*cspread'
cw_comp_down  comp_down  vss  'copies*wire_clk*cspread'
cw_leaf_true  leaf_true  vss  'copies*wire_clk*cspread'
cw_leaf_comp  leaf_comp  vss  'copies*wire_clk*cspread'
.ends tap_share

* ----------------------------------------------------------------------------
* Code lines of the short decks
* ----------------------------------------------------------------------------

* The short decks hold every stage at one delay code and full speed. Each
* line is held by an inverter from a bench level, as delay_line's code
* buffers hold theirs, because the varactors of bits 0 and 1 couple every
* clock edge onto them.

.subckt code_lines trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ half halfb vdd vss code=32
.param bit0 = 'code - 2*floor(code/2)'
.param bit1 = 'floor(code/2) - 2*floor(code/4)'
.param bit2 = 'floor(code/4) - 2*floor(code/8)'
.param bit3 = 'floor(code/8) - 2*floor(code/16)'
.param bit4 = 'floor(code/16) - 2*floor(code/32)'
.param bit5 = 'floor(code/32) - 2*floor(code/64)'
vlevel0  level0  vss  '(1-bit0)*vdd'
vlevel1  level1  vss  '(1-bit1)*vdd'
vlevel2  level2  vss  '(1-bit2)*vdd'
vlevel3  level3  vss  '(1-bit3)*vdd'
vlevel4  level4  vss  '(1-bit4)*vdd'
vlevel5  level5  vss  '(1-bit5)*vdd'
xon0   level0  trim0   vdd vss  line_inv
xon1   level1  trim1   vdd vss  line_inv
xon2   level2  trim2   vdd vss  line_inv
xon3   level3  trim3   vdd vss  line_inv
xon4   level4  trim4   vdd vss  line_inv
xon5   level5  trim5   vdd vss  line_inv
xoff0  trim0   trimb0  vdd vss  line_inv
xoff1  trim1   trimb1  vdd vss  line_inv
xoff2  trim2   trimb2  vdd vss  line_inv
xoff3  trim3   trimb3  vdd vss  line_inv
xoff4  trim4   trimb4  vdd vss  line_inv
xoff5  trim5   trimb5  vdd vss  line_inv
xhalf  vdd     half    vdd vss  line_inv
xhalfb half    halfb   vdd vss  line_inv
.ends code_lines

.subckt line_inv a y vdd vss
NP1 y a vdd vdd pmos_lvt L=20n nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
.ends line_inv
