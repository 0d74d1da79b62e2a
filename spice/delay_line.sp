* ----------------------------------------------------------------------------
* delay_line.sp    nine trimmed stages with eight clock taps
* ----------------------------------------------------------------------------

.subckt delay_line ck t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 vdd vss

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

xstage0  ck  t0  mid0  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage1  t0  t1  mid1  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage2  t1  t2  mid2  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage3  t2  t3  mid3  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage4  t3  t4  mid4  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage5  t4  t5  mid5  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage6  t5  t6  mid6  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage7  t6  t7  mid7  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage
xstage8  t7  t8  mid8  half  trim0 trim1 trim2 trim3 trim4  vdd vss  dl_stage

* ----------------------------------------------------------------------------
* Dummy tap load
* ----------------------------------------------------------------------------

* t8 drives only this load, which matches three tap_mux inputs, so stage 7
* sees the same fanout as every other stage.
Ndummyn  vss  t8  vss  vss  nmos_lvt  L=20n  nfin=6
Ndummyp  vdd  t8  vdd  vdd  pmos_lvt  L=20n  nfin=6

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Every tap and mid node of the line carries its own clock wire here, the
* taps included, since their routing to the multiplexers belongs to the line.
cwire_t0    t0    vss  'wire_clk*cspread'
cwire_t1    t1    vss  'wire_clk*cspread'
cwire_t2    t2    vss  'wire_clk*cspread'
cwire_t3    t3    vss  'wire_clk*cspread'
cwire_t4    t4    vss  'wire_clk*cspread'
cwire_t5    t5    vss  'wire_clk*cspread'
cwire_t6    t6    vss  'wire_clk*cspread'
cwire_t7    t7    vss  'wire_clk*cspread'
cwire_t8    t8    vss  'wire_clk*cspread'
cwire_mid0  mid0  vss  'wire_clk*cspread'
cwire_mid1  mid1  vss  'wire_clk*cspread'
cwire_mid2  mid2  vss  'wire_clk*cspread'
cwire_mid3  mid3  vss  'wire_clk*cspread'
cwire_mid4  mid4  vss  'wire_clk*cspread'
cwire_mid5  mid5  vss  'wire_clk*cspread'
cwire_mid6  mid6  vss  'wire_clk*cspread'
cwire_mid7  mid7  vss  'wire_clk*cspread'
cwire_mid8  mid8  vss  'wire_clk*cspread'

.ends delay_line
