* ----------------------------------------------------------------------------
* delay_line.sp    nine trimmed stages with eight clock taps
* ----------------------------------------------------------------------------

.subckt delay_line ck t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* ----------------------------------------------------------------------------
* Code and mode buffers
* ----------------------------------------------------------------------------

* Both polarities of every code bit are buffered here, once for the nine
* stages, and each buffer is about a twentieth of the gates it drives (4 fins
* at least), so a new code settles within 100 ps at ss. The switch channels
* couple every clock edge onto the code lines, which are therefore always
* driven.
Npcode0a  trim_off0  trim0      vdd  vdd  pmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nncode0a  trim_off0  trim0      vss  vss  nmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Npcode0b  trim_on0   trim_off0  vdd  vdd  pmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nncode0b  trim_on0   trim_off0  vss  vss  nmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Npcode1a  trim_off1  trim1      vdd  vdd  pmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Nncode1a  trim_off1  trim1      vss  vss  nmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Npcode1b  trim_on1   trim_off1  vdd  vdd  pmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Nncode1b  trim_on1   trim_off1  vss  vss  nmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Npcode2a  trim_off2  trim2      vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
Nncode2a  trim_off2  trim2      vss  vss  nmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
Npcode2b  trim_on2   trim_off2  vdd  vdd  pmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
Nncode2b  trim_on2   trim_off2  vss  vss  nmos_lvt  L=20n  nfin=10  asej='10 * 459e-18' adej='10 * 459e-18' psej='10 * 27n' pdej='10 * 27n'
Npcode3a  trim_off3  trim3      vdd  vdd  pmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Nncode3a  trim_off3  trim3      vss  vss  nmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Npcode3b  trim_on3   trim_off3  vdd  vdd  pmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Nncode3b  trim_on3   trim_off3  vss  vss  nmos_lvt  L=20n  nfin=20  asej='20 * 459e-18' adej='20 * 459e-18' psej='20 * 27n' pdej='20 * 27n'
Npcode4a  trim_off4  trim4      vdd  vdd  pmos_lvt  L=20n  nfin=40  asej='40 * 459e-18' adej='40 * 459e-18' psej='40 * 27n' pdej='40 * 27n'
Nncode4a  trim_off4  trim4      vss  vss  nmos_lvt  L=20n  nfin=40  asej='40 * 459e-18' adej='40 * 459e-18' psej='40 * 27n' pdej='40 * 27n'
Npcode4b  trim_on4   trim_off4  vdd  vdd  pmos_lvt  L=20n  nfin=40  asej='40 * 459e-18' adej='40 * 459e-18' psej='40 * 27n' pdej='40 * 27n'
Nncode4b  trim_on4   trim_off4  vss  vss  nmos_lvt  L=20n  nfin=40  asej='40 * 459e-18' adej='40 * 459e-18' psej='40 * 27n' pdej='40 * 27n'
Npcode5a  trim_off5  trim5      vdd  vdd  pmos_lvt  L=20n  nfin=80  asej='80 * 459e-18' adej='80 * 459e-18' psej='80 * 27n' pdej='80 * 27n'
Nncode5a  trim_off5  trim5      vss  vss  nmos_lvt  L=20n  nfin=80  asej='80 * 459e-18' adej='80 * 459e-18' psej='80 * 27n' pdej='80 * 27n'
Npcode5b  trim_on5   trim_off5  vdd  vdd  pmos_lvt  L=20n  nfin=80  asej='80 * 459e-18' adej='80 * 459e-18' psej='80 * 27n' pdej='80 * 27n'
Nncode5b  trim_on5   trim_off5  vss  vss  nmos_lvt  L=20n  nfin=80  asej='80 * 459e-18' adej='80 * 459e-18' psej='80 * 27n' pdej='80 * 27n'
Npmodea    half_off  half      vdd  vdd  pmos_lvt  L=20n  nfin=48  asej='48 * 459e-18' adej='48 * 459e-18' psej='48 * 27n' pdej='48 * 27n'
Nnmodea    half_off  half      vss  vss  nmos_lvt  L=20n  nfin=48  asej='48 * 459e-18' adej='48 * 459e-18' psej='48 * 27n' pdej='48 * 27n'
Npmodeb    half_on   half_off  vdd  vdd  pmos_lvt  L=20n  nfin=48  asej='48 * 459e-18' adej='48 * 459e-18' psej='48 * 27n' pdej='48 * 27n'
Nnmodeb    half_on   half_off  vss  vss  nmos_lvt  L=20n  nfin=48  asej='48 * 459e-18' adej='48 * 459e-18' psej='48 * 27n' pdej='48 * 27n'

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

xstage0  ck  t0  mid0  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage1  t0  t1  mid1  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage2  t1  t2  mid2  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage3  t2  t3  mid3  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage4  t3  t4  mid4  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage5  t4  t5  mid5  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage6  t5  t6  mid6  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage7  t6  t7  mid7  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage
xstage8  t7  t8  mid8  half_on half_off  trim_on0 trim_on1 trim_on2 trim_on3 trim_on4 trim_on5  trim_off0 trim_off1 trim_off2 trim_off3 trim_off4 trim_off5  vdd vss  dl_stage

