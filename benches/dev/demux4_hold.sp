demux4 hold and idle bench
* ----------------------------------------------------------------------------
* demux4_hold.sp    dynamic flops at slow and stopped clocks
* ----------------------------------------------------------------------------

.param period    = 250p
.param stopped   = 1
.param idle_high = 0

* Dynamic nodes float at DC, and the operating point needs a path to ground at
* every node. 100 Mohm moves a held node by under 10 mV in a 500 ps period.
.options method=gear rshunt=1e8

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd  vdd      0  {vdd}
Vdut vdd_dut  0  {vdd}
Vss  vss      0  0

* Both clocks stop after 24 data clock periods, low or high as idle_high says
* Data clock
Vck  ck_source  vss  PWL(
+ 0 0
+ {0.4*period} 0 {0.4*period+15p} {vdd} {0.4*period+0.5*period} {vdd} {0.4*period+0.5*period+15p} 0
+ {0.4*period+1*period} 0 {0.4*period+1*period+15p} {vdd} {0.4*period+1*period+0.5*period} {vdd} {0.4*period+1*period+0.5*period+15p} 0
+ {0.4*period+2*period} 0 {0.4*period+2*period+15p} {vdd} {0.4*period+2*period+0.5*period} {vdd} {0.4*period+2*period+0.5*period+15p} 0
+ {0.4*period+3*period} 0 {0.4*period+3*period+15p} {vdd} {0.4*period+3*period+0.5*period} {vdd} {0.4*period+3*period+0.5*period+15p} 0
+ {0.4*period+4*period} 0 {0.4*period+4*period+15p} {vdd} {0.4*period+4*period+0.5*period} {vdd} {0.4*period+4*period+0.5*period+15p} 0
+ {0.4*period+5*period} 0 {0.4*period+5*period+15p} {vdd} {0.4*period+5*period+0.5*period} {vdd} {0.4*period+5*period+0.5*period+15p} 0
+ {0.4*period+6*period} 0 {0.4*period+6*period+15p} {vdd} {0.4*period+6*period+0.5*period} {vdd} {0.4*period+6*period+0.5*period+15p} 0
+ {0.4*period+7*period} 0 {0.4*period+7*period+15p} {vdd} {0.4*period+7*period+0.5*period} {vdd} {0.4*period+7*period+0.5*period+15p} 0
+ {0.4*period+8*period} 0 {0.4*period+8*period+15p} {vdd} {0.4*period+8*period+0.5*period} {vdd} {0.4*period+8*period+0.5*period+15p} 0
+ {0.4*period+9*period} 0 {0.4*period+9*period+15p} {vdd} {0.4*period+9*period+0.5*period} {vdd} {0.4*period+9*period+0.5*period+15p} 0
+ {0.4*period+10*period} 0 {0.4*period+10*period+15p} {vdd} {0.4*period+10*period+0.5*period} {vdd} {0.4*period+10*period+0.5*period+15p} 0
+ {0.4*period+11*period} 0 {0.4*period+11*period+15p} {vdd} {0.4*period+11*period+0.5*period} {vdd} {0.4*period+11*period+0.5*period+15p} 0
+ {0.4*period+12*period} 0 {0.4*period+12*period+15p} {vdd} {0.4*period+12*period+0.5*period} {vdd} {0.4*period+12*period+0.5*period+15p} 0
+ {0.4*period+13*period} 0 {0.4*period+13*period+15p} {vdd} {0.4*period+13*period+0.5*period} {vdd} {0.4*period+13*period+0.5*period+15p} 0
+ {0.4*period+14*period} 0 {0.4*period+14*period+15p} {vdd} {0.4*period+14*period+0.5*period} {vdd} {0.4*period+14*period+0.5*period+15p} 0
+ {0.4*period+15*period} 0 {0.4*period+15*period+15p} {vdd} {0.4*period+15*period+0.5*period} {vdd} {0.4*period+15*period+0.5*period+15p} 0
+ {0.4*period+16*period} 0 {0.4*period+16*period+15p} {vdd} {0.4*period+16*period+0.5*period} {vdd} {0.4*period+16*period+0.5*period+15p} 0
+ {0.4*period+17*period} 0 {0.4*period+17*period+15p} {vdd} {0.4*period+17*period+0.5*period} {vdd} {0.4*period+17*period+0.5*period+15p} 0
+ {0.4*period+18*period} 0 {0.4*period+18*period+15p} {vdd} {0.4*period+18*period+0.5*period} {vdd} {0.4*period+18*period+0.5*period+15p} 0
+ {0.4*period+19*period} 0 {0.4*period+19*period+15p} {vdd} {0.4*period+19*period+0.5*period} {vdd} {0.4*period+19*period+0.5*period+15p} 0
+ {0.4*period+20*period} 0 {0.4*period+20*period+15p} {vdd} {0.4*period+20*period+0.5*period} {vdd} {0.4*period+20*period+0.5*period+15p} 0
+ {0.4*period+21*period} 0 {0.4*period+21*period+15p} {vdd} {0.4*period+21*period+0.5*period} {vdd} {0.4*period+21*period+0.5*period+15p} 0
+ {0.4*period+22*period} 0 {0.4*period+22*period+15p} {vdd} {0.4*period+22*period+0.5*period} {vdd} {0.4*period+22*period+0.5*period+15p} 0
+ {0.4*period+23*period} 0 {0.4*period+23*period+15p} {vdd} {0.4*period+23*period+0.5*period} {vdd} {0.4*period+23*period+0.5*period+15p} 0
+ {0.4*period+24*period} 0 {0.4*period+24*period+15p} {vdd*stopped*idle_high} )
Xck1   vss vdd ck_source ck_bar  INVx2_ASAP7_75t_L
Xck2   vss vdd ck_bar ck         INVx4_ASAP7_75t_L

