telvane mux_ron
* ----------------------------------------------------------------------------
* mux_ron.sp : channel on-resistance over the input range
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include cells/telvane_supply.spice
.include cells/telvane_levelshift.spice
.include cells/telvane_decode.spice
.include cells/telvane_mux.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The test current gives only a few millivolts across the channel, so the
* operating points are solved well below the default tolerance.
* Each operating point starts cold, where the first plain Newton pass does
* not converge, so it goes straight to gmin stepping (design note 73).
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu noopiter

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param range    = 0
.param vdd18_on = 0
.param rsource  = 10k
.param rlogic   = 1k
.param itest    = 20n

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vdd18  vdd18  0  {vdd18 * vdd18_on}
vss    vss    0  0

* the range's rail, top of the sweep
vrail  rail   0  {vdd + range * (vdd18 - vdd)}

* channel 5 enabled, the range's supply switch closed
vhigh  high_s 0  {vdd}
vlow   low_s  0  0
vsupv  supv_s 0  {vdd * (1 - range)}
vsup8  sup8_s 0  {vdd * range}
rhigh  high_s high    {rlogic}
rlow   low_s  low     {rlogic}
rsupv  supv_s sup_vdd {rlogic}
rsup8  sup8_s sup_18  {rlogic}

* Every node hangs on vin, so the deselected channels see only the few
* millivolts across channel 5 and draw nothing from the bus.
vin    src    0  0.6
rnode0 src    node0 {rsource}
rnode1 src    node1 {rsource}
rnode2 src    node2 {rsource}
rnode3 src    node3 {rsource}
rnode4 src    node4 {rsource}
rnode5 src    node5 {rsource}
rnode6 src    node6 {rsource}
rnode7 src    node7 {rsource}

itest  vss    bus   {itest}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* vmax from the well switch, decoder inputs from the level shifters
xsupply vdd vdd18 vss high sup_vdd_h sup_18_h mux_en_h vbuf vmax mux_en_held
+ telvane_supply
xls_en  vdd vmax vss high    mux_en_h  telvane_levelshift
xls_s2  vdd vmax vss high    sel2_h    telvane_levelshift
xls_s1  vdd vmax vss low     sel1_h    telvane_levelshift
xls_s0  vdd vmax vss high    sel0_h    telvane_levelshift
xls_sv  vdd vmax vss sup_vdd sup_vdd_h telvane_levelshift
xls_s8  vdd vmax vss sup_18  sup_18_h  telvane_levelshift
xdecode vmax vss mux_en_held sel2_h sel1_h sel0_h on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
xmux vmax vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux

* buffer input load, about 1 pF
xload bus vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Ron is the voltage across the channel for +itest less that for -itest,
* over twice itest. Leakage into the bus cancels in the difference.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(bus) v(node5) v(src) v(rail) v(vmax) v(vdd) v(vdd18)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let top   = v(rail) - 0.1 + 1e-6
let force = @itest[dc]
set top   = "$&top"
set force = "$&force"
dc vin 0.1 $top 0.01
alter itest dc = -$force
dc vin 0.1 $top 0.01

let vin_sweep = dc2.src
let ron_kohm  = ((dc1.bus - dc1.node5) - (dc2.bus - dc2.node5)) / (2 * $force) / 1e3
let ron_max   = vecmax(ron_kohm)

let index  = 0
let peak_v = 0
while index < length(ron_kohm)
  if ron_kohm[index] >= ron_max
    let peak_v = vin_sweep[index]
  end
  let index = index + 1
end

echo "ron_max_kohm = $&ron_max"
echo "ron_peak_v = $&peak_v"
let short = (max(dc1.vdd[0], dc1.vdd18[0]) - dc1.vmax[0]) * 1e3
echo "vmax_short_mv = $&short"
.endc

.end
