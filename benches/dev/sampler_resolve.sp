* sampler resolve time, clk to q, clock load and supply current
* ----------------------------------------------------------------------------
* sampler_resolve.sp    sampler resolve time and clock load
* ----------------------------------------------------------------------------

.param dv    = 10m
.param trip  = 0
.param vcm   = {0.75*vdd}
.param half  = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vbench  vdd_bench  0  {vdd}
vdut    vdd_dut    0  {vdd}

* ----------------------------------------------------------------------------
* Clock, 4 GHz behind two inverters
* ----------------------------------------------------------------------------

* The kit's cell netlists use M devices, which the OSDI BSIM-CMG rejects, so
* the drivers copy the fin counts of INVx2 and INVx4 with N devices.
.subckt bench_inverter a y vdd vss nfin=6
nn y a vss vss nmos_lvt L=20n nfin={nfin}  asej='nfin * 459e-18' adej='nfin * 459e-18' psej='nfin * 27n' pdej='nfin * 27n'
np y a vdd vdd pmos_lvt L=20n nfin={nfin}  asej='nfin * 459e-18' adej='nfin * 459e-18' psej='nfin * 27n' pdej='nfin * 27n'
.ends

vclk       clk_source  0          pulse(0 {vdd} 100p 15p 15p 110p 250p)
xclk1      clk_source  clk_b      vdd_bench  0  bench_inverter  nfin=6
xclk2      clk_b       clk_drive  vdd_bench  0  bench_inverter  nfin=12
vclkprobe  clk_drive   clk        dc 0

* ----------------------------------------------------------------------------
* Reference and data input
* ----------------------------------------------------------------------------

vref_source  vref_source  0     {vcm}
rref         vref_source  vref  '1k*rspread'
cref         vref         0     '100f*cspread'

* In alternates +dv and -dv each cycle, switching at the clock falling edge.
* Trip moves the pair onto the measured trip point for 1 mV runs.
vin   in_source  0   pulse({vcm+trip-dv} {vcm+trip+dv} 222.5p 20p 20p 230p 500p)
rin   in_source  in  '50*rspread'

* ----------------------------------------------------------------------------
* Sampler and demux4 input stand-in
* ----------------------------------------------------------------------------

xs        in vref clk vdd_dut q vdd_dut 0  sampler
nload_n   q_load q 0         0         nmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
nload_p   q_load q vdd_bench vdd_bench pmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
cload     q      0  '1f*cspread'
cload_out q_load 0  '0.5f*cspread'

.tran 0.5p 3.2n

* ----------------------------------------------------------------------------
* Measurements (cycle 5 sees +dv, cycle 6 sees -dv)
* ----------------------------------------------------------------------------

.meas tran resolve_high  trig v(clk) val={half} rise=6 targ v(xs.out_in)  val={half} fall=1 td=1300p
.meas tran resolve_low   trig v(clk) val={half} rise=7 targ v(xs.out_ref) val={half} fall=1 td=1550p
.meas tran clk_q_rise    trig v(clk) val={half} rise=6 targ v(q)          val={half} rise=1 td=1300p
.meas tran clk_q_fall    trig v(clk) val={half} rise=7 targ v(q)          val={half} fall=1 td=1550p
.meas tran q_high_v      find v(q) at=1600p
.meas tran q_low_v       find v(q) at=1850p

.meas tran resolve_high_ps  param='resolve_high*1e12'
.meas tran resolve_low_ps   param='resolve_low*1e12'
.meas tran clk_q_rise_ps    param='clk_q_rise*1e12'
.meas tran clk_q_fall_ps    param='clk_q_fall*1e12'

* Clock load from the charge of one rising edge, supply over eight cycles
.meas tran clk_charge   integ i(vclkprobe) from=1320p    to=1440p
.meas tran dut_current  avg   i(vdut)      from=1107.5p  to=3107.5p
.meas tran clk_cap_ff   param='clk_charge/vdd*1e15'
.meas tran supply_ua    param='-dut_current*1e6'
.meas tran energy_fj    param='-dut_current*vdd*250p*1e15'
