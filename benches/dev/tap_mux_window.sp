tap_mux select timing at every tree level
* ----------------------------------------------------------------------------
* tap_mux_window.sp    register to select line at each level
* ----------------------------------------------------------------------------

.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/delay_line.sp

.param code    = 34
.param period  = 250p
.param speed   = 0
.param first   = 1300p
.param hold    = {2*period + period/15}
.param stop    = {first + 16*hold + 400p}

.csparam first_move = {first}
.csparam hold_time  = {hold}
.csparam stop_time  = {stop}

* ----------------------------------------------------------------------------
* Supply, clock behind 100 ohm, trim
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0

* Two inverters sized as clk_rx's output buffer (4 and 16 fins) stand in for it.
vclock    clock_source  vss  pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rclock    clock_source  clock_in  '100*rspread'
Nclock1n  clock_mid  clock_in   vss  vss  nmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock1p  clock_mid  clock_in   vdd  vdd  pmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock2n  ck_line    clock_mid  vss  vss  nmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'
Nclock2p  ck_line    clock_mid  vdd  vdd  pmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'

vtrim0  trim0_source  vss  {vdd*(floor(code/1) - 2*floor(code/2))}
vtrim1  trim1_source  vss  {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2  trim2_source  vss  {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3  trim3_source  vss  {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4  trim4_source  vss  {vdd*(floor(code/16)- 2*floor(code/32))}
vtrim5  trim5_source  vss  {vdd*(floor(code/32)- 2*floor(code/64))}
vhalf   half_source   vss  {vdd*speed}
rtrim0  trim0_source  trim0  '1k*rspread'
rtrim1  trim1_source  trim1  '1k*rspread'
rtrim2  trim2_source  trim2  '1k*rspread'
rtrim3  trim3_source  trim3  '1k*rspread'
rtrim4  trim4_source  trim4  '1k*rspread'
rtrim5  trim5_source  trim5  '1k*rspread'
rhalf   half_source   half   '1k*rspread'

xline  ck_line t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 trim5 vdd vss  delay_line

* ----------------------------------------------------------------------------
* Position walk
* ----------------------------------------------------------------------------

* The mux walks 0, 1, ... 15 and wraps to 0, one Gray step every two periods
* and a step, so every move comes at the same phase of its own clock. Each
* move toggles one bit, so every tree level switches in both directions.
vp0  p0_source  vss  pwl(0 0 {first+0*hold} 0 {first+0*hold+15p} {vdd} {first+2*hold} {vdd} {first+2*hold+15p} 0 {first+4*hold} 0 {first+4*hold+15p} {vdd} {first+6*hold} {vdd} {first+6*hold+15p} 0 {first+8*hold} 0 {first+8*hold+15p} {vdd} {first+10*hold} {vdd} {first+10*hold+15p} 0 {first+12*hold} 0 {first+12*hold+15p} {vdd} {first+14*hold} {vdd} {first+14*hold+15p} 0)
vp1  p1_source  vss  pwl(0 0 {first+1*hold} 0 {first+1*hold+15p} {vdd} {first+5*hold} {vdd} {first+5*hold+15p} 0 {first+9*hold} 0 {first+9*hold+15p} {vdd} {first+13*hold} {vdd} {first+13*hold+15p} 0)
vp2  p2_source  vss  pwl(0 0 {first+3*hold} 0 {first+3*hold+15p} {vdd} {first+11*hold} {vdd} {first+11*hold+15p} 0)
vp3  p3_source  vss  pwl(0 0 {first+7*hold} 0 {first+7*hold+15p} {vdd} {first+15*hold} {vdd} {first+15*hold+15p} 0)
rp0  p0_source  p0  '1k*rspread'
rp1  p1_source  p1  '1k*rspread'
rp2  p2_source  p2  '1k*rspread'
rp3  p3_source  p3  '1k*rspread'

vreset  reset_source  vss  pwl(0 0 300p 0 315p {vdd})
rreset  reset_source  rst_n  '1k*rspread'

xmux  t0 t1 t2 t3 t4 t5 t6 t7  p0 p1 p2 p3  rst_n  ck ckb  vdd vss  tap_mux

* gate loads of clkdiv's clock input on ck and on ckb
Nckn      vss  ck   vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nckp      vdd  ck   vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
Nckbn     vss  ckb  vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nckbp     vdd  ckb  vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
cwire_ck  ck   vss  'wire_clk*cspread'
cwire_ckb ckb  vss  'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Select timing against the old input of the switching mux
* ----------------------------------------------------------------------------

* The run powers up from zero (uic) with rst_n held low, so the register and
* synchroniser start in their reset state, as in the other tap_mux decks.
.options rshunt=1e12 method=gear
.tran 1p {stop} 0 1p uic

.control
run
let half = v(vdd)[0] / 2
let leaf_first = 1
let leaf_last  = 0
let pair_first = 1
let pair_last  = 0
let quad_first = 1
let quad_last  = 0
let root_first = 1
let root_last  = 0

* move 0 to 1: p0, pair level, old input leaf0
let now = first_move + 0 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf0)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move0 = $&value"

* move 1 to 2: p1, quad level, old input pair0
let now = first_move + 1 * hold_time
meas tran select_edge   when v(xmux.xtree.select1)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n1)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xtree.pair0)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let quad_first = min(quad_first, early)
let quad_last  = max(quad_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move1 = $&value"

* move 2 to 3: p0, pair level, old input leaf3
let now = first_move + 2 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf3)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move2 = $&value"

