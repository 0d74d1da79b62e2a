demux4 stream bench
* ----------------------------------------------------------------------------
* demux4_stream.sp    PRBS7 through both data samplers into demux4
* ----------------------------------------------------------------------------

.param release = 1n

* Dynamic nodes float at DC, and the operating point needs a path to ground at
* every node. 100 Mohm moves a held node by under 10 mV in a 500 ps period.
.options method=gear rshunt=1e8

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd  vdd  0  {vdd}
Vss  vss  0  0

* 4 GHz data clock and its complement, 15 ps edges behind two kit inverters
Vck    ck_source   vss  PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Xck1   vss vdd ck_source ck_source_bar    INVx2_ASAP7_75t_L
Xck2   vss vdd ck_source_bar ck           INVx4_ASAP7_75t_L
Vckb   ckb_source  vss  PULSE(0 {vdd} 225p 15p 15p 110p 250p)
Xckb1  vss vdd ckb_source ckb_source_bar  INVx2_ASAP7_75t_L
Xckb2  vss vdd ckb_source_bar ckb         INVx4_ASAP7_75t_L

* Reset release
Vrst  rst_source  vss  PWL(0 {vdd} {release} {vdd} {release + 15p} 0)
Xrst  vss vdd rst_source rst_n  INVx1_ASAP7_75t_L

* Sampler reference
Vref  vref_source  vss  {0.75*vdd}
Rref  vref_source  vref  '1k*rspread'
Cref  vref         vss   '100f*cspread'

* PRBS7 at 8 Gb/s on the pad, vdd/2 to vdd, 15 ps edges behind 100 ohm.
* Bit k holds from 57.5 ps + (k - 1) * 125 ps, so both clock edges sit near the bit centres.
Vpad  pad_source  vss  PWL(
+ 0 {vdd} 800p {vdd} 815p {0.5*vdd} 1550p {0.5*vdd} 1565p {vdd} 1675p {vdd} 1690p {0.5*vdd}
+ 2300p {0.5*vdd} 2315p {vdd} 2550p {vdd} 2565p {0.5*vdd} 3050p {0.5*vdd} 3065p {vdd}
+ 3175p {vdd} 3190p {0.5*vdd} 3300p {0.5*vdd} 3315p {vdd} 3425p {vdd} 3440p {0.5*vdd}
+ 3800p {0.5*vdd} 3815p {vdd} 4300p {vdd} 4315p {0.5*vdd} 4550p {0.5*vdd} 4565p {vdd}
+ 4675p {vdd} 4690p {0.5*vdd} 5050p {0.5*vdd} 5065p {vdd} 5175p {vdd} 5190p {0.5*vdd}
+ 5300p {0.5*vdd} 5315p {vdd} 5550p {vdd} 5565p {0.5*vdd} 5800p {0.5*vdd} 5815p {vdd}
+ 6175p {vdd} 6190p {0.5*vdd} 6300p {0.5*vdd} 6315p {vdd} 6425p {vdd} 6440p {0.5*vdd}
+ 6550p {0.5*vdd} 6565p {vdd} 6675p {vdd} 6690p {0.5*vdd} 6925p {0.5*vdd} 6940p {vdd}
+ 7550p {vdd} 7565p {0.5*vdd} 7675p {0.5*vdd} 7690p {vdd} 7800p {vdd} 7815p {0.5*vdd}
+ 8300p {0.5*vdd} 8315p {vdd} 8675p {vdd} 8690p {0.5*vdd} 9050p {0.5*vdd} 9065p {vdd}
+ 9175p {vdd} 9190p {0.5*vdd} 9425p {0.5*vdd} 9440p {vdd} 9550p {vdd} 9565p {0.5*vdd}
+ 9800p {0.5*vdd} 9815p {vdd} 10050p {vdd} 10065p {0.5*vdd} 10175p {0.5*vdd} 10190p {vdd}
+ 10425p {vdd} 10440p {0.5*vdd} 10550p {0.5*vdd} 10565p {vdd} 10675p {vdd} 10690p {0.5*vdd}
+ 10800p {0.5*vdd} 10815p {vdd} 11050p {vdd} 11065p {0.5*vdd} 11175p {0.5*vdd} 11190p {vdd}
+ 11675p {vdd} 11690p {0.5*vdd} 11800p {0.5*vdd} 11815p {vdd} 12050p {vdd} 12065p {0.5*vdd}
+ 12425p {0.5*vdd} 12440p {vdd} 12675p {vdd} 12690p {0.5*vdd} 12800p {0.5*vdd} 12815p {vdd}
+ 12925p {vdd} 12940p {0.5*vdd} 13175p {0.5*vdd} 13190p {vdd} 13300p {vdd} 13315p {0.5*vdd}
+ 13425p {0.5*vdd} 13440p {vdd} 13800p {vdd} 13815p {0.5*vdd} 13925p {0.5*vdd} 13940p {vdd}
+ 14300p {vdd} 14315p {0.5*vdd} 14550p {0.5*vdd} 14565p {vdd} 14800p {vdd} 14815p {0.5*vdd}
+ 15050p {0.5*vdd} 15065p {vdd} 15175p {vdd} 15190p {0.5*vdd} 15300p {0.5*vdd} 15315p {vdd}
+ 15425p {vdd} 15440p {0.5*vdd} 15550p {0.5*vdd} 15565p {vdd} 15675p {vdd} 15690p {0.5*vdd}
+ 15800p {0.5*vdd} 15815p {vdd} 16675p {vdd} 16690p {0.5*vdd} 17425p {0.5*vdd} 17440p {vdd}
+ 17550p {vdd} 17565p {0.5*vdd} 18175p {0.5*vdd} 18190p {vdd} 18425p {vdd} 18440p {0.5*vdd}
+ 18925p {0.5*vdd} 18940p {vdd} 19050p {vdd} 19065p {0.5*vdd} 19175p {0.5*vdd} 19190p {vdd}
+ 19300p {vdd} 19315p {0.5*vdd} 19675p {0.5*vdd} 19690p {vdd} 20175p {vdd} 20190p {0.5*vdd}
+ 20425p {0.5*vdd} 20440p {vdd} 20550p {vdd} 20565p {0.5*vdd} 20925p {0.5*vdd} 20940p {vdd}
+ 21050p {vdd} 21065p {0.5*vdd} 21175p {0.5*vdd} 21190p {vdd} 21425p {vdd} 21440p {0.5*vdd}
+ 21675p {0.5*vdd} 21690p {vdd} )
Rpad  pad_source  pad  '100*rspread'

