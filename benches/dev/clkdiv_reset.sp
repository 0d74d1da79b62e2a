clkdiv reset release bench
* ----------------------------------------------------------------------------
* clkdiv_reset.sp    bit slots of four demux4 over every release phase
* ----------------------------------------------------------------------------

.param step    = 0
.param release = {500p + step*25p}

* Dynamic nodes float at DC, and the operating point needs a path to ground at
* every node. 100 Mohm moves a held node by under 10 mV in a 500 ps period.
.options method=gear rshunt=1e8

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd  vdd  0  {vdd}
Vss  vss  0  0

* Data clock, its complement, and early and late clocks two steps (33 ps) away,
* each 15 ps edges behind two kit inverters
Vck    ck_source   vss  PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Xck1   vss vdd ck_source ck_source_bar    INVx2_ASAP7_75t_L
Xck2   vss vdd ck_source_bar ck           INVx4_ASAP7_75t_L
Vckb   ckb_source  vss  PULSE(0 {vdd} 225p 15p 15p 110p 250p)
Xckb1  vss vdd ckb_source ckb_source_bar  INVx2_ASAP7_75t_L
Xckb2  vss vdd ckb_source_bar ckb         INVx4_ASAP7_75t_L
Vcke   cke_source  vss  PULSE(0 {vdd} 67p 15p 15p 110p 250p)
Xcke1  vss vdd cke_source cke_source_bar  INVx2_ASAP7_75t_L
Xcke2  vss vdd cke_source_bar cke         INVx4_ASAP7_75t_L
Vckl   ckl_source  vss  PULSE(0 {vdd} 133p 15p 15p 110p 250p)
Xckl1  vss vdd ckl_source ckl_source_bar  INVx2_ASAP7_75t_L
Xckl2  vss vdd ckl_source_bar ckl         INVx4_ASAP7_75t_L

* Reset, asserted from the start
Vrst  rst_source  vss  PWL(0 {vdd} {release} {vdd} {release + 15p} 0)
Xrst  vss vdd rst_source rst_n  INVx1_ASAP7_75t_L

* Sampler reference
Vref  vref_source  vss  {0.75*vdd}
Rref  vref_source  vref  '1k*rspread'
Cref  vref         vss   '100f*cspread'

* PRBS7 at 8 Gb/s on the pad, vdd/2 to vdd, 15 ps edges behind 100 ohm.
* Bit k holds from 57.5 ps + (k - 1) * 125 ps.
Vpad  pad_source  vss  PWL(
+ 0 {vdd} 800p {vdd} 815p {0.5*vdd} 1550p {0.5*vdd} 1565p {vdd} 1675p {vdd} 1690p {0.5*vdd}
+ 2300p {0.5*vdd} 2315p {vdd} 2550p {vdd} 2565p {0.5*vdd} 3050p {0.5*vdd} 3065p {vdd}
+ 3175p {vdd} 3190p {0.5*vdd} 3300p {0.5*vdd} 3315p {vdd} 3425p {vdd} 3440p {0.5*vdd}
+ 3800p {0.5*vdd} 3815p {vdd} 4300p {vdd} 4315p {0.5*vdd} 4550p {0.5*vdd} 4565p {vdd}
+ 4675p {vdd} 4690p {0.5*vdd} 5050p {0.5*vdd} 5065p {vdd} 5175p {vdd} 5190p {0.5*vdd}
+ 5300p {0.5*vdd} 5315p {vdd} 5550p {vdd} 5565p {0.5*vdd} 5800p {0.5*vdd} 5815p {vdd}
+ 6175p {vdd} 6190p {0.5*vdd} 6300p {0.5*vdd} 6315p {vdd} 6425p {vdd} 6440p {0.5*vdd}
+ 6550p {0.5*vdd} 6565p {vdd} 6675p {vdd} 6690p {0.5*vdd} 6925p {0.5*vdd} 6940p {vdd}
+ 7550p {vdd} 7565p {0.5*vdd} 7675p {0.5*vdd} 7690p {vdd} 7800p {vdd} 7815p {0.5*vdd} )
Rpad  pad_source  pad  '100*rspread'

