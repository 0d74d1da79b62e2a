tap_mux reset release bench
* ----------------------------------------------------------------------------
* tap_mux_reset.sp    release at twenty clock phases, then one step
* ----------------------------------------------------------------------------

.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/delay_line.sp

.param code    = 34
.param period  = 250p
.param first   = 600p
.param settle  = 1300p
.param step_at = 450p
.param asserted = 100p
.param phases  = 20
.param cycle   = {settle + asserted + period/phases}
.param stop    = {first + phases*cycle}

.csparam release_count = {phases}
.csparam first_release = {first}
.csparam settle_time   = {settle}
.csparam cycle_time    = {cycle}
.csparam stop_time     = {stop}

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

* Reset holds every code at position 0. After each release muxes 1 and 15
* take one Gray step (0001 and 1000) while mux 0 stays, so both wraps of the
* register leave position 0 once per release.
vlow   low_source   vss  0
rlow   low_source   low   '1k*rspread'

* rst_n is released twenty times, each a twentieth of a period later in the
* clock cycle, and asserted again while the muxes run.
vreset  reset_source  vss  pwl(0 0 {first+0*cycle} 0 {first+0*cycle+15p} {vdd} {first+0*cycle+settle} {vdd} {first+0*cycle+settle+15p} 0 {first+1*cycle} 0 {first+1*cycle+15p} {vdd} {first+1*cycle+settle} {vdd} {first+1*cycle+settle+15p} 0 {first+2*cycle} 0 {first+2*cycle+15p} {vdd} {first+2*cycle+settle} {vdd} {first+2*cycle+settle+15p} 0 {first+3*cycle} 0 {first+3*cycle+15p} {vdd} {first+3*cycle+settle} {vdd} {first+3*cycle+settle+15p} 0 {first+4*cycle} 0 {first+4*cycle+15p} {vdd} {first+4*cycle+settle} {vdd} {first+4*cycle+settle+15p} 0 {first+5*cycle} 0 {first+5*cycle+15p} {vdd} {first+5*cycle+settle} {vdd} {first+5*cycle+settle+15p} 0 {first+6*cycle} 0 {first+6*cycle+15p} {vdd} {first+6*cycle+settle} {vdd} {first+6*cycle+settle+15p} 0 {first+7*cycle} 0 {first+7*cycle+15p} {vdd} {first+7*cycle+settle} {vdd} {first+7*cycle+settle+15p} 0 {first+8*cycle} 0 {first+8*cycle+15p} {vdd} {first+8*cycle+settle} {vdd} {first+8*cycle+settle+15p} 0 {first+9*cycle} 0 {first+9*cycle+15p} {vdd} {first+9*cycle+settle} {vdd} {first+9*cycle+settle+15p} 0 {first+10*cycle} 0 {first+10*cycle+15p} {vdd} {first+10*cycle+settle} {vdd} {first+10*cycle+settle+15p} 0 {first+11*cycle} 0 {first+11*cycle+15p} {vdd} {first+11*cycle+settle} {vdd} {first+11*cycle+settle+15p} 0 {first+12*cycle} 0 {first+12*cycle+15p} {vdd} {first+12*cycle+settle} {vdd} {first+12*cycle+settle+15p} 0 {first+13*cycle} 0 {first+13*cycle+15p} {vdd} {first+13*cycle+settle} {vdd} {first+13*cycle+settle+15p} 0 {first+14*cycle} 0 {first+14*cycle+15p} {vdd} {first+14*cycle+settle} {vdd} {first+14*cycle+settle+15p} 0 {first+15*cycle} 0 {first+15*cycle+15p} {vdd} {first+15*cycle+settle} {vdd} {first+15*cycle+settle+15p} 0 {first+16*cycle} 0 {first+16*cycle+15p} {vdd} {first+16*cycle+settle} {vdd} {first+16*cycle+settle+15p} 0 {first+17*cycle} 0 {first+17*cycle+15p} {vdd} {first+17*cycle+settle} {vdd} {first+17*cycle+settle+15p} 0 {first+18*cycle} 0 {first+18*cycle+15p} {vdd} {first+18*cycle+settle} {vdd} {first+18*cycle+settle+15p} 0 {first+19*cycle} 0 {first+19*cycle+15p} {vdd} {first+19*cycle+settle} {vdd} {first+19*cycle+settle+15p} 0)
vstep  step_source  vss  pwl(0 0 {first+0*cycle+step_at} 0 {first+0*cycle+step_at+15p} {vdd} {first+0*cycle+settle} {vdd} {first+0*cycle+settle+15p} 0 {first+1*cycle+step_at} 0 {first+1*cycle+step_at+15p} {vdd} {first+1*cycle+settle} {vdd} {first+1*cycle+settle+15p} 0 {first+2*cycle+step_at} 0 {first+2*cycle+step_at+15p} {vdd} {first+2*cycle+settle} {vdd} {first+2*cycle+settle+15p} 0 {first+3*cycle+step_at} 0 {first+3*cycle+step_at+15p} {vdd} {first+3*cycle+settle} {vdd} {first+3*cycle+settle+15p} 0 {first+4*cycle+step_at} 0 {first+4*cycle+step_at+15p} {vdd} {first+4*cycle+settle} {vdd} {first+4*cycle+settle+15p} 0 {first+5*cycle+step_at} 0 {first+5*cycle+step_at+15p} {vdd} {first+5*cycle+settle} {vdd} {first+5*cycle+settle+15p} 0 {first+6*cycle+step_at} 0 {first+6*cycle+step_at+15p} {vdd} {first+6*cycle+settle} {vdd} {first+6*cycle+settle+15p} 0 {first+7*cycle+step_at} 0 {first+7*cycle+step_at+15p} {vdd} {first+7*cycle+settle} {vdd} {first+7*cycle+settle+15p} 0 {first+8*cycle+step_at} 0 {first+8*cycle+step_at+15p} {vdd} {first+8*cycle+settle} {vdd} {first+8*cycle+settle+15p} 0 {first+9*cycle+step_at} 0 {first+9*cycle+step_at+15p} {vdd} {first+9*cycle+settle} {vdd} {first+9*cycle+settle+15p} 0 {first+10*cycle+step_at} 0 {first+10*cycle+step_at+15p} {vdd} {first+10*cycle+settle} {vdd} {first+10*cycle+settle+15p} 0 {first+11*cycle+step_at} 0 {first+11*cycle+step_at+15p} {vdd} {first+11*cycle+settle} {vdd} {first+11*cycle+settle+15p} 0 {first+12*cycle+step_at} 0 {first+12*cycle+step_at+15p} {vdd} {first+12*cycle+settle} {vdd} {first+12*cycle+settle+15p} 0 {first+13*cycle+step_at} 0 {first+13*cycle+step_at+15p} {vdd} {first+13*cycle+settle} {vdd} {first+13*cycle+settle+15p} 0 {first+14*cycle+step_at} 0 {first+14*cycle+step_at+15p} {vdd} {first+14*cycle+settle} {vdd} {first+14*cycle+settle+15p} 0 {first+15*cycle+step_at} 0 {first+15*cycle+step_at+15p} {vdd} {first+15*cycle+settle} {vdd} {first+15*cycle+settle+15p} 0 {first+16*cycle+step_at} 0 {first+16*cycle+step_at+15p} {vdd} {first+16*cycle+settle} {vdd} {first+16*cycle+settle+15p} 0 {first+17*cycle+step_at} 0 {first+17*cycle+step_at+15p} {vdd} {first+17*cycle+settle} {vdd} {first+17*cycle+settle+15p} 0 {first+18*cycle+step_at} 0 {first+18*cycle+step_at+15p} {vdd} {first+18*cycle+settle} {vdd} {first+18*cycle+settle+15p} 0 {first+19*cycle+step_at} 0 {first+19*cycle+step_at+15p} {vdd} {first+19*cycle+settle} {vdd} {first+19*cycle+settle+15p} 0)
rstep   step_source  step  '1k*rspread'
rreset  reset_source  rst_n  '1k*rspread'