* ----------------------------------------------------------------------------
* Samplers, demultiplexers and divider as in the receiver
* ----------------------------------------------------------------------------

Xsampr  pad vref ck  vdd sr vdd vss  sampler
Xsampf  pad vref ckb vdd sf vdd vss  sampler

Xdemr   sr  ck clk2g qr0 qr1 qr2 qr3 vdd vss  demux4
Xdemf   sf  ck clk2g qf0 qf1 qf2 qf3 vdd vss  demux4
Xdeme   vss ck clk2g qe0 qe1 qe2 qe3 vdd vss  demux4
Xdeml   vss ck clk2g ql0 ql1 ql2 ql3 vdd vss  demux4
Xdiv    ck rst_n clk2g clk1g vdd vss          clkdiv

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

Csr  sr  vss  'wire*cspread'
Csf  sf  vss  'wire*cspread'

Xlr0  vss vdd qr0 qr0_load  INVx1_ASAP7_75t_L
Xlr1  vss vdd qr1 qr1_load  INVx1_ASAP7_75t_L
Xlr2  vss vdd qr2 qr2_load  INVx1_ASAP7_75t_L
Xlr3  vss vdd qr3 qr3_load  INVx1_ASAP7_75t_L
Xlf0  vss vdd qf0 qf0_load  INVx1_ASAP7_75t_L
Xlf1  vss vdd qf1 qf1_load  INVx1_ASAP7_75t_L
Xlf2  vss vdd qf2 qf2_load  INVx1_ASAP7_75t_L
Xlf3  vss vdd qf3 qf3_load  INVx1_ASAP7_75t_L
Cqr0  qr0  vss  'wire*cspread'
Cqr1  qr1  vss  'wire*cspread'
Cqr2  qr2  vss  'wire*cspread'
Cqr3  qr3  vss  'wire*cspread'
Cqf0  qf0  vss  'wire*cspread'
Cqf1  qf1  vss  'wire*cspread'
Cqf2  qf2  vss  'wire*cspread'
Cqf3  qf3  vss  'wire*cspread'

