* ----------------------------------------------------------------------------
* rx_char.sp    clock path for the characterisation deck
* ----------------------------------------------------------------------------

* The clock path of rx_lane.sp without the multiplexer trees and the data
* path. Each of the three tap_mux keeps its input network, tap_in, which is
* the whole load it puts on the taps. Its outputs run only into their own
* wire loads. The early and late networks hold select3 low and select_n3
* high, which enables the true leaves; the data network takes its polarity
* select from the ports, so a deck can park it at a position of 8 or more.

.subckt rx_char cpad half trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 dump dclk
+ select3 select_n3 up_rise up_fall dup vddc vddr vdd vss

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------

xtermc  cpad  vddc  vss  rx_term

* ----------------------------------------------------------------------------
* Clock path (vddr)
* ----------------------------------------------------------------------------

xclk   cpad  ck  duty0 duty1 duty2 duty3  vddr  vddr vss  clk_rx
xline  ck  t0 t1 t2 t3 t4 t5 t6 t7 t8  mid8  half  trim0 trim1 trim2 trim3 trim4 trim5  vddr vss  delay_line
xpd    t0  mid8  up_rise up_fall  vddr vss  dl_pd
xduty  t4  dump  dclk  dup  vddr vss  duty_det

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
Nsplitp  comp       t      vdd        vdd  pmos_lvt  L=20n  nfin={2*copies}
Nsplitn  comp       t      vss        vss  nmos_lvt  L=20n  nfin={2*copies}
Npassn   true       vdd    t          vss  nmos_lvt  L=20n  nfin={1*copies}
Npassp   true       vss    t          vdd  pmos_lvt  L=20n  nfin={1*copies}
Ntruep   true_up    true   vdd        vdd  pmos_lvt  L=20n  nfin={3*copies}
Ntruepe  leaf_true  vss    true_up    vdd  pmos_lvt  L=20n  nfin={3*copies}
Ntruene  leaf_true  vdd    true_down  vss  nmos_lvt  L=20n  nfin={3*copies}
Ntruen   true_down  true   vss        vss  nmos_lvt  L=20n  nfin={3*copies}
Ncompp   comp_up    comp   vdd        vdd  pmos_lvt  L=20n  nfin={3*copies}
Ncomppe  leaf_comp  vdd    comp_up    vdd  pmos_lvt  L=20n  nfin={3*copies}
Ncompne  leaf_comp  vss    comp_down  vss  nmos_lvt  L=20n  nfin={3*copies}
Ncompn   comp_down  comp   vss        vss  nmos_lvt  L=20n  nfin={3*copies}
cw_comp       comp       vss  'copies*wire_clk*cspread'
cw_true       true       vss  'copies*wire_clk*cspread'
cw_true_up    true_up    vss  'copies*wire_clk*cspread'
cw_true_down  true_down  vss  'copies*wire_clk*cspread'
cw_comp_up    comp_up    vss  'copies*wire_clk*cspread'
cw_comp_down  comp_down  vss  'copies*wire_clk*cspread'
cw_leaf_true  leaf_true  vss  'copies*wire_clk*cspread'
cw_leaf_comp  leaf_comp  vss  'copies*wire_clk*cspread'
.ends tap_share
