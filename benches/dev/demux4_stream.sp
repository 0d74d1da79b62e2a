demux4 stream bench
* ----------------------------------------------------------------------------
* demux4_stream.sp    PRBS7 through clkdiv and one demux4
* ----------------------------------------------------------------------------

.param d_offset = 47p
.param release  = 1.2n
.param logic    = 2f
.param output   = 1f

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

* PRBS7, inverted at the source, one bit a clock period
Vd  d_source  vss  PWL(
+ 0 0 1750p 0 1765p {vdd} 3250p {vdd} 3265p 0 3500p 0 3515p {vdd} 4750p {vdd} 4765p 0 5250p 0 5265p {vdd}
+ 6250p {vdd} 6265p 0 6500p 0 6515p {vdd} 6750p {vdd} 6765p 0 7000p 0 7015p {vdd} 7750p {vdd} 7765p 0
+ 8750p 0 8765p {vdd} 9250p {vdd} 9265p 0 9500p 0 9515p {vdd} 10250p {vdd} 10265p 0 10500p 0 10515p {vdd}
+ 10750p {vdd} 10765p 0 11250p 0 11265p {vdd} 11750p {vdd} 11765p 0 12500p 0 12515p {vdd}
+ 12750p {vdd} 12765p 0 13000p 0 13015p {vdd} 13250p {vdd} 13265p 0 13500p 0 13515p {vdd}
+ 14000p {vdd} 14015p 0 15250p 0 15265p {vdd} 15500p {vdd} 15515p 0 15750p 0 15765p {vdd}
+ 16750p {vdd} 16765p 0 17500p 0 17515p {vdd} 18250p {vdd} 18265p 0 18500p 0 18515p {vdd}
+ 19000p {vdd} 19015p 0 19250p 0 19265p {vdd} 19750p {vdd} 19765p 0 20250p 0 20265p {vdd}
+ 20500p {vdd} 20515p 0 21000p 0 21015p {vdd} 21250p {vdd} 21265p 0 21500p 0 21515p {vdd}
+ 21750p {vdd} 21765p 0 22250p 0 22265p {vdd} 22500p {vdd} 22515p 0 23500p 0 23515p {vdd}
+ 23750p {vdd} 23765p 0 24250p 0 24265p {vdd} 25000p {vdd} 25015p 0 25500p 0 25515p {vdd}
+ 25750p {vdd} 25765p 0 26000p 0 26015p {vdd} 26500p {vdd} 26515p 0 26750p 0 26765p {vdd}
+ 27000p {vdd} 27015p 0 27750p 0 27765p {vdd} 28000p {vdd} 28015p 0 28750p 0 28765p {vdd}
+ 29250p {vdd} 29265p 0 29750p 0 29765p {vdd} 30250p {vdd} 30265p 0 30500p 0 30515p {vdd}
+ 30750p {vdd} 30765p 0 31000p 0 31015p {vdd} 31250p {vdd} 31265p 0 31500p 0 31515p {vdd} ) td={100p + d_offset}
Xd  vss vdd d_source d  INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Divider, demultiplexer and loads
* ----------------------------------------------------------------------------

Xdivider  ck rst_n clk2g clk1g vdd vss                clkdiv
Xdemux    d ck clk2g q0 q1 q2 q3 vdd vss              demux4

* Three more demux4 on clk2g, as in the receiver
Xload1    vss vss clk2g load1_q0 load1_q1 load1_q2 load1_q3 vdd vss  demux4
Xload2    vss vss clk2g load2_q0 load2_q1 load2_q2 load2_q3 vdd vss  demux4
Xload3    vss vss clk2g load3_q0 load3_q1 load3_q2 load3_q3 vdd vss  demux4

Cclk2g  clk2g  vss  'logic*cspread'
Cclk1g  clk1g  vss  'logic*cspread'
Cq0     q0     vss  'output*cspread'
Cq1     q1     vss  'output*cspread'
Cq2     q2     vss  'output*cspread'
Cq3     q3     vss  'output*cspread'

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

.control
tran 0.5p 33n
let half   = v(vdd)[0] / 2
let period = 250e-12
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0

* First clock edge and data offset
meas tran ck_first when v(ck)=$&half rise=1
meas tran d_edge when v(d)=$&half cross=1
let d_offset_measured = d_edge - ck_first - period * floor((d_edge - ck_first) / period)

* A bit launched after the falling edge is taken one falling edge later
let lag = 1 + (d_offset_measured gt period / 2)

* Every clk2g edge after the pipeline fills
let errors  = 0
let checked = 0
let delay_min  = 1
let delay_max  = 0
let period_min = 1
let period_max = 0
let previous   = 0
let k = 3
while k <= 61
  meas tran edge when v(clk2g)=$&half rise=$&k
  let m = floor((edge - ck_first) / period)
  let delay = edge - ck_first - m * period
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  if previous > 0
    let period_min = min(period_min, edge - previous)
    let period_max = max(period_max, edge - previous)
  end
  let previous = edge
  let probe = edge + 200e-12
  meas tran level0 find v(q0) at=$&probe
  meas tran level1 find v(q1) at=$&probe
  meas tran level2 find v(q2) at=$&probe
  meas tran level3 find v(q3) at=$&probe
  let errors = errors + abs((level0 gt half) - bits[m - lag]) + abs((level1 gt half) - bits[m - lag - 1])
  let errors = errors + abs((level2 gt half) - bits[m - lag - 2]) + abs((level3 gt half) - bits[m - lag - 3])
  let checked = checked + 4
  let k = k + 1
end

* Stage 1 and stage 2 output times
let s0_min = 1
let s0_max = 0
let q0_min = 1
let q0_max = 0
let k = 1
while k <= 20
  meas tran change when v(xdemux.s0)=$&half cross=$&k
  let phase = change - ck_first - period * floor((change - ck_first) / period)
  let s0_min = min(s0_min, phase)
  let s0_max = max(s0_max, phase)
  meas tran change when v(q0)=$&half cross=$&k
  let phase = change - ck_first - period * floor((change - ck_first) / period)
  let q0_min = min(q0_min, phase)
  let q0_max = max(q0_max, phase)
  let k = k + 1
end

meas tran clk1g_first when v(clk1g)=$&half rise=2
meas tran clk1g_next when v(clk1g)=$&half rise=12
let clk1g_period = (clk1g_next - clk1g_first) / 10

echo d_offset_measured = $&d_offset_measured
echo stream_bits_checked = $&checked
echo stream_errors = $&errors
echo clk2g_delay_min = $&delay_min
echo clk2g_delay_max = $&delay_max
echo clk2g_period_min = $&period_min
echo clk2g_period_max = $&period_max
echo clk1g_period = $&clk1g_period
echo s0_change_min = $&s0_min
echo s0_change_max = $&s0_max
echo q0_change_min = $&q0_min
echo q0_change_max = $&q0_max
.endc
