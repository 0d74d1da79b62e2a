clk_rx pad load and coupling corner
* ----------------------------------------------------------------------------
* clk_rx_cin.sp    Clock receiver pad load and coupling corner
* ----------------------------------------------------------------------------

.param vcm = 0.52

vsup    vdd    0      {vdd}
vpad    drive  0      dc {vcm} ac 1
vprobe  drive  pad    0

* duty code 32 from the logic, behind 1 kohm
vcode1  code1  0    {vdd}
rd0     0      duty0  1k
rd1     0      duty1  1k
rd2     0      duty2  1k
rd3     0      duty3  1k
rd4     0      duty4  1k
rd5     code1  duty5  1k
rrst    code1  rst_n  1k

xrx     pad  ck  duty0 duty1 duty2 duty3 duty4 duty5 rst_n  vdd  0  clk_rx
cload   ck   0   '1.5f*cspread'

.control

* pad load
ac lin 1 4g 4g
let cin_full = abs(imag(i(vprobe))) / (2 * pi * 4e9) * 1e15
echo "cin_ff_4g = $&cin_full"
ac lin 1 2g 2g
let cin_half = abs(imag(i(vprobe))) / (2 * pi * 2e9) * 1e15
echo "cin_ff_2g = $&cin_half"

* coupling high-pass and first stage roll-off
ac dec 20 1meg 100g
meas ac gain_db max vdb(xrx.amp)
let corner_db = gain_db - 3
meas ac f_low  when vdb(xrx.amp)=$&corner_db rise=1
meas ac f_high when vdb(xrx.amp)=$&corner_db fall=1
.endc
