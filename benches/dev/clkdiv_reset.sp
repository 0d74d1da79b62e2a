clkdiv reset release bench
* ----------------------------------------------------------------------------
* clkdiv_reset.sp    divider start-up over every reset release phase
* ----------------------------------------------------------------------------

.param release = 500p
.param logic   = 2f

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd  vdd  0  {vdd}
Vss  vss  0  0

* 4 GHz clock
Vck   ck_source  vss  PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Xck1  vss vdd ck_source ck_source_bar  INVx2_ASAP7_75t_L
Xck2  vss vdd ck_source_bar ck         INVx4_ASAP7_75t_L

* Reset release
Vrst  rst_source  vss  PWL(0 {vdd} {release} {vdd} {release + 15p} 0)
Xrst  vss vdd rst_source rst_n  INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------

Xdivider  ck rst_n clk2g clk1g vdd vss  clkdiv

* Four demux4 on clk2g, one of them also on ck
Xdemux0  vss ck  clk2g demux0_q0 demux0_q1 demux0_q2 demux0_q3 vdd vss  demux4
Xdemux1  vss vss clk2g demux1_q0 demux1_q1 demux1_q2 demux1_q3 vdd vss  demux4
Xdemux2  vss vss clk2g demux2_q0 demux2_q1 demux2_q2 demux2_q3 vdd vss  demux4
Xdemux3  vss vss clk2g demux3_q0 demux3_q1 demux3_q2 demux3_q3 vdd vss  demux4

Cclk2g  clk2g  vss  'logic*cspread'
Cclk1g  clk1g  vss  'logic*cspread'

* ----------------------------------------------------------------------------
* Release swept over one clock period
* ----------------------------------------------------------------------------

.control
let period = 250e-12
let delay_min   = 1
let delay_max   = 0
let width_min   = 1
let width_max   = 0
let ratio_min   = 10
let ratio_max   = 0
let glitch_max  = 0
let quarter_min = 1
let quarter_max = 0
let latency_min = 10
let latency_max = 0

let step = 0
while step < 10
  let start = 500e-12 + step * 25e-12
  alterparam release = $&start
  reset
  tran 0.5p 2.4n
  let half = v(vdd)[0] / 2

  * First clk2g and clk1g pulses
  meas tran ck_first when v(ck)=$&half rise=1
  meas tran rise1 when v(clk2g)=$&half rise=1
  meas tran fall1 when v(clk2g)=$&half fall=1
  meas tran rise2 when v(clk2g)=$&half rise=2
  meas tran rise3 when v(clk2g)=$&half rise=3
  meas tran quarter_rise1 when v(clk1g)=$&half rise=1
  meas tran quarter_fall1 when v(clk1g)=$&half fall=1
  let before = rise1 - 20e-12
  meas tran early max v(clk2g) from=0 to=$&before
  meas tran early_quarter max v(clk1g) from=0 to=$&before

  let delay   = rise1 - ck_first - period * floor((rise1 - ck_first) / period)
  let latency = rise1 - start
  let width   = fall1 - rise1
  let ratio   = (rise3 - rise1) / (2 * period)
  let quarter = quarter_fall1 - quarter_rise1
  echo release $&start: first clk2g $&delay after ck and $&latency after release, high $&width, clk1g high $&quarter

  let delay_min   = min(delay_min, delay)
  let delay_max   = max(delay_max, delay)
  let width_min   = min(width_min, width)
  let width_max   = max(width_max, width)
  let ratio_min   = min(ratio_min, ratio)
  let ratio_max   = max(ratio_max, ratio)
  let glitch_max  = max(glitch_max, max(early, early_quarter))
  let quarter_min = min(quarter_min, quarter)
  let quarter_max = max(quarter_max, quarter)
  let latency_min = min(latency_min, latency)
  let latency_max = max(latency_max, latency)
  let step = step + 1
  destroy all
end

echo release_points = $&step
echo first_clk2g_delay_min = $&delay_min
echo first_clk2g_delay_max = $&delay_max
echo first_clk2g_high_min = $&width_min
echo first_clk2g_high_max = $&width_max
echo clk2g_divide_min = $&ratio_min
echo clk2g_divide_max = $&ratio_max
echo first_clk1g_high_min = $&quarter_min
echo first_clk1g_high_max = $&quarter_max
echo output_before_start_max = $&glitch_max
echo release_latency_min = $&latency_min
echo release_latency_max = $&latency_max
.endc