* Half-rate clock, rising a quarter period after the data clock
Vc2  c2_source  vss  PWL(
+ 0 0
+ {0.65*period} 0 {0.65*period+15p} {vdd} {0.65*period+1*period} {vdd} {0.65*period+1*period+15p} 0
+ {0.65*period+2*period} 0 {0.65*period+2*period+15p} {vdd} {0.65*period+2*period+1*period} {vdd} {0.65*period+2*period+1*period+15p} 0
+ {0.65*period+4*period} 0 {0.65*period+4*period+15p} {vdd} {0.65*period+4*period+1*period} {vdd} {0.65*period+4*period+1*period+15p} 0
+ {0.65*period+6*period} 0 {0.65*period+6*period+15p} {vdd} {0.65*period+6*period+1*period} {vdd} {0.65*period+6*period+1*period+15p} 0
+ {0.65*period+8*period} 0 {0.65*period+8*period+15p} {vdd} {0.65*period+8*period+1*period} {vdd} {0.65*period+8*period+1*period+15p} 0
+ {0.65*period+10*period} 0 {0.65*period+10*period+15p} {vdd} {0.65*period+10*period+1*period} {vdd} {0.65*period+10*period+1*period+15p} 0
+ {0.65*period+12*period} 0 {0.65*period+12*period+15p} {vdd} {0.65*period+12*period+1*period} {vdd} {0.65*period+12*period+1*period+15p} 0
+ {0.65*period+14*period} 0 {0.65*period+14*period+15p} {vdd} {0.65*period+14*period+1*period} {vdd} {0.65*period+14*period+1*period+15p} 0
+ {0.65*period+16*period} 0 {0.65*period+16*period+15p} {vdd} {0.65*period+16*period+1*period} {vdd} {0.65*period+16*period+1*period+15p} 0
+ {0.65*period+18*period} 0 {0.65*period+18*period+15p} {vdd} {0.65*period+18*period+1*period} {vdd} {0.65*period+18*period+1*period+15p} 0
+ {0.65*period+20*period} 0 {0.65*period+20*period+15p} {vdd} {0.65*period+20*period+1*period} {vdd} {0.65*period+20*period+1*period+15p} 0
+ {0.65*period+22*period} 0 {0.65*period+22*period+15p} {vdd} {0.65*period+22*period+1*period} {vdd} {0.65*period+22*period+1*period+15p} 0
+ {0.65*period+24*period} 0 {0.65*period+24*period+15p} {vdd*stopped*idle_high} )
Xc21   vss vdd c2_source c2_bar  INVx2_ASAP7_75t_L
Xc22   vss vdd c2_bar clk2g      INVx4_ASAP7_75t_L