* ----------------------------------------------------------------------------
* Multiplexers and their loads
* ----------------------------------------------------------------------------

xmux0   t0 t1 t2 t3 t4 t5 t6 t7  low   low  low  low   rst_n  ck0  ckb0   vdd vss  tap_mux
xmux1   t0 t1 t2 t3 t4 t5 t6 t7  step  low  low  low   rst_n  ck1  ckb1   vdd vss  tap_mux
xmux15  t0 t1 t2 t3 t4 t5 t6 t7  low   low  low  step  rst_n  ck15 ckb15  vdd vss  tap_mux

* Gate loads of clkdiv's clock input (11 n fins, 10 p fins) on ck and on ckb.
* The divider itself is left out here to keep twenty releases affordable, and
* tap_mux_moves.sp runs it.
.subckt clock_load ck ckb vdd vss
Nckn      vss  ck   vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nckp      vdd  ck   vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
Nckbn     vss  ckb  vss  vss  nmos_lvt  L=20n  nfin=11  asej='11 * 459e-18' adej='11 * 459e-18' psej='11 * 27n' pdej='11 * 27n'
Nckbp     vdd  ckb  vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
cwire_ck  ck   vss  'wire_clk*cspread'
cwire_ckb ckb  vss  'wire_clk*cspread'
.ends clock_load

