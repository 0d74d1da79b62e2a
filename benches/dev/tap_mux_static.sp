tap_mux delay and duty cycle at all sixteen positions
* ----------------------------------------------------------------------------
* tap_mux_static.sp    tap to ck delay and duty at sixteen positions
* ----------------------------------------------------------------------------

.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/delay_line.sp

.param code    = 34
.param period  = 250p
.param first   = 1300p
.param hold    = 750p

.csparam first_move = {first}
.csparam hold_time  = {hold}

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

* Four muxes walk four positions each, one step every three periods:
* 0 1 2 3, 4 5 6 7, 8 9 10 11 and 12 13 14 15.
vlow   low_source   vss  0
vhigh  high_source  vss  {vdd}
rlow   low_source   low   '1k*rspread'
rhigh  high_source  high  '1k*rspread'

vbit0     bit0_source     vss  pwl(0 0 {first} 0 {first+15p} {vdd} {first+2*hold} {vdd} {first+2*hold+15p} 0)
vbit1_up  bit1_up_source  vss  pwl(0 0 {first+hold} 0 {first+hold+15p} {vdd})
vbit1_dn  bit1_dn_source  vss  pwl(0 {vdd} {first+hold} {vdd} {first+hold+15p} 0)
rbit0     bit0_source     bit0     '1k*rspread'
rbit1_up  bit1_up_source  bit1_up  '1k*rspread'
rbit1_dn  bit1_dn_source  bit1_dn  '1k*rspread'

vreset  reset_source  vss  pwl(0 0 300p 0 315p {vdd})
rreset  reset_source  rst_n  '1k*rspread'

* ----------------------------------------------------------------------------
* Multiplexers and their loads
* ----------------------------------------------------------------------------

xmux0   t0 t1 t2 t3 t4 t5 t6 t7  bit0  bit1_up  low   low   rst_n  ck0  ckb0   vdd vss  tap_mux
xmux4   t0 t1 t2 t3 t4 t5 t6 t7  bit0  bit1_dn  high  low   rst_n  ck4  ckb4   vdd vss  tap_mux
xmux8   t0 t1 t2 t3 t4 t5 t6 t7  bit0  bit1_up  high  high  rst_n  ck8  ckb8   vdd vss  tap_mux
xmux12  t0 t1 t2 t3 t4 t5 t6 t7  bit0  bit1_dn  low   high  rst_n  ck12 ckb12  vdd vss  tap_mux

* gate loads of clkdiv's clock input on ck and on ckb
.subckt clock_load ck ckb vdd vss
Nckn      vss  ck   vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nckp      vdd  ck   vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
Nckbn     vss  ckb  vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nckbp     vdd  ckb  vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
cwire_ck  ck   vss  'wire_clk*cspread'
cwire_ckb ckb  vss  'wire_clk*cspread'
.ends clock_load

xload0   ck0  ckb0  vdd vss  clock_load
xload4   ck4  ckb4  vdd vss  clock_load
xload8   ck8  ckb8  vdd vss  clock_load
xload12  ck12 ckb12 vdd vss  clock_load

* ----------------------------------------------------------------------------
* Delay and duty at every position
* ----------------------------------------------------------------------------

* The run powers up from zero on every node (uic) with rst_n held low, so the
* register and synchroniser start in their reset state. Newton diverged on the
* operating point of this deck at ss_cold, first in the delay line.
.options rshunt=1e12 method=gear
.tran 1p 4300p 0 1p uic

.control
run
let half       = v(vdd)[0] / 2
let delay_min  = 1
let delay_max  = 0
let duty_min   = 1
let duty_max   = -1
let added_min  = 1
let added_max  = -1
let skew_max   = 0

* taps 0 to 3
foreach base 0
  foreach tap 0 1 2 3
    let step   = $tap - 0
    let window = first_move + step * hold_time - hold_time / 3
    meas tran ck_rise  when v(ck$base)=$&half rise=1 td=$&window
    meas tran ckb_rise when v(ckb$base)=$&half rise=1 td=$&ck_rise
    let look = ck_rise - 50e-12
    meas tran ckb_fall when v(ckb$base)=$&half fall=1 td=$&look
    let look = ck_rise - 200e-12
    meas tran tap_edge  when v(t$tap)=$&half rise=1 td=$&look
    meas tran tap_other when v(t$tap)=$&half fall=1 td=$&tap_edge
    let delay = ck_rise - tap_edge
    let duty  = ckb_rise - ck_rise - 125e-12
    let added = (ckb_rise - ck_rise) - (tap_other - tap_edge)
    let value = delay * 1e12
    echo "tap_to_ck_true$tap = $&value"
    let value = duty * 1e12
    echo "duty_error_true$tap = $&value"
    let value = added * 1e12
    echo "mux_duty_error_true$tap = $&value"
    let delay_min = min(delay_min, delay)
    let delay_max = max(delay_max, delay)
    let duty_min  = min(duty_min, duty)
    let duty_max  = max(duty_max, duty)
    let added_min = min(added_min, added)
    let added_max = max(added_max, added)
    let skew_max  = max(skew_max, abs(ckb_fall - ck_rise))
  end
end