* Data, three ones and three zeros, changing mid-way between the clock edges
Vd     d_source  vss  PULSE({vdd} 0 {0.5*period} 15p 15p {3*period - 15p} {6*period})
Xd     vss vdd d_source d  INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Demultiplexer and loads
* ----------------------------------------------------------------------------

Xdemux  d ck clk2g q0 q1 q2 q3 vdd_dut vss  demux4

Xl0  vss vdd q0 q0_load  INVx1_ASAP7_75t_L
Xl1  vss vdd q1 q1_load  INVx1_ASAP7_75t_L
Xl2  vss vdd q2 q2_load  INVx1_ASAP7_75t_L
Xl3  vss vdd q3 q3_load  INVx1_ASAP7_75t_L
Cq0  q0  vss  'wire*cspread'
Cq1  q1  vss  'wire*cspread'
Cq2  q2  vss  'wire*cspread'
Cq3  q3  vss  'wire*cspread'

* ----------------------------------------------------------------------------
* Slow clocks, then stopped clocks
* ----------------------------------------------------------------------------

* The maximum step is a 250th of the period, 1 ps at full rate, so every
* period takes about the same number of steps.
.control
compose periods values 250e-12 500e-12 1e-9 2e-9 4e-9 8e-9
let slowest = 0
let index = 0
while index < length(periods)
  let clock = periods[index]
  let limit = clock / 250
  let finish = 24 * clock
  alterparam period = $&clock
  alterparam stopped = 0
  reset
  tran 1p $&finish 0 $&limit
  let half = v(vdd)[0] / 2
  meas tran fall_first when v(ck)=$&half fall=1

  * Each clk2g edge against the data just before the four falling ck edges before it
  let wrong = 0
  let k = 4
  while k <= 11
    meas tran edge when v(clk2g)=$&half rise=$&k
    let newest = fall_first + clock * floor((edge - fall_first) / clock)
    let probe = edge + clock / 2
    meas tran level0 find v(q0) at=$&probe
    meas tran level1 find v(q1) at=$&probe
    meas tran level2 find v(q2) at=$&probe
    meas tran level3 find v(q3) at=$&probe
    let when0 = newest - 0.2 * clock
    let when1 = when0 - clock
    let when2 = when1 - clock
    let when3 = when2 - clock
    meas tran data0 find v(d) at=$&when0
    meas tran data1 find v(d) at=$&when1
    meas tran data2 find v(d) at=$&when2
    meas tran data3 find v(d) at=$&when3
    let wrong = wrong + abs((level0 gt half) - (data0 gt half)) + abs((level1 gt half) - (data1 gt half))
    let wrong = wrong + abs((level2 gt half) - (data2 gt half)) + abs((level3 gt half) - (data3 gt half))
    let k = k + 1
  end
  echo period $&clock: $&wrong of 32 bits wrong
  if wrong = 0
    let slowest = clock
  end
  let index = index + 1
  destroy all
end

* Supply current of the cell just after the clocks stop and 100 ns later
compose levels values 0 1
let index = 0
while index < 2
  let level = levels[index]
  alterparam period = 250e-12
  alterparam stopped = 1
  alterparam idle_high = $&level
  reset
  tran 1p 110n 0 1p
  meas tran early_current avg i(vdut) from=10n to=20n
  meas tran late_current avg i(vdut) from=100n to=110n
  meas tran late_peak min i(vdut) from=100n to=110n
  let early = -early_current
  let late = -late_current
  if level = 0
    let idle_low_early = early
    let idle_low_late = late
  else
    let idle_high_early = early
    let idle_high_late = late
  end
  let index = index + 1
  destroy all
end

echo slowest_clock_period = $&slowest
echo idle_low_current_early = $&idle_low_early
echo idle_low_current_late = $&idle_low_late
echo idle_high_current_early = $&idle_high_early
echo idle_high_current_late = $&idle_high_late
.endc
