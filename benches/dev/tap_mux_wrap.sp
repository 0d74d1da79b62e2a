tap_mux forward wraps around the rising edge of the mux clock
* ----------------------------------------------------------------------------
* tap_mux_wrap.sp    forward wraps in 1 ps steps around the capture
* ----------------------------------------------------------------------------

.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/delay_line.sp

.param code    = 34
.param period  = 250p
.param first   = 1500p
.param hold    = {2*period}
.param pair    = {4*period}
.param edge7   = 0
.param edge15  = 0
.param probe   = 0
.param lead    = 1p
.param stop    = {probe ? first : first + 11*pair + 800p}

.csparam period_time = {period}
.csparam first_move  = {first}
.csparam hold_time   = {hold}
.csparam pair_time   = {pair}
.csparam edge7_time  = {edge7}
.csparam edge15_time = {edge15}
.csparam probe_run   = {probe}
.csparam stop_time   = {stop}

* ----------------------------------------------------------------------------
* Supply, 4 GHz clock behind 100 ohm, trim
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
* Polarity bits and reset
* ----------------------------------------------------------------------------

* Mux 7 wraps from 7 (0100) to 8 (1100) and mux 15 from 15 (1000) to 0 (0000),
* each eleven times and back two periods later. Move k crosses mid-rail at the
* mux pin k - 5 ps after the rising edge of that mux's own ck, whose phase
* (edge7, edge15) a probe run of this deck measures first. The pin crosses
* about a picosecond (lead) after its source, behind 1 kohm and the latch input.
vlow   low_source   vss  0
vhigh  high_source  vss  {vdd}
rlow   low_source   low   '1k*rspread'
rhigh  high_source  high  '1k*rspread'