xload0   ck0  ckb0  vdd vss  clock_load
xload1   ck1  ckb1  vdd vss  clock_load
xload15  ck15 ckb15 vdd vss  clock_load

* ----------------------------------------------------------------------------
* Release swept over one clock period, in one run
* ----------------------------------------------------------------------------

* The run powers up from zero on every node (uic) with rst_n held low, so the
* register and synchroniser start in their reset state. Newton diverged on the
* operating point of this deck at ss_cold, first in the delay line.
.options rshunt=1e12 method=gear
.tran 1p {stop} 0 1p uic

.control
run
let half      = v(vdd)[0] / 2
let phases    = floor(release_count + 0.5)
let delay_min = 1
let delay_max = 0
let pulse_min = 1

let phase = 0
while phase < phases
  let start = first_release + phase * cycle_time
  let again = start + settle_time
  let look  = again - 500e-12

  foreach position 0 1 15
    * last ck rise before reset returns, against the edge of its own tap
    meas tran ck_rise when v(ck$position)=$&half rise=1 td=$&look
    meas tran ck_fall when v(ck$position)=$&half fall=1 td=$&ck_rise
    let tap_look = ck_rise - 200e-12
    if $position = 15
      meas tran tap_edge when v(t7)=$&half fall=1 td=$&tap_look
    else
      meas tran tap_edge when v(t$position)=$&half rise=1 td=$&tap_look
    end
    let delay_min = min(delay_min, ck_rise - tap_edge)
    let delay_max = max(delay_max, ck_rise - tap_edge)

    * every pulse at ck and ckb from release until reset returns
    foreach side ck ckb
      let now = start
      while now < again - 400e-12
        meas tran next_rise when v($side$position)=$&half rise=1 td=$&now
        meas tran next_fall when v($side$position)=$&half fall=1 td=$&next_rise
        meas tran after_rise when v($side$position)=$&half rise=1 td=$&next_fall
        let pulse_min = min(pulse_min, min(next_fall - next_rise, after_rise - next_fall))
        let now = next_fall
      end
    end
  end
  let phase = phase + 1
end

let value = phases
echo "release_phases = $&value"
let value = (delay_max - delay_min) * 1e12
echo "position_spread_ps = $&value"
let value = delay_min * 1e12
echo "tap_to_ck_min_ps = $&value"
let value = delay_max * 1e12
echo "tap_to_ck_max_ps = $&value"
let value = pulse_min * 1e12
echo "shortest_pulse_after_release_ps = $&value"
quit
.endc

.end