* ----------------------------------------------------------------------------
* Tap loads
* ----------------------------------------------------------------------------

* t4 feeds duty_det and t0 feeds dl_pd, each one fin of N and P gate, so
* every other tap carries the same dummy.
Nduty1n  vss  t1  vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty1p  vdd  t1  vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty2n  vss  t2  vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty2p  vdd  t2  vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty3n  vss  t3  vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty3p  vdd  t3  vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty5n  vss  t5  vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty5p  vdd  t5  vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty6n  vss  t6  vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty6p  vdd  t6  vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty7n  vss  t7  vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty7p  vdd  t7  vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty8n  vss  t8  vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty8p  vdd  t8  vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'

* t8 carries what three tap_in put on every other tap, one device for the
* three copies of each (nfin scales exactly): the splitter, the always-on
* pass gate, and the data devices of a true and a complement leaf input.
* The enable devices are held off with their leaf side on the gate's rail.
Nsplit8p  comp8       t8     vdd        vdd  pmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Nsplit8n  comp8       t8     vss        vss  nmos_lvt  L=20n  nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
Npass8n   true8       vdd    t8         vss  nmos_lvt  L=20n  nfin=3  asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'
Npass8p   true8       vss    t8         vdd  pmos_lvt  L=20n  nfin=3  asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'
Ntrue8p   true8_up    true8  vdd        vdd  pmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'
Ntrue8pe  vdd         vdd    true8_up   vdd  pmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'
Ntrue8ne  vss         vss    true8_down vss  nmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'
Ntrue8n   true8_down  true8  vss        vss  nmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'
Ncomp8p   comp8_up    comp8  vdd        vdd  pmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'
Ncomp8pe  vdd         vdd    comp8_up   vdd  pmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'
Ncomp8ne  vss         vss    comp8_down vss  nmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'
Ncomp8n   comp8_down  comp8  vss        vss  nmos_lvt  L=20n  nfin=9  asej='9 * 459e-18' adej='9 * 459e-18' psej='9 * 27n' pdej='9 * 27n'

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwire_t0    t0     vss  'wire_clk*cspread'
cwire_t1    t1     vss  'wire_clk*cspread'
cwire_t2    t2     vss  'wire_clk*cspread'
cwire_t3    t3     vss  'wire_clk*cspread'
cwire_t4    t4     vss  'wire_clk*cspread'
cwire_t5    t5     vss  'wire_clk*cspread'
cwire_t6    t6     vss  'wire_clk*cspread'
cwire_t7    t7     vss  'wire_clk*cspread'
cwire_t8    t8     vss  'wire_clk*cspread'
cwire_comp8       comp8       vss  '3*wire_clk*cspread'
cwire_true8       true8       vss  '3*wire_clk*cspread'
cwire_comp8_up    comp8_up    vss  '3*wire_clk*cspread'
cwire_comp8_down  comp8_down  vss  '3*wire_clk*cspread'
cwire_true8_up    true8_up    vss  '3*wire_clk*cspread'
cwire_true8_down  true8_down  vss  '3*wire_clk*cspread'
cwire_mid0  mid0  vss  'wire_clk*cspread'
cwire_mid1  mid1  vss  'wire_clk*cspread'
cwire_mid2  mid2  vss  'wire_clk*cspread'
cwire_mid3  mid3  vss  'wire_clk*cspread'
cwire_mid4  mid4  vss  'wire_clk*cspread'
cwire_mid5  mid5  vss  'wire_clk*cspread'
cwire_mid6  mid6  vss  'wire_clk*cspread'
cwire_mid7  mid7  vss  'wire_clk*cspread'
cwire_mid8  mid8  vss  'wire_clk*cspread'
cwire_trim_on0  trim_on0   vss  'wire_clk*cspread'
cwire_trim_on1  trim_on1   vss  'wire_clk*cspread'
cwire_trim_on2  trim_on2   vss  'wire_clk*cspread'
cwire_trim_on3  trim_on3   vss  'wire_clk*cspread'
cwire_trim_on4  trim_on4   vss  'wire_clk*cspread'
cwire_trim_on5  trim_on5   vss  'wire_clk*cspread'
cwire_trim_off0 trim_off0  vss  'wire_clk*cspread'
cwire_trim_off1 trim_off1  vss  'wire_clk*cspread'
cwire_trim_off2 trim_off2  vss  'wire_clk*cspread'
cwire_trim_off3 trim_off3  vss  'wire_clk*cspread'
cwire_trim_off4 trim_off4  vss  'wire_clk*cspread'
cwire_trim_off5 trim_off5  vss  'wire_clk*cspread'
cwire_half_on   half_on    vss  'wire_clk*cspread'
cwire_half_off  half_off   vss  'wire_clk*cspread'

.ends delay_line