vwrap_up    wrap_up_source    vss  pwl(0 0 {first+0*pair+edge7-5p-7.5p-lead} 0 {first+0*pair+edge7-5p+7.5p-lead} {vdd} {first+0*pair+edge7-5p-7.5p+hold-lead} {vdd} {first+0*pair+edge7-5p+7.5p+hold-lead} 0 {first+1*pair+edge7-4p-7.5p-lead} 0 {first+1*pair+edge7-4p+7.5p-lead} {vdd} {first+1*pair+edge7-4p-7.5p+hold-lead} {vdd} {first+1*pair+edge7-4p+7.5p+hold-lead} 0 {first+2*pair+edge7-3p-7.5p-lead} 0 {first+2*pair+edge7-3p+7.5p-lead} {vdd} {first+2*pair+edge7-3p-7.5p+hold-lead} {vdd} {first+2*pair+edge7-3p+7.5p+hold-lead} 0 {first+3*pair+edge7-2p-7.5p-lead} 0 {first+3*pair+edge7-2p+7.5p-lead} {vdd} {first+3*pair+edge7-2p-7.5p+hold-lead} {vdd} {first+3*pair+edge7-2p+7.5p+hold-lead} 0 {first+4*pair+edge7-1p-7.5p-lead} 0 {first+4*pair+edge7-1p+7.5p-lead} {vdd} {first+4*pair+edge7-1p-7.5p+hold-lead} {vdd} {first+4*pair+edge7-1p+7.5p+hold-lead} 0 {first+5*pair+edge7+0p-7.5p-lead} 0 {first+5*pair+edge7+0p+7.5p-lead} {vdd} {first+5*pair+edge7+0p-7.5p+hold-lead} {vdd} {first+5*pair+edge7+0p+7.5p+hold-lead} 0 {first+6*pair+edge7+1p-7.5p-lead} 0 {first+6*pair+edge7+1p+7.5p-lead} {vdd} {first+6*pair+edge7+1p-7.5p+hold-lead} {vdd} {first+6*pair+edge7+1p+7.5p+hold-lead} 0 {first+7*pair+edge7+2p-7.5p-lead} 0 {first+7*pair+edge7+2p+7.5p-lead} {vdd} {first+7*pair+edge7+2p-7.5p+hold-lead} {vdd} {first+7*pair+edge7+2p+7.5p+hold-lead} 0 {first+8*pair+edge7+3p-7.5p-lead} 0 {first+8*pair+edge7+3p+7.5p-lead} {vdd} {first+8*pair+edge7+3p-7.5p+hold-lead} {vdd} {first+8*pair+edge7+3p+7.5p+hold-lead} 0 {first+9*pair+edge7+4p-7.5p-lead} 0 {first+9*pair+edge7+4p+7.5p-lead} {vdd} {first+9*pair+edge7+4p-7.5p+hold-lead} {vdd} {first+9*pair+edge7+4p+7.5p+hold-lead} 0 {first+10*pair+edge7+5p-7.5p-lead} 0 {first+10*pair+edge7+5p+7.5p-lead} {vdd} {first+10*pair+edge7+5p-7.5p+hold-lead} {vdd} {first+10*pair+edge7+5p+7.5p+hold-lead} 0)
vwrap_down  wrap_down_source  vss  pwl(0 {vdd} {first+0*pair+edge15-5p-7.5p-lead} {vdd} {first+0*pair+edge15-5p+7.5p-lead} 0 {first+0*pair+edge15-5p-7.5p+hold-lead} 0 {first+0*pair+edge15-5p+7.5p+hold-lead} {vdd} {first+1*pair+edge15-4p-7.5p-lead} {vdd} {first+1*pair+edge15-4p+7.5p-lead} 0 {first+1*pair+edge15-4p-7.5p+hold-lead} 0 {first+1*pair+edge15-4p+7.5p+hold-lead} {vdd} {first+2*pair+edge15-3p-7.5p-lead} {vdd} {first+2*pair+edge15-3p+7.5p-lead} 0 {first+2*pair+edge15-3p-7.5p+hold-lead} 0 {first+2*pair+edge15-3p+7.5p+hold-lead} {vdd} {first+3*pair+edge15-2p-7.5p-lead} {vdd} {first+3*pair+edge15-2p+7.5p-lead} 0 {first+3*pair+edge15-2p-7.5p+hold-lead} 0 {first+3*pair+edge15-2p+7.5p+hold-lead} {vdd} {first+4*pair+edge15-1p-7.5p-lead} {vdd} {first+4*pair+edge15-1p+7.5p-lead} 0 {first+4*pair+edge15-1p-7.5p+hold-lead} 0 {first+4*pair+edge15-1p+7.5p+hold-lead} {vdd} {first+5*pair+edge15+0p-7.5p-lead} {vdd} {first+5*pair+edge15+0p+7.5p-lead} 0 {first+5*pair+edge15+0p-7.5p+hold-lead} 0 {first+5*pair+edge15+0p+7.5p+hold-lead} {vdd} {first+6*pair+edge15+1p-7.5p-lead} {vdd} {first+6*pair+edge15+1p+7.5p-lead} 0 {first+6*pair+edge15+1p-7.5p+hold-lead} 0 {first+6*pair+edge15+1p+7.5p+hold-lead} {vdd} {first+7*pair+edge15+2p-7.5p-lead} {vdd} {first+7*pair+edge15+2p+7.5p-lead} 0 {first+7*pair+edge15+2p-7.5p+hold-lead} 0 {first+7*pair+edge15+2p+7.5p+hold-lead} {vdd} {first+8*pair+edge15+3p-7.5p-lead} {vdd} {first+8*pair+edge15+3p+7.5p-lead} 0 {first+8*pair+edge15+3p-7.5p+hold-lead} 0 {first+8*pair+edge15+3p+7.5p+hold-lead} {vdd} {first+9*pair+edge15+4p-7.5p-lead} {vdd} {first+9*pair+edge15+4p+7.5p-lead} 0 {first+9*pair+edge15+4p-7.5p+hold-lead} 0 {first+9*pair+edge15+4p+7.5p+hold-lead} {vdd} {first+10*pair+edge15+5p-7.5p-lead} {vdd} {first+10*pair+edge15+5p+7.5p-lead} 0 {first+10*pair+edge15+5p-7.5p+hold-lead} 0 {first+10*pair+edge15+5p+7.5p+hold-lead} {vdd})
rwrap_up    wrap_up_source    wrap_up    '1k*rspread'
rwrap_down  wrap_down_source  wrap_down  '1k*rspread'

vreset  reset_source  vss  pwl(0 0 300p 0 315p {vdd})
rreset  reset_source  rst_n  '1k*rspread'

* ----------------------------------------------------------------------------
* Multiplexers, each with clkdiv on ck and an equal gate load on ckb
* ----------------------------------------------------------------------------

xmux7   t0 t1 t2 t3 t4 t5 t6 t7  low  low  high  wrap_up    rst_n  ck7   ckb7   vdd vss  tap_mux
xmux15  t0 t1 t2 t3 t4 t5 t6 t7  low  low  low   wrap_down  rst_n  ck15  ckb15  vdd vss  tap_mux

