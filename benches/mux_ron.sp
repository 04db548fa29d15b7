telvane mux_ron
* ----------------------------------------------------------------------------
* mux_ron.sp : channel on-resistance over the input range
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include cells/telvane_decode.spice
.include cells/telvane_mux.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The test current gives only a few millivolts across the channel, so the
* operating points are solved well below the default tolerance.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu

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

* stand-in for the well switch, the higher rail
vmax   vmax   0  {max(vdd, vdd18 * vdd18_on)}

* the range's rail, top of the sweep
vrail  rail   0  {vdd + range * (vdd18 - vdd)}

ven    en_s   0  {max(vdd, vdd18 * vdd18_on)}
vsel2  sel2_s 0  {max(vdd, vdd18 * vdd18_on)}
vsel1  sel1_s 0  0
vsel0  sel0_s 0  {max(vdd, vdd18 * vdd18_on)}
ren    en_s   en    {rlogic}
rsel2  sel2_s sel2  {rlogic}
rsel1  sel1_s sel1  {rlogic}
rsel0  sel0_s sel0  {rlogic}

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
xdecode vmax vss en sel2 sel1 sel0 on0 on1 on2 on3 on4 on5 on6 on7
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
.save v(bus) v(node5) v(src) v(rail)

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
.endc

.end