Xl2g   vss vdd clk2g clk2g_load  INVx2_ASAP7_75t_L
Xl1g   vss vdd clk1g clk1g_load  INVx2_ASAP7_75t_L
Cclk2g  clk2g  vss  'wire*cspread'
Cclk1g  clk1g  vss  'wire*cspread'

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

* At a clk2g edge just after data clock rise m (counted from 1), qr0 holds
* bit 2m - 3 and qf0 bit 2m - 4; each later output is two bits older.
* The falling sampler launches a bit as ck falls and its demux4 must still
* take the previous one on that edge.
.control
tran 1p 21.5n 0 1p
let half   = v(vdd)[0] / 2
let period = 250e-12
compose bits values
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1
+ 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
+ 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1
+ 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1

meas tran ck_first when v(ck)=$&half rise=1
meas tran ck_fall_first when v(ck)=$&half fall=1
meas tran clk2g_first when v(clk2g)=$&half rise=1

* Every nibble after the pipeline fills
let errors  = 0
let checked = 0
let k = 4
while k <= 38
  meas tran edge when v(clk2g)=$&half rise=$&k
  let m = 1 + floor((edge - ck_first) / period)
  let probe = edge + 200e-12
  meas tran r0 find v(qr0) at=$&probe
  meas tran r1 find v(qr1) at=$&probe
  meas tran r2 find v(qr2) at=$&probe
  meas tran r3 find v(qr3) at=$&probe
  meas tran f0 find v(qf0) at=$&probe
  meas tran f1 find v(qf1) at=$&probe
  meas tran f2 find v(qf2) at=$&probe
  meas tran f3 find v(qf3) at=$&probe
  let n = 2 * m - 3
  let errors = errors + abs((r0 gt half) - bits[n]) + abs((r1 gt half) - bits[n - 2])
  let errors = errors + abs((r2 gt half) - bits[n - 4]) + abs((r3 gt half) - bits[n - 6])
  let errors = errors + abs((f0 gt half) - bits[n - 1]) + abs((f1 gt half) - bits[n - 3])
  let errors = errors + abs((f2 gt half) - bits[n - 5]) + abs((f3 gt half) - bits[n - 7])
  let checked = checked + 8
  let k = k + 1
end

* Stage 1 margins: each sampler output change against the falling ck edges
let setup_r = 1
let hold_r  = 1
let setup_f = 1
let hold_f  = 1
let k = 1
while k <= 40
  meas tran change when v(sr)=$&half cross=$&k
  let phase = change - ck_fall_first - period * floor((change - ck_fall_first) / period)
  let hold_r  = min(hold_r, phase)
  let setup_r = min(setup_r, period - phase)
  meas tran change when v(sf)=$&half cross=$&k
  let phase = change - ck_fall_first - period * floor((change - ck_fall_first) / period)
  let hold_f  = min(hold_f, phase)
  let setup_f = min(setup_f, period - phase)
  let k = k + 1
end

* Stage 2 margins: stage 1 output changes against the rising clk2g edges
let setup_2 = 1
let hold_2  = 1
let k = 1
while k <= 20
  meas tran change when v(xdemr.s0_bar)=$&half cross=$&k td=2n
  let phase = change - clk2g_first - 2 * period * floor((change - clk2g_first) / (2 * period))
  let hold_2  = min(hold_2, phase)
  let setup_2 = min(setup_2, 2 * period - phase)
  meas tran change when v(xdemf.s0_bar)=$&half cross=$&k td=2n
  let phase = change - clk2g_first - 2 * period * floor((change - clk2g_first) / (2 * period))
  let hold_2  = min(hold_2, phase)
  let setup_2 = min(setup_2, 2 * period - phase)
  let k = k + 1
end

echo stream_bits_checked = $&checked
echo stream_errors = $&errors
echo rising_stage1_setup = $&setup_r
echo rising_stage1_hold = $&hold_r
echo falling_stage1_setup = $&setup_f
echo falling_stage1_hold = $&hold_f
echo stage2_setup = $&setup_2
echo stage2_hold = $&hold_2
.endc
