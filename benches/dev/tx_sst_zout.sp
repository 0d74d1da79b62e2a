tx_sst output impedance and idle park
* ----------------------------------------------------------------------------
* tx_sst_zout.sp    Driver output impedance and idle park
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
* Supplies and static inputs
* ----------------------------------------------------------------------------

vsup    vdd   0  {vdd}
vone    one   0  {vdd}
vzero   zero  0  0

xdrive_one   zero in_one   vdd 0  bench_inv
xdrive_zero  one  in_zero  vdd 0  bench_inv

* ----------------------------------------------------------------------------
* Drivers under test
* ----------------------------------------------------------------------------

* high and low state, pad held by a test source at its own level
xhigh    in_one   in_zero  pad_high   vdd 0  tx_sst
vhigh    pad_high 0  {vdd}
xlow     in_zero  in_zero  pad_low    vdd 0  tx_sst
vlow     pad_low  0  {vdd/2}

* low state and idle into the termination
xlevel   in_zero  in_zero  pad_level  vdd 0  tx_sst
vlevel   pad_level level_term  0
xlevel_term  level_term vdd 0  rx_term
xidle    in_zero  in_one   pad_idle   vdd 0  tx_sst
xidle_term   pad_idle  vdd 0  rx_term
xpark    in_one   in_one   pad_park   vdd 0  tx_sst
xpark_term   pad_park  vdd 0  rx_term

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
op
let z_low_chord   = v(pad_level) / abs(i(vlevel))
let low_pad_mv    = 1000 * v(pad_level)
let idle_pad_mv   = 1000 * (v(vdd) - v(pad_idle))
let park_pad_mv   = 1000 * (v(vdd) - v(pad_park))
let high_from     = v(vdd) - 0.01
let high_to       = v(vdd) + 0.01
let low_from      = v(pad_level) - 0.01
let low_to        = v(pad_level) + 0.01
set low_from      = "$&low_from"
set low_to        = "$&low_to"
echo "z_low_chord_ohm = $&z_low_chord"
echo "low_pad_mv = $&low_pad_mv"
echo "idle_pad_drop_mv = $&idle_pad_mv"
echo "park_pad_drop_mv = $&park_pad_mv"

dc vhigh $&high_from $&high_to 0.01
let z_high = (v(pad_high)[2] - v(pad_high)[0]) / (i(vhigh)[0] - i(vhigh)[2])
echo "z_high_ohm = $&z_high"

dc vlow $low_from $low_to 0.01
let z_low = (v(pad_low)[2] - v(pad_low)[0]) / (i(vlow)[0] - i(vlow)[2])
echo "z_low_ohm = $&z_low"
.endc