* ----------------------------------------------------------------------------
* Samplers, demultiplexers and divider as in the receiver
* ----------------------------------------------------------------------------

Xsampr  pad vref ck  vdd sr vdd vss  sampler
Xsampf  pad vref ckb vdd sf vdd vss  sampler
Xsampe  pad vref cke vdd se vdd vss  sampler
Xsampl  pad vref ckl vdd sl vdd vss  sampler

Xdemr   sr ck  clk2g qr0 qr1 qr2 qr3 vdd vss  demux4
Xdemf   sf ck  clk2g qf0 qf1 qf2 qf3 vdd vss  demux4
Xdeme   se cke clk2g qe0 qe1 qe2 qe3 vdd vss  demux4
Xdeml   sl ckl clk2g ql0 ql1 ql2 ql3 vdd vss  demux4
Xdiv    ck rst_n clk2g clk1g vdd vss          clkdiv

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

Csr  sr  vss  'wire*cspread'
Csf  sf  vss  'wire*cspread'
Cse  se  vss  'wire*cspread'
Csl  sl  vss  'wire*cspread'

Xlr0  vss vdd qr0 qr0_load  INVx1_ASAP7_75t_L
Xlr1  vss vdd qr1 qr1_load  INVx1_ASAP7_75t_L
Xlr2  vss vdd qr2 qr2_load  INVx1_ASAP7_75t_L
Xlr3  vss vdd qr3 qr3_load  INVx1_ASAP7_75t_L
Xlf0  vss vdd qf0 qf0_load  INVx1_ASAP7_75t_L
Xlf1  vss vdd qf1 qf1_load  INVx1_ASAP7_75t_L
Xlf2  vss vdd qf2 qf2_load  INVx1_ASAP7_75t_L
Xlf3  vss vdd qf3 qf3_load  INVx1_ASAP7_75t_L
Xle0  vss vdd qe0 qe0_load  INVx1_ASAP7_75t_L
Xle1  vss vdd qe1 qe1_load  INVx1_ASAP7_75t_L
Xle2  vss vdd qe2 qe2_load  INVx1_ASAP7_75t_L
Xle3  vss vdd qe3 qe3_load  INVx1_ASAP7_75t_L
Xll0  vss vdd ql0 ql0_load  INVx1_ASAP7_75t_L
Xll1  vss vdd ql1 ql1_load  INVx1_ASAP7_75t_L
Xll2  vss vdd ql2 ql2_load  INVx1_ASAP7_75t_L
Xll3  vss vdd ql3 ql3_load  INVx1_ASAP7_75t_L
Cqr0  qr0  vss  'wire*cspread'
Cqr1  qr1  vss  'wire*cspread'
Cqr2  qr2  vss  'wire*cspread'
Cqr3  qr3  vss  'wire*cspread'
Cqf0  qf0  vss  'wire*cspread'
Cqf1  qf1  vss  'wire*cspread'
Cqf2  qf2  vss  'wire*cspread'
Cqf3  qf3  vss  'wire*cspread'
Cqe0  qe0  vss  'wire*cspread'
Cqe1  qe1  vss  'wire*cspread'
Cqe2  qe2  vss  'wire*cspread'
Cqe3  qe3  vss  'wire*cspread'
Cql0  ql0  vss  'wire*cspread'
Cql1  ql1  vss  'wire*cspread'
Cql2  ql2  vss  'wire*cspread'
Cql3  ql3  vss  'wire*cspread'

Xl2g    vss vdd clk2g clk2g_load  INVx2_ASAP7_75t_L
Xl1g    vss vdd clk1g clk1g_load  INVx2_ASAP7_75t_L
Cclk2g  clk2g  vss  'wire*cspread'
Cclk1g  clk1g  vss  'wire*cspread'

