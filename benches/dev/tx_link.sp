tx_ser4 and tx_sst into a 50 ohm line and rx_term, PRBS7 and 1010
* ----------------------------------------------------------------------------
* tx_link.sp    TX data and clock lanes into a matched line
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

* Same fins as the kit's INVx2 (3 fins, two fingers). The kit's cell netlist names its
* devices M, which the OSDI models refuse, so the bench keeps its own copy.
.subckt bench_inv a y vdd vss fins=6
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
.ends

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vbench      vdd_bench      0  {vdd}
vser_data   vdd_ser_data   0  {vdd}
vser_clock  vdd_ser_clock  0  {vdd}
vdrv_data   vdd_drv_data   0  {vdd}
vdrv_clock  vdd_drv_clock  0  {vdd}
vterm_data  vdd_term_data  0  {vdd}
vterm_clock vdd_term_clock 0  {vdd}

* ----------------------------------------------------------------------------
* Quarter-rate phases, 2 GHz
* ----------------------------------------------------------------------------

vph0    ph0_src    0  pulse(0 {vdd} 100p 15p 15p 235p 500p)
vph90   ph90_src   0  pulse(0 {vdd} 225p 15p 15p 235p 500p)
vph180  ph180_src  0  pulse(0 {vdd} 350p 15p 15p 235p 500p)
vph270  ph270_src  0  pulse(0 {vdd} 475p 15p 15p 235p 500p)

xph0_a    ph0_src    ph0_b    vdd_bench 0  bench_inv fins=6
xph0_b    ph0_b      ph0      vdd_bench 0  bench_inv fins=12
xph90_a   ph90_src   ph90_b   vdd_bench 0  bench_inv fins=6
xph90_b   ph90_b     ph90     vdd_bench 0  bench_inv fins=12
xph180_a  ph180_src  ph180_b  vdd_bench 0  bench_inv fins=6
xph180_b  ph180_b    ph180    vdd_bench 0  bench_inv fins=12
xph270_a  ph270_src  ph270_b  vdd_bench 0  bench_inv fins=6
xph270_b  ph270_b    ph270    vdd_bench 0  bench_inv fins=12

* ----------------------------------------------------------------------------
* PRBS7 data, 2 Gb/s a slice
* ----------------------------------------------------------------------------

* Serial bit 4n+i goes to d<i> in cycle n. Each slice changes at the rising edge of the
* phase two quarters after its window, and the sources carry the complement because
* the bench inverter flips it.
vdata0  data0_b  0  pwl(
+ 0 {vdd}  1350p {vdd}  1365p 0  1850p 0  1865p {vdd}  2350p {vdd}
+ 2365p 0  3350p 0  3365p {vdd}  4350p {vdd}  4365p 0  5850p 0
+ 5865p {vdd}  6350p {vdd}  6365p 0  6850p 0  6865p {vdd}  7350p {vdd}
+ 7365p 0  7850p 0  7865p {vdd}  8850p {vdd}  8865p 0  11350p 0
+ 11365p {vdd}  11850p {vdd}  11865p 0  12350p 0  12365p {vdd}  14350p {vdd}
+ 14365p 0  15850p 0  15865p {vdd}  17350p {vdd}  17365p 0  17850p 0
+ 17865p {vdd})
vdata1  data1_b  0  pwl(
+ 0 {vdd}  1475p {vdd}  1490p 0  1975p 0  1990p {vdd}  2975p {vdd}
+ 2990p 0  3475p 0  3490p {vdd}  4475p {vdd}  4490p 0  5475p 0
+ 5490p {vdd}  5975p {vdd}  5990p 0  6975p 0  6990p {vdd}  7475p {vdd}
+ 7490p 0  7975p 0  7990p {vdd}  8475p {vdd}  8490p 0  9475p 0
+ 9490p {vdd}  9975p {vdd}  9990p 0  11975p 0  11990p {vdd}  12475p {vdd}
+ 12490p 0  13475p 0  13490p {vdd}  14975p {vdd}  14990p 0  15975p 0
+ 15990p {vdd}  16475p {vdd}  16490p 0  16975p 0  16990p {vdd}  17975p {vdd}
+ 17990p 0  18475p 0  18490p {vdd})
vdata2  data2_b  0  pwl(
+ 0 {vdd}  600p {vdd}  615p 0  1100p 0  1115p {vdd}  2100p {vdd}
+ 2115p 0  2600p 0  2615p {vdd}  3100p {vdd}  3115p 0  4600p 0
+ 4615p {vdd}  5100p {vdd}  5115p 0  6600p 0  6615p {vdd}  7600p {vdd}
+ 7615p 0  8600p 0  8615p {vdd}  9600p {vdd}  9615p 0  10100p 0
+ 10115p {vdd}  10600p {vdd}  10615p 0  11100p 0  11115p {vdd}  11600p {vdd}
+ 11615p 0  12100p 0  12115p {vdd}  12600p {vdd}  12615p 0  16100p 0
+ 16115p {vdd})
vdata3  data3_b  0  pwl(
+ 0 {vdd}  3225p {vdd}  3240p 0  3725p 0  3740p {vdd}  6225p {vdd}
+ 6240p 0  7225p 0  7240p {vdd}  9225p {vdd}  9240p 0  9725p 0
+ 9740p {vdd}  10225p {vdd}  10240p 0  10725p 0  10740p {vdd}  12225p {vdd}
+ 12240p 0  14225p 0  14240p {vdd}  15225p {vdd}  15240p 0  15725p 0
+ 15740p {vdd}  17225p {vdd}  17240p 0  17725p 0  17740p {vdd}  18225p {vdd}
+ 18240p 0)

