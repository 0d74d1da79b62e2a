* sampler kickback, idle hold and idle current
* ----------------------------------------------------------------------------
* sampler_idle.sp    sampler kickback and clock gating
* ----------------------------------------------------------------------------

.param dv    = 20m
.param vcm   = {0.75*vdd}
.param half  = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vbench  vdd_bench  0  {vdd}
vdut    vdd_dut    0  {vdd}

* ----------------------------------------------------------------------------
* Clock and enable behind inverters
* ----------------------------------------------------------------------------

* The kit's cell netlists use M devices, which the OSDI BSIM-CMG rejects, so
* the drivers copy the fin counts of INVx2 and INVx4 with N devices.
.subckt bench_inverter a y vdd vss nfin=6
nn y a vss vss nmos_lvt L=20n nfin={nfin}  asej='nfin * 459e-18' adej='nfin * 459e-18' psej='nfin * 27n' pdej='nfin * 27n'
np y a vdd vdd pmos_lvt L=20n nfin={nfin}  asej='nfin * 459e-18' adej='nfin * 459e-18' psej='nfin * 27n' pdej='nfin * 27n'
.ends

vclk       clk_source  0          pulse(0 {vdd} 100p 15p 15p 110p 250p)
xclk1      clk_source  clk_b      vdd_bench  0  bench_inverter  nfin=6
xclk2      clk_b       clk        vdd_bench  0  bench_inverter  nfin=12

* En moves only in the clock low phase, to avoid a truncated evaluation.
ven        en_source   0          pwl(0 0 3.04n 0 3.06n {vdd} 6.04n {vdd} 6.06n 0)
xen        en_source   en         vdd_bench  0  bench_inverter  nfin=3

* ----------------------------------------------------------------------------
* Reference and data input
* ----------------------------------------------------------------------------

vref_source  vref_source  0     {vcm}
rref         vref_source  vref  '1k*rspread'
cref         vref         0     '100f*cspread'

* In sits at +dv while running and moves to -dv while idle.
vin   in_source  0   pwl(0 {vcm+dv} 3.49n {vcm+dv} 3.51n {vcm-dv})
rin   in_source  in  '50*rspread'

* ----------------------------------------------------------------------------
* Sampler and demux4 input stand-in
* ----------------------------------------------------------------------------

xs        in vref clk en q vdd_dut 0  sampler
nload_n   q_load q 0         0         nmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
nload_p   q_load q vdd_bench vdd_bench pmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
cload     q      0  '1f*cspread'
cload_out q_load 0  '0.5f*cspread'

.tran 0.5p 7n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Kickback over four running cycles
.meas tran in_high   max par('v(in)-v(in_source)')     from=2n to=3n
.meas tran in_low    min par('v(in)-v(in_source)')     from=2n to=3n
.meas tran ref_high  max par('v(vref)-v(vref_source)') from=2n to=3n
.meas tran ref_low   min par('v(vref)-v(vref_source)') from=2n to=3n
.meas tran kick_in_mv    param='(in_high-in_low)*1e3'
.meas tran kick_vref_mv  param='(ref_high-ref_low)*1e3'

* Supply current running and idle
.meas tran run_current   avg i(vdut) from=2n to=3n
.meas tran idle_current  avg i(vdut) from=4n to=6n
.meas tran run_ua        param='-run_current*1e6'
.meas tran idle_ua       param='-idle_current*1e6'

* Q before, during and after idle
.meas tran q_running_v  find v(q) at=2.9n
.meas tran q_idle_v     find v(q) at=5.9n
.meas tran q_woken_v    find v(q) at=6.5n