* ----------------------------------------------------------------------------
* One release point
* ----------------------------------------------------------------------------

* The deck is run once for each step from 0 to 9 (--param step=N), because an
* operating point solved after a reset inside one deck starts from the last
* run's state and can fail. A release point passes when every checked nibble
* holds its slot (at a clk2g edge after data clock rise m, q0 of the rising,
* early and late demux4 holds bit 2m - 3 and q0 of the falling one bit 2m - 4,
* each later output two bits older), when no clk2g or clk1g pulse comes
* before the first one, and when clk1g rises on the first clk2g rise.
.control
let period = 250e-12
compose bits values
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0
+ 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1

tran 1p 3.2n 0 1p
let half  = v(vdd)[0] / 2
meas tran start when v(rst_n)=$&half rise=1
meas tran ck_first when v(ck)=$&half rise=1
meas tran first when v(clk2g)=$&half rise=1
meas tran quarter_first when v(clk1g)=$&half rise=1
meas tran quarter_next when v(clk1g)=$&half rise=2
let before = start + 20e-12
meas tran early max v(clk2g) from=0 to=$&before
meas tran early_quarter max v(clk1g) from=0 to=$&before
let latency = first - start
let quiet   = (early lt half) * (early_quarter lt half)
let quarter = (quarter_first - first lt period) * (abs(quarter_next - quarter_first - 4 * period) lt 10e-12)

let wrong   = 0
let checked = 0
let k = 3
while k <= 4
  meas tran edge when v(clk2g)=$&half rise=$&k
  let m = 1 + floor((edge - ck_first) / period)
  let n = 2 * m - 3
  let probe = edge + 200e-12
  meas tran r0 find v(qr0) at=$&probe
  meas tran r1 find v(qr1) at=$&probe
  meas tran r2 find v(qr2) at=$&probe
  meas tran r3 find v(qr3) at=$&probe
  meas tran f0 find v(qf0) at=$&probe
  meas tran f1 find v(qf1) at=$&probe
  meas tran f2 find v(qf2) at=$&probe
  meas tran f3 find v(qf3) at=$&probe
  meas tran e0 find v(qe0) at=$&probe
  meas tran e1 find v(qe1) at=$&probe
  meas tran e2 find v(qe2) at=$&probe
  meas tran e3 find v(qe3) at=$&probe
  meas tran l0 find v(ql0) at=$&probe
  meas tran l1 find v(ql1) at=$&probe
  meas tran l2 find v(ql2) at=$&probe
  meas tran l3 find v(ql3) at=$&probe
  let wrong = wrong + abs((r0 gt half) - bits[n]) + abs((r1 gt half) - bits[n - 2])
  let wrong = wrong + abs((r2 gt half) - bits[n - 4]) + abs((r3 gt half) - bits[n - 6])
  let wrong = wrong + abs((f0 gt half) - bits[n - 1]) + abs((f1 gt half) - bits[n - 3])
  let wrong = wrong + abs((f2 gt half) - bits[n - 5]) + abs((f3 gt half) - bits[n - 7])
  let wrong = wrong + abs((e0 gt half) - bits[n]) + abs((e1 gt half) - bits[n - 2])
  let wrong = wrong + abs((e2 gt half) - bits[n - 4]) + abs((e3 gt half) - bits[n - 6])
  let wrong = wrong + abs((l0 gt half) - bits[n]) + abs((l1 gt half) - bits[n - 2])
  let wrong = wrong + abs((l2 gt half) - bits[n - 4]) + abs((l3 gt half) - bits[n - 6])
  let checked = checked + 16
  let k = k + 1
end
let passed = quiet * quarter * (wrong eq 0)

echo release_time = $&start
echo release_latency = $&latency
echo release_bits_checked = $&checked
echo release_bit_errors = $&wrong
echo release_clk1g_aligned = $&quarter
echo release_no_early_pulse = $&quiet
echo release_point_passed = $&passed
.endc