* taps 4 to 7
foreach base 4
  foreach tap 4 5 6 7
    let step   = $tap - 4
    let window = first_move + step * hold_time - hold_time / 3
    meas tran ck_rise  when v(ck$base)=$&half rise=1 td=$&window
    meas tran ckb_rise when v(ckb$base)=$&half rise=1 td=$&ck_rise
    let look = ck_rise - 50e-12
    meas tran ckb_fall when v(ckb$base)=$&half fall=1 td=$&look
    let look = ck_rise - 200e-12
    meas tran tap_edge  when v(t$tap)=$&half rise=1 td=$&look
    meas tran tap_other when v(t$tap)=$&half fall=1 td=$&tap_edge
    let delay = ck_rise - tap_edge
    let duty  = ckb_rise - ck_rise - 125e-12
    let added = (ckb_rise - ck_rise) - (tap_other - tap_edge)
    let value = delay * 1e12
    echo "tap_to_ck_true$tap = $&value"
    let value = duty * 1e12
    echo "duty_error_true$tap = $&value"
    let value = added * 1e12
    echo "mux_duty_error_true$tap = $&value"
    let delay_min = min(delay_min, delay)
    let delay_max = max(delay_max, delay)
    let duty_min  = min(duty_min, duty)
    let duty_max  = max(duty_max, duty)
    let added_min = min(added_min, added)
    let added_max = max(added_max, added)
    let skew_max  = max(skew_max, abs(ckb_fall - ck_rise))
  end
end

* complements of taps 0 to 3
foreach base 8
  foreach tap 0 1 2 3
    let step   = $tap - 0
    let window = first_move + step * hold_time - hold_time / 3
    meas tran ck_rise  when v(ck$base)=$&half rise=1 td=$&window
    meas tran ckb_rise when v(ckb$base)=$&half rise=1 td=$&ck_rise
    let look = ck_rise - 50e-12
    meas tran ckb_fall when v(ckb$base)=$&half fall=1 td=$&look
    let look = ck_rise - 200e-12
    meas tran tap_edge  when v(t$tap)=$&half fall=1 td=$&look
    meas tran tap_other when v(t$tap)=$&half rise=1 td=$&tap_edge
    let delay = ck_rise - tap_edge
    let duty  = ckb_rise - ck_rise - 125e-12
    let added = (ckb_rise - ck_rise) - (tap_other - tap_edge)
    let value = delay * 1e12
    echo "tap_to_ck_comp$tap = $&value"
    let value = duty * 1e12
    echo "duty_error_comp$tap = $&value"
    let value = added * 1e12
    echo "mux_duty_error_comp$tap = $&value"
    let delay_min = min(delay_min, delay)
    let delay_max = max(delay_max, delay)
    let duty_min  = min(duty_min, duty)
    let duty_max  = max(duty_max, duty)
    let added_min = min(added_min, added)
    let added_max = max(added_max, added)
    let skew_max  = max(skew_max, abs(ckb_fall - ck_rise))
  end
end

* complements of taps 4 to 7
foreach base 12
  foreach tap 4 5 6 7
    let step   = $tap - 4
    let window = first_move + step * hold_time - hold_time / 3
    meas tran ck_rise  when v(ck$base)=$&half rise=1 td=$&window
    meas tran ckb_rise when v(ckb$base)=$&half rise=1 td=$&ck_rise
    let look = ck_rise - 50e-12
    meas tran ckb_fall when v(ckb$base)=$&half fall=1 td=$&look
    let look = ck_rise - 200e-12
    meas tran tap_edge  when v(t$tap)=$&half fall=1 td=$&look
    meas tran tap_other when v(t$tap)=$&half rise=1 td=$&tap_edge
    let delay = ck_rise - tap_edge
    let duty  = ckb_rise - ck_rise - 125e-12
    let added = (ckb_rise - ck_rise) - (tap_other - tap_edge)
    let value = delay * 1e12
    echo "tap_to_ck_comp$tap = $&value"
    let value = duty * 1e12
    echo "duty_error_comp$tap = $&value"
    let value = added * 1e12
    echo "mux_duty_error_comp$tap = $&value"
    let delay_min = min(delay_min, delay)
    let delay_max = max(delay_max, delay)
    let duty_min  = min(duty_min, duty)
    let duty_max  = max(duty_max, duty)
    let added_min = min(added_min, added)
    let added_max = max(added_max, added)
    let skew_max  = max(skew_max, abs(ckb_fall - ck_rise))
  end
end

* register to select line: first move of mux 0 (position 0 to 1, p0 at the
* pair level), from the capturing ck fall and from the rise of leaf0, the
* old input of the pass gate that switches
meas tran select_on  when v(xmux0.xtree.select0)=$&half rise=1 td=$&first_move
meas tran select_off when v(xmux0.xtree.select_n0)=$&half fall=1 td=$&first_move
let look = select_on - 240e-12
meas tran capture when v(ck0)=$&half fall=1 td=$&look
let look = capture - 200e-12
meas tran input_low when v(xmux0.leaf0)=$&half rise=1 td=$&look
let value = (select_on - capture) * 1e12
echo "register_to_select_on_ps = $&value"
let value = (select_off - capture) * 1e12
echo "register_to_select_off_ps = $&value"
let value = (min(select_on, select_off) - input_low) * 1e12
echo "input_low_to_switch_first_ps = $&value"
let value = (max(select_on, select_off) - input_low) * 1e12
echo "input_low_to_switch_last_ps = $&value"

let value = delay_min * 1e12
echo "tap_to_ck_min_ps = $&value"
let value = delay_max * 1e12
echo "tap_to_ck_max_ps = $&value"
let value = duty_min * 1e12
echo "duty_error_min_ps = $&value"
let value = duty_max * 1e12
echo "duty_error_max_ps = $&value"
let value = added_min * 1e12
echo "mux_duty_error_min_ps = $&value"
let value = added_max * 1e12
echo "mux_duty_error_max_ps = $&value"
let value = skew_max * 1e12
echo "ck_rise_to_ckb_fall_max_ps = $&value"
quit
.endc

.end
