tap_mux one-step moves and wraps
* ----------------------------------------------------------------------------
* tap_mux_moves.sp    one-step moves at ten clock phases
* ----------------------------------------------------------------------------

.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/delay_line.sp

.param code    = 34
.param period  = 250p
.param first   = 1100p
.param hold    = 500p
.param phases  = 10
.param pair    = {2*hold + period/phases}
.param stop    = {first + phases*pair + 300p}

.csparam move_count = {phases}
.csparam pair_time  = {pair}
.csparam first_move = {first}
.csparam stop_time  = {stop}

* ----------------------------------------------------------------------------
* Supply, 4 GHz clock behind 100 ohm, trim
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0

* Two inverters sized as clk_rx's output buffer (4 and 16 fins) stand in for
* it. The kit cells themselves lost the operating point at ss_cold (node clock_in).
vclock    clock_source  vss  pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rclock    clock_source  clock_in  '100*rspread'
Nclock1n  clock_mid  clock_in   vss  vss  nmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock1p  clock_mid  clock_in   vdd  vdd  pmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock2n  ck_line    clock_mid  vss  vss  nmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'
Nclock2p  ck_line    clock_mid  vdd  vdd  pmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'

vtrim0  trim0_source  vss  {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1  trim1_source  vss  {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2  trim2_source  vss  {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3  trim3_source  vss  {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4  trim4_source  vss  {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5  trim5_source  vss  {vdd*(floor(code/32) - 2*floor(code/64))}
vhalf   half_source   vss  0
rtrim0  trim0_source  trim0  '1k*rspread'
rtrim1  trim1_source  trim1  '1k*rspread'
rtrim2  trim2_source  trim2  '1k*rspread'
rtrim3  trim3_source  trim3  '1k*rspread'
rtrim4  trim4_source  trim4  '1k*rspread'
rtrim5  trim5_source  trim5  '1k*rspread'
rhalf   half_source   half   '1k*rspread'

xline  ck_line t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 trim5 vdd vss  delay_line

* ----------------------------------------------------------------------------
* Position codes and reset
* ----------------------------------------------------------------------------

* Each mux moves one step and back two periods later, ten times. Each pair
* of moves comes a tenth of a period later in the clock cycle than the last:
* mux 7 from 7 (0100) to 8 (1100), mux 15 from 15 (1000) to 0 (0000), and
* mux 12 from 12 (1010) to 13 (1011). Exactly one code bit toggles in each.
vlow   low_source   vss  0
vhigh  high_source  vss  {vdd}
rlow   low_source   low   '1k*rspread'
rhigh  high_source  high  '1k*rspread'

vwrap_up    wrap_up_source    vss  pwl(0 0 {first+0*pair} 0 {first+0*pair+15p} {vdd} {first+0*pair+hold} {vdd} {first+0*pair+hold+15p} 0 {first+1*pair} 0 {first+1*pair+15p} {vdd} {first+1*pair+hold} {vdd} {first+1*pair+hold+15p} 0 {first+2*pair} 0 {first+2*pair+15p} {vdd} {first+2*pair+hold} {vdd} {first+2*pair+hold+15p} 0 {first+3*pair} 0 {first+3*pair+15p} {vdd} {first+3*pair+hold} {vdd} {first+3*pair+hold+15p} 0 {first+4*pair} 0 {first+4*pair+15p} {vdd} {first+4*pair+hold} {vdd} {first+4*pair+hold+15p} 0 {first+5*pair} 0 {first+5*pair+15p} {vdd} {first+5*pair+hold} {vdd} {first+5*pair+hold+15p} 0 {first+6*pair} 0 {first+6*pair+15p} {vdd} {first+6*pair+hold} {vdd} {first+6*pair+hold+15p} 0 {first+7*pair} 0 {first+7*pair+15p} {vdd} {first+7*pair+hold} {vdd} {first+7*pair+hold+15p} 0 {first+8*pair} 0 {first+8*pair+15p} {vdd} {first+8*pair+hold} {vdd} {first+8*pair+hold+15p} 0 {first+9*pair} 0 {first+9*pair+15p} {vdd} {first+9*pair+hold} {vdd} {first+9*pair+hold+15p} 0)
vwrap_down  wrap_down_source  vss  pwl(0 {vdd} {first+0*pair} {vdd} {first+0*pair+15p} 0 {first+0*pair+hold} 0 {first+0*pair+hold+15p} {vdd} {first+1*pair} {vdd} {first+1*pair+15p} 0 {first+1*pair+hold} 0 {first+1*pair+hold+15p} {vdd} {first+2*pair} {vdd} {first+2*pair+15p} 0 {first+2*pair+hold} 0 {first+2*pair+hold+15p} {vdd} {first+3*pair} {vdd} {first+3*pair+15p} 0 {first+3*pair+hold} 0 {first+3*pair+hold+15p} {vdd} {first+4*pair} {vdd} {first+4*pair+15p} 0 {first+4*pair+hold} 0 {first+4*pair+hold+15p} {vdd} {first+5*pair} {vdd} {first+5*pair+15p} 0 {first+5*pair+hold} 0 {first+5*pair+hold+15p} {vdd} {first+6*pair} {vdd} {first+6*pair+15p} 0 {first+6*pair+hold} 0 {first+6*pair+hold+15p} {vdd} {first+7*pair} {vdd} {first+7*pair+15p} 0 {first+7*pair+hold} 0 {first+7*pair+hold+15p} {vdd} {first+8*pair} {vdd} {first+8*pair+15p} 0 {first+8*pair+hold} 0 {first+8*pair+hold+15p} {vdd} {first+9*pair} {vdd} {first+9*pair+15p} 0 {first+9*pair+hold} 0 {first+9*pair+hold+15p} {vdd})
vstep       step_source       vss  pwl(0 0 {first+0*pair} 0 {first+0*pair+15p} {vdd} {first+0*pair+hold} {vdd} {first+0*pair+hold+15p} 0 {first+1*pair} 0 {first+1*pair+15p} {vdd} {first+1*pair+hold} {vdd} {first+1*pair+hold+15p} 0 {first+2*pair} 0 {first+2*pair+15p} {vdd} {first+2*pair+hold} {vdd} {first+2*pair+hold+15p} 0 {first+3*pair} 0 {first+3*pair+15p} {vdd} {first+3*pair+hold} {vdd} {first+3*pair+hold+15p} 0 {first+4*pair} 0 {first+4*pair+15p} {vdd} {first+4*pair+hold} {vdd} {first+4*pair+hold+15p} 0 {first+5*pair} 0 {first+5*pair+15p} {vdd} {first+5*pair+hold} {vdd} {first+5*pair+hold+15p} 0 {first+6*pair} 0 {first+6*pair+15p} {vdd} {first+6*pair+hold} {vdd} {first+6*pair+hold+15p} 0 {first+7*pair} 0 {first+7*pair+15p} {vdd} {first+7*pair+hold} {vdd} {first+7*pair+hold+15p} 0 {first+8*pair} 0 {first+8*pair+15p} {vdd} {first+8*pair+hold} {vdd} {first+8*pair+hold+15p} 0 {first+9*pair} 0 {first+9*pair+15p} {vdd} {first+9*pair+hold} {vdd} {first+9*pair+hold+15p} 0)
rwrap_up    wrap_up_source    wrap_up    '1k*rspread'
rwrap_down  wrap_down_source  wrap_down  '1k*rspread'
rstep       step_source       step       '1k*rspread'

vreset  reset_source  vss  pwl(0 0 300p 0 315p {vdd})
rreset  reset_source  rst_n  '1k*rspread'

* ----------------------------------------------------------------------------
* Multiplexers, each with clkdiv on ck and an equal gate load on ckb
* ----------------------------------------------------------------------------

xmux7   t0 t1 t2 t3 t4 t5 t6 t7  low   low   high  wrap_up    rst_n  ck7  ckb7   vdd vss  tap_mux
xmux15  t0 t1 t2 t3 t4 t5 t6 t7  low   low   low   wrap_down  rst_n  ck15 ckb15  vdd vss  tap_mux
xmux12  t0 t1 t2 t3 t4 t5 t6 t7  step  high  low   high       rst_n  ck12 ckb12  vdd vss  tap_mux

.subckt clock_load ck ckb rst_n clk2g vdd vss
xdivider  ck rst_n clk2g clk1g vdd vss  clkdiv
cclk2g    clk2g  vss  '2f*cspread'
cclk1g    clk1g  vss  '2f*cspread'
Nloadn    vss  ckb  vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nloadp    vdd  ckb  vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
cwire_ck  ck   vss  'wire_clk*cspread'
cwire_ckb ckb  vss  'wire_clk*cspread'
.ends clock_load

xload7   ck7  ckb7  rst_n div7  vdd vss  clock_load
xload15  ck15 ckb15 rst_n div15 vdd vss  clock_load
xload12  ck12 ckb12 rst_n div12 vdd vss  clock_load

* ----------------------------------------------------------------------------
* Moves at ten phases of one clock period, in one run
* ----------------------------------------------------------------------------

* The run powers up from zero on every node (uic) with rst_n held low, so the
* register and synchroniser start in their reset state. Newton diverged on the
* operating point of this deck at ss_cold, first in the delay line.
.options rshunt=1e12 method=gear
.tran 1p {stop} 0 1p uic

.control
run
let half       = v(vdd)[0] / 2
let count      = floor(move_count + 0.5)
let min_ck     = 1
let min_ckb    = 1
let divide_min = 1
let divide_max = 0
let first = first_move - 100e-12
let last  = stop_time - 600e-12

foreach position 7 15 12
  * every ck and ckb pulse from just before the first move to the end
  foreach side ck ckb
    let now = first
    while now < last
      meas tran next_rise when v($side$position)=$&half rise=1 td=$&now
      meas tran next_fall when v($side$position)=$&half fall=1 td=$&next_rise
      meas tran after_rise when v($side$position)=$&half rise=1 td=$&next_fall
      let min_$side = min(min_$side, min(next_fall - next_rise, after_rise - next_fall))
      let now = next_fall
    end
  end

  * clk2g keeps twice the clock period through every move. One step shifts
  * it by a step, a ck edge gained or lost by a whole period.
  let now = first
  while now < stop_time - 1100e-12
    meas tran div_rise when v(div$position)=$&half rise=1 td=$&now
    let after = div_rise + 10e-12
    meas tran div_next when v(div$position)=$&half rise=1 td=$&after
    let divide_min = min(divide_min, div_next - div_rise)
    let divide_max = max(divide_max, div_next - div_rise)
    let now = after
  end
end

let value = count
echo "move_phases = $&value"
let value = 2 * count * 3
echo "moves = $&value"
let value = min_ck * 1e12
echo "ck_shortest_pulse_ps = $&value"
let value = min_ckb * 1e12
echo "ckb_shortest_pulse_ps = $&value"
let value = divide_min * 1e12
echo "clk2g_period_min_ps = $&value"
let value = divide_max * 1e12
echo "clk2g_period_max_ps = $&value"
let kept = 0
if divide_min > 500e-12 - 62.5e-12
  if divide_max < 500e-12 + 62.5e-12
    let kept = 1
  end
end
echo "clk2g_count_kept = $&kept"
quit
.endc

.end