.subckt clock_load ck ckb rst_n clk2g vdd vss
xdivider  ck rst_n clk2g clk1g vdd vss  clkdiv
cclk2g    clk2g  vss  '2f*cspread'
cclk1g    clk1g  vss  '2f*cspread'
Nloadn    vss  ckb  vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nloadp    vdd  ckb  vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
cwire_ck  ck   vss  'wire_clk*cspread'
cwire_ckb ckb  vss  'wire_clk*cspread'
.ends clock_load

xload7   ck7   ckb7   rst_n  div7   vdd vss  clock_load
xload15  ck15  ckb15  rst_n  div15  vdd vss  clock_load

* ----------------------------------------------------------------------------
* Offsets, pulses and divider periods
* ----------------------------------------------------------------------------

* The run powers up from zero on every node (uic) with rst_n held low, as in
* tap_mux_moves.
.options rshunt=1e12 method=gear
.tran 1p {stop} 0 1p uic

.control
run
let half = v(vdd)[0] / 2

* probe: phase of each mux's rising ck edge, on two periods to show it settled
if probe_run > 0.5
  foreach position 7 15
    let look = first_move - 2 * period_time - period_time / 2
    meas tran early_rise when v(ck$position)=$&half rise=1 td=$&look
    let look = first_move - period_time - period_time / 2
    meas tran late_rise when v(ck$position)=$&half rise=1 td=$&look
    let value = (late_rise - floor(late_rise / period_time) * period_time) * 1e12
    echo "edge{$position}_ps = $&value"
    let value = (late_rise - early_rise - period_time) * 1e12
    echo "drift{$position}_ps = $&value"
  end
  quit
end

foreach position 7 15
  let move = 0
  while move < 11
    let start = first_move + move * pair_time

    * the pin's mid-rail crossing against the ck rise nearest to it
    if $position = 7
      set pin = wrap_up
    else
      set pin = wrap_down
    end
    let look = start - 50e-12
    meas tran crossing when v($pin)=$&half cross=1 td=$&look
    let look = crossing - period_time / 2
    meas tran capture when v(ck$position)=$&half rise=1 td=$&look
    let value = (crossing - capture) * 1e12
    echo "wrap{$position}_offset{$&move}_ps = $&value"

    * the ck rise two periods on has moved by the wrap step if the move was taken
    let look = capture + 2 * period_time - period_time / 2
    meas tran moved when v(ck$position)=$&half rise=1 td=$&look
    let value = (moved - capture - 2 * period_time) * 1e12
    echo "wrap{$position}_shift{$&move}_ps = $&value"

    * shortest ck or ckb pulse from the move to the move back, and from there to the next move
    foreach part 0 1
      if $part = 0
        let window_start = start - 100e-12
        let window_end = start + hold_time - 100e-12
      else
        let window_start = start + hold_time - 100e-12
        let window_end = start + pair_time - 100e-12
      end
      let shortest = 1
      foreach side ck ckb
        let now = window_start
        while now < window_end
          meas tran next_rise when v($side$position)=$&half rise=1 td=$&now
          meas tran next_fall when v($side$position)=$&half fall=1 td=$&next_rise
          meas tran after_rise when v($side$position)=$&half rise=1 td=$&next_fall
          let shortest = min(shortest, min(next_fall - next_rise, after_rise - next_fall))
          let now = next_fall
        end
      end
      let value = shortest * 1e12
      if $part = 0
        echo "wrap{$position}_forward{$&move}_pulse_ps = $&value"
      else
        echo "wrap{$position}_back{$&move}_pulse_ps = $&value"
      end
    end
    let move = move + 1
  end

  * clk2g keeps twice the clock period through every move
  let divide_min = 1
  let divide_max = 0
  let now = first_move - 100e-12
  while now < stop_time - 1100e-12
    meas tran div_rise when v(div$position)=$&half rise=1 td=$&now
    let after = div_rise + 10e-12
    meas tran div_next when v(div$position)=$&half rise=1 td=$&after
    let divide_min = min(divide_min, div_next - div_rise)
    let divide_max = max(divide_max, div_next - div_rise)
    let now = after
  end
  let value = divide_min * 1e12
  echo "wrap{$position}_clk2g_min_ps = $&value"
  let value = divide_max * 1e12
  echo "wrap{$position}_clk2g_max_ps = $&value"
end
quit
.endc

.end
