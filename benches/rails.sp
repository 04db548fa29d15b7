telvane rails
* ----------------------------------------------------------------------------
* rails.sp : supply-switch drop, vmax droop and leakage between the rails
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include cells/telvane_supply.spice
.include cells/telvane_levelshift.spice
.include cells/telvane_decode.spice
.include cells/telvane_mux.spice
.include cells/telvane_pad.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The drops are a few millivolts and the leakages a few nanoamps.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 klu

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param rlogic = 1k
.param iload  = 30u

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vdd18  vdd18   0  {vdd18}
vss    vss     0  0

* range 0 requests; the control block changes them
vsupv  supv_s  0  {vdd}
vsup8  sup8_s  0  0
rsupv  supv_s  sup_vdd  {rlogic}
rsup8  sup8_s  sup_18   {rlogic}

* every other logic input high, trim at code 32
vhigh  high_s  0  {vdd}
vlow   low_s   0  0
rhigh  high_s  high     {rlogic}
rlow   low_s   low      {rlogic}

* buffer current on vbuf; rforce ties vbuf to vforce for the leakage run
iload  vbuf    0  {iload}
vforce force   0  {vdd}
rforce force   vbuf     1e13

* nodes and buffer output at mid-rail
vnode  node    0  0.6
vout   out     0  0.6
cpad   pad     0  20p

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xsupply vdd vdd18 vss high sup_vdd_h sup_18_h mux_en_h vbuf vmax mux_en_held
+ telvane_supply

xls_buf_en  vdd vmax vss high    buf_en_h   telvane_levelshift
xls_mux_en  vdd vmax vss high    mux_en_h   telvane_levelshift
xls_sel2    vdd vmax vss high    sel2_h     telvane_levelshift
xls_sel1    vdd vmax vss low     sel1_h     telvane_levelshift
xls_sel0    vdd vmax vss high    sel0_h     telvane_levelshift
xls_sup_vdd vdd vmax vss sup_vdd sup_vdd_h  telvane_levelshift
xls_sup_18  vdd vmax vss sup_18  sup_18_h   telvane_levelshift
xls_trim5   vdd vmax vss high    trim5_h    telvane_levelshift
xls_trim4   vdd vmax vss low     trim4_h    telvane_levelshift
xls_trim3   vdd vmax vss low     trim3_h    telvane_levelshift
xls_trim2   vdd vmax vss low     trim2_h    telvane_levelshift
xls_trim1   vdd vmax vss low     trim1_h    telvane_levelshift
xls_trim0   vdd vmax vss low     trim0_h    telvane_levelshift

xdecode vmax vss mux_en_held sel2_h sel1_h sel0_h on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
xmux vmax vss bus node node node node node node node node
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux
xpad vbuf vmax vss out pad telvane_pad

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
*   drop_r0_mv          vdd - vbuf, range 0, 30 uA
*   drop_r1_mv          vdd18 - vbuf, range 1, 30 uA
*   vmax_droop_mv       higher rail - vmax, worst of both ranges
*   vmax_droop_low_mv   vdd - vmax with vdd18 at 0 V
*   rail_leak_na        current through the open supply switch, vbuf held
*                       at the closed switch's rail, worst of both ranges

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(vdd) v(vdd18) v(vbuf) v(vmax) i(vforce)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1

* range 0
op
let drop_r0 = (v(vdd) - v(vbuf)) * 1e3
let droop_r0 = (v(vdd18) - v(vmax)) * 1e3
let rail_high = v(vdd18)
let rail_low = v(vdd)
set rail_high = "$&rail_high"
set rail_low = "$&rail_low"

* range 1
alter vsupv dc = 0
alter vsup8 dc = $rail_low
op
let drop_r1 = (v(vdd18) - v(vbuf)) * 1e3
let droop_r1 = (v(vdd18) - v(vmax)) * 1e3

* open switch, vbuf held at the closed switch's rail and no buffer current
alter iload dc = 0
alter rforce = 1m
alter vforce dc = $rail_high
op
let leak_r1 = abs(i(vforce)) * 1e9
alter vsupv dc = $rail_low
alter vsup8 dc = 0
alter vforce dc = $rail_low
op
let leak_r0 = abs(i(vforce)) * 1e9

* range 0 with vdd18 at 0 V
alter rforce = 1e13
alter iload dc = 30u
alter vdd18 dc = 0
op
let droop_low = (v(vdd) - v(vmax)) * 1e3

echo "range 0: drop $&op1.drop_r0 mV, droop $&op1.droop_r0 mV"
echo "range 1: drop $&op2.drop_r1 mV, droop $&op2.droop_r1 mV"
echo "leakage: range 1 $&op3.leak_r1 nA, range 0 $&op4.leak_r0 nA"
let droop = max(op1.droop_r0, op2.droop_r1)
let leak = max(op3.leak_r1, op4.leak_r0)
echo "drop_r0_mv = $&op1.drop_r0"
echo "drop_r1_mv = $&op2.drop_r1"
echo "vmax_droop_mv = $&droop"
echo "vmax_droop_low_mv = $&droop_low"
echo "rail_leak_na = $&leak"
.endc

.end