* move 3 to 4: p2, root level, old input quad0
let now = first_move + 3 * hold_time
meas tran select_edge   when v(xmux.xtree.select2)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n2)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xtree.quad0)=$&half fall=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let root_first = min(root_first, early)
let root_last  = max(root_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move3 = $&value"

* move 4 to 5: p0, pair level, old input leaf6
let now = first_move + 4 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf6)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move4 = $&value"

* move 5 to 6: p1, quad level, old input pair3
let now = first_move + 5 * hold_time
meas tran select_edge   when v(xmux.xtree.select1)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n1)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xtree.pair3)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let quad_first = min(quad_first, early)
let quad_last  = max(quad_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move5 = $&value"

* move 6 to 7: p0, pair level, old input leaf5
let now = first_move + 6 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf5)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move6 = $&value"

* move 7 to 8: p3, leaf level, old input true7
let now = first_move + 7 * hold_time
meas tran select_edge   when v(xmux.select3)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.select_n3)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xin.true7)=$&half fall=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let leaf_first = min(leaf_first, early)
let leaf_last  = max(leaf_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move7 = $&value"

* move 8 to 9: p0, pair level, old input leaf4
let now = first_move + 8 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf4)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move8 = $&value"

* move 9 to 10: p1, quad level, old input pair2
let now = first_move + 9 * hold_time
meas tran select_edge   when v(xmux.xtree.select1)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n1)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xtree.pair2)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let quad_first = min(quad_first, early)
let quad_last  = max(quad_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move9 = $&value"

* move 10 to 11: p0, pair level, old input leaf7
let now = first_move + 10 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf7)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move10 = $&value"

* move 11 to 12: p2, root level, old input quad1
let now = first_move + 11 * hold_time
meas tran select_edge   when v(xmux.xtree.select2)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n2)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xtree.quad1)=$&half fall=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let root_first = min(root_first, early)
let root_last  = max(root_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move11 = $&value"

* move 12 to 13: p0, pair level, old input leaf2
let now = first_move + 12 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half rise=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half fall=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf2)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move12 = $&value"

* move 13 to 14: p1, quad level, old input pair1
let now = first_move + 13 * hold_time
meas tran select_edge   when v(xmux.xtree.select1)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n1)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xtree.pair1)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let quad_first = min(quad_first, early)
let quad_last  = max(quad_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move13 = $&value"

* move 14 to 15: p0, pair level, old input leaf1
let now = first_move + 14 * hold_time
meas tran select_edge   when v(xmux.xtree.select0)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.xtree.select_n0)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.leaf1)=$&half rise=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let pair_first = min(pair_first, early)
let pair_last  = max(pair_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move14 = $&value"

* move 15 to 0: p3, leaf level, old input comp7
let now = first_move + 15 * hold_time
meas tran select_edge   when v(xmux.select3)=$&half fall=1 td=$&now
meas tran select_n_edge when v(xmux.select_n3)=$&half rise=1 td=$&now
let look = min(select_edge, select_n_edge) - 200e-12
meas tran capture when v(ck)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux.xin.comp7)=$&half fall=1 td=$&look
let early = min(select_edge, select_n_edge) - input_low
let late  = max(select_edge, select_n_edge) - input_low
let leaf_first = min(leaf_first, early)
let leaf_last  = max(leaf_last, late)
let value = (min(select_edge, select_n_edge) - capture) * 1e12
echo "register_to_select_move15 = $&value"

let value = leaf_first * 1e12
echo "leaf_switch_first_ps = $&value"
let value = leaf_last * 1e12
echo "leaf_switch_last_ps = $&value"
let value = pair_first * 1e12
echo "pair_switch_first_ps = $&value"
let value = pair_last * 1e12
echo "pair_switch_last_ps = $&value"
let value = quad_first * 1e12
echo "quad_switch_first_ps = $&value"
let value = quad_last * 1e12
echo "quad_switch_last_ps = $&value"
let value = root_first * 1e12
echo "root_switch_first_ps = $&value"
let value = root_last * 1e12
echo "root_switch_last_ps = $&value"
quit
.endc

.end