xdata0  data0_b  d0  vdd_bench 0  bench_inv
xdata1  data1_b  d1  vdd_bench 0  bench_inv
xdata2  data2_b  d2  vdd_bench 0  bench_inv
xdata3  data3_b  d3  vdd_bench 0  bench_inv

* ----------------------------------------------------------------------------
* Clock lane pattern and idle
* ----------------------------------------------------------------------------

vhigh  high  0  {vdd}
xclock_one   0     one   vdd_bench 0  bench_inv
xclock_zero  high  zero  vdd_bench 0  bench_inv

* ----------------------------------------------------------------------------
* Data lane
* ----------------------------------------------------------------------------

* The ideal line is a stand-in for the channel. Without rel=10 its breakpoints stall
* the time step a few nanoseconds into the run.

xser_data   d0 d1 d2 d3 ph0 ph90 ph180 ph270 ser_data  vdd_ser_data 0  tx_ser4
xsst_data   ser_data zero pad_data  vdd_drv_data 0  tx_sst
cpad_data   pad_data 0  '150f*cspread'
tline_data  pad_data 0 far_data 0  z0=50 td=200p rel=10
cfar_data   far_data 0  '150f*cspread'
xterm_data  far_data vdd_term_data 0  rx_term

* ----------------------------------------------------------------------------
* Clock lane
* ----------------------------------------------------------------------------

xser_clock  one zero one zero ph0 ph90 ph180 ph270 ser_clock  vdd_ser_clock 0  tx_ser4
xsst_clock  ser_clock zero pad_clock  vdd_drv_clock 0  tx_sst
cpad_clock  pad_clock 0  '150f*cspread'
tline_clock pad_clock 0 far_clock 0  z0=50 td=200p rel=10
cfar_clock  far_clock 0  '150f*cspread'
xterm_clock far_clock vdd_term_clock 0  rx_term

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------

.control
tran 0.5p 19.4n

* bits sent, serial order
compose bits values
+ 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
+ 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
+ 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
+ 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1

let ui      = 125p
let first   = 16
let last    = 143
let count   = last - first + 1
let supply  = v(vdd_bench)[0]
let half    = supply / 2

* bit grid at the far end from the clock lane
meas tran ph0_start when v(ph0)=$&half rise=1
meas tran ph0_ten   when v(ph0)=$&half rise=11
meas tran clock_top    max v(far_clock) from=5n to=18n
meas tran clock_bottom min v(far_clock) from=5n to=18n
let clock_mid = (clock_top + clock_bottom) / 2
* The clock rises in windows 0 and 2, so the search starts past the line delay to
* pick the window 0 edge.
let clock_search = ph0_ten + 150p
meas tran clock_ten when v(far_clock)=$&clock_mid rise=1 from=$&clock_search
let latency = clock_ten - ph0_ten
let grid    = ph0_start + latency

* data levels from the longest runs, seven ones from bit 120 and six zeros from bit 127
let window_start = grid + first * ui
let window_end   = grid + (last + 1) * ui
let high_at      = grid + 123.5 * ui
let low_at       = grid + 130 * ui
meas tran data_top    find v(far_data) at=$&high_at
meas tran data_bottom find v(far_data) at=$&low_at
let data_mid  = (data_top + data_bottom) / 2
let data_ten  = data_bottom + 0.1 * (data_top - data_bottom)
let data_nine = data_bottom + 0.9 * (data_top - data_bottom)
meas tran data_peak   max v(far_data) from=$&window_start to=$&window_end
meas tran data_trough min v(far_data) from=$&window_start to=$&window_end

* crossing spread
let early = 1
let late  = -1
let b = first
while b <= last
  if bits[b] ne bits[b - 1]
    let edge = grid + b * ui
    let from = edge - ui / 2
    let to   = edge + ui / 2
    meas tran crossing when v(far_data)=$&data_mid cross=1 from=$&from to=$&to
    let offset = crossing - edge
    if offset < early
      let early = offset
    end
    if offset > late
      let late = offset
    end
  end
  let b = b + 1
end
let eye_width = ui - (late - early)
let centre    = (early + late) / 2 + ui / 2

* eye height at the centre
let lowest_one   = 10
let highest_zero = -10
let b = first
while b <= last
  let at = grid + b * ui + centre
  meas tran sample find v(far_data) at=$&at
  if bits[b] eq 1
    if sample < lowest_one
      let lowest_one = sample
    end
  else
    if sample > highest_zero
      let highest_zero = sample
    end
  end
  let b = b + 1
