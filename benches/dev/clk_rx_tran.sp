clk_rx duty cycle, delay and supply current
* ----------------------------------------------------------------------------
* clk_rx_tran.sp    Clock receiver duty cycle, delay and current
* ----------------------------------------------------------------------------

.param freq  = 4g
.param per   = '1/freq'
.param vcm   = 0.52
.param swing = 0.2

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
* Supplies and pad
* ----------------------------------------------------------------------------

vsup    vdd     0    {vdd}
vrx     vdd_rx  0    {vdd}

* channel stand-in, pad capacitance and termination
vsrc    src     0    sin('2*vcm-vdd' {swing} {freq} 0 0 0)
rsrc    src     pad  '50*rspread'
cpad    pad     0    '150f*cspread'
rterm   pad     vdd  '50*rspread'

* ----------------------------------------------------------------------------
* Receiver and its load
* ----------------------------------------------------------------------------

* duty code 32 from the logic, behind 1 kohm
vcode1  code1  0    {vdd}
rd0     0      duty0  1k
rd1     0      duty1  1k
rd2     0      duty2  1k
rd3     0      duty3  1k
rd4     0      duty4  1k
rd5     code1  duty5  1k
rrst    code1  rst_n  1k

xrx     pad  ck  duty0 duty1 duty2 duty3 duty4 duty5 rst_n  vdd_rx  0  clk_rx
* first delay stage stand-in
cwire   ck   0   'wire_clk*cspread'
xload   ck   t0   vdd 0  bench_inv
xnext   t0   t0b  vdd 0  bench_inv

.options rshunt=1e12
.tran 1p 12n 0 1p

* ----------------------------------------------------------------------------
* Measurements after 10 ns
* ----------------------------------------------------------------------------

.meas tran period    trig v(ck)  val='vdd/2' td=10n rise=1 targ v(ck)  val='vdd/2' td=10n rise=2
.meas tran high_raw  trig v(ck)  val='vdd/2' td=10n rise=1 targ v(ck)  val='vdd/2' td=10n fall=1
.meas tran delay_raw trig v(pad) val=vcm     td=10n rise=1 targ v(ck)  val='vdd/2' td=10n rise=1
.meas tran ck_max    max  v(ck)  from=10n to=12n
.meas tran ck_min    min  v(ck)  from=10n to=12n
.meas tran pad_pp    pp   v(pad) from=10n to=12n
.meas tran rx_avg    avg  i(vrx) from=10n to='10n+8*per'
.meas tran high      param='high_raw + period*(high_raw < 0)'
.meas tran duty_err  param='high - period/2'
.meas tran delay     param='delay_raw + period*(delay_raw < 0)'
.meas tran supply    param='-rx_avg'