end
let eye_height = lowest_one - highest_zero

* edges after the longest runs, at the far end and at the pad
let fall_from = grid + 126.5 * ui
let rise_from = grid + 132.5 * ui
meas tran fall_far trig v(far_data) val=$&data_nine fall=1 td=$&fall_from targ v(far_data) val=$&data_ten fall=1 td=$&fall_from
meas tran rise_far trig v(far_data) val=$&data_ten rise=1 td=$&rise_from targ v(far_data) val=$&data_nine rise=1 td=$&rise_from
let fall_from = fall_from - 200p
let rise_from = rise_from - 200p
meas tran fall_pad trig v(pad_data) val=$&data_nine fall=1 td=$&fall_from targ v(pad_data) val=$&data_ten fall=1 td=$&fall_from
meas tran rise_pad trig v(pad_data) val=$&data_ten rise=1 td=$&rise_from targ v(pad_data) val=$&data_nine rise=1 td=$&rise_from

* clock lane window widths over eight periods
let widths = vector(4) * 0
let period = 0
let from = ph0_ten + latency - ui / 2
while period < 8
  meas tran rise_a when v(far_clock)=$&clock_mid rise=1 from=$&from
  meas tran fall_a when v(far_clock)=$&clock_mid fall=1 from=$&rise_a
  meas tran rise_b when v(far_clock)=$&clock_mid rise=1 from=$&fall_a
  meas tran fall_b when v(far_clock)=$&clock_mid fall=1 from=$&rise_b
  meas tran rise_c when v(far_clock)=$&clock_mid rise=1 from=$&fall_b
  let widths[0] = widths[0] + (fall_a - rise_a) / 8
  let widths[1] = widths[1] + (rise_b - fall_a) / 8
  let widths[2] = widths[2] + (fall_b - rise_b) / 8
  let widths[3] = widths[3] + (rise_c - fall_b) / 8
  let from = rise_c - ui / 2
  let period = period + 1
end
let high_even = widths[0]
let low_odd   = widths[1]
let high_odd  = widths[2]
let low_even  = widths[3]
let dcd    = (high_even + high_odd - low_odd - low_even) / 4
let spread = vecmax(widths) - vecmin(widths)

* energy over the eye window
let tx_from = ph0_start + first * ui
let tx_to   = ph0_start + (last + 1) * ui
meas tran charge_ser  integ i(vser_data)  from=$&tx_from to=$&tx_to
meas tran charge_drv  integ i(vdrv_data)  from=$&tx_from to=$&tx_to
meas tran charge_term integ i(vterm_data) from=$&window_start to=$&window_end
let energy_ser  = -supply * charge_ser  / count
let energy_drv  = -supply * charge_drv  / count
let energy_term = -supply * charge_term / count

let latency_ps       = 1e12 * latency
let far_high_mv      = 1e3 * data_top
let far_low_mv       = 1e3 * data_bottom
let eye_width_ps     = 1e12 * eye_width
let eye_height_mv    = 1e3 * eye_height
let rise_far_ps      = 1e12 * rise_far
let fall_far_ps      = 1e12 * fall_far
let rise_pad_ps      = 1e12 * rise_pad
let fall_pad_ps      = 1e12 * fall_pad
let peak_mv          = 1e3 * data_peak
let trough_mv        = 1e3 * data_trough
let spread_ps        = 1e12 * spread
let high_even_ps     = 1e12 * high_even
let low_odd_ps       = 1e12 * low_odd
let high_odd_ps      = 1e12 * high_odd
let low_even_ps      = 1e12 * low_even
let dcd_ps           = 1e12 * dcd
let energy_ser_fj    = 1e15 * energy_ser
let energy_drv_fj    = 1e15 * energy_drv
let energy_term_fj   = 1e15 * energy_term
let energy_total_fj  = energy_ser_fj + energy_drv_fj + energy_term_fj

echo "bits_in_eye = $&count"
echo "latency_ps = $&latency_ps"
echo "far_high_mv = $&far_high_mv"
echo "far_low_mv = $&far_low_mv"
echo "eye_width_ps = $&eye_width_ps"
echo "eye_height_mv = $&eye_height_mv"
echo "far_peak_mv = $&peak_mv"
echo "far_trough_mv = $&trough_mv"
echo "rise_far_ps = $&rise_far_ps"
echo "fall_far_ps = $&fall_far_ps"
echo "rise_pad_ps = $&rise_pad_ps"
echo "fall_pad_ps = $&fall_pad_ps"
echo "clock_high_even_ps = $&high_even_ps"
echo "clock_low_odd_ps = $&low_odd_ps"
echo "clock_high_odd_ps = $&high_odd_ps"
echo "clock_low_even_ps = $&low_even_ps"
echo "clock_dcd_ps = $&dcd_ps"
echo "clock_window_spread_ps = $&spread_ps"
echo "energy_ser_fj = $&energy_ser_fj"
echo "energy_drv_fj = $&energy_drv_fj"
echo "energy_term_fj = $&energy_term_fj"
echo "energy_total_fj = $&energy_total_fj"
.endc
