telvane leak
* ----------------------------------------------------------------------------
* leak.sp : deselected-node leakage of the mux
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include cells/telvane_supply.spice
.include cells/telvane_levelshift.spice
.include cells/telvane_decode.spice
.include cells/telvane_mux.spice
.include cells/telvane_pad.spice
.include $ROOT/cells/telvane_select.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The cold corners leak a few picoamps per node, below the default abstol.
* Each operating point starts cold, where the first plain Newton pass does
* not converge, so it goes straight to gmin stepping (design note 73).
.options abstol=1e-15 klu noopiter

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param range    = 0
.param vdd18_on = 1
.param rsource  = 10k
.param rlogic   = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vdd18  vdd18  0      {vdd18 * vdd18_on}
vss    vss    0      0

* case levels: the range's rail and the highest a node can reach
vrail  rail   0      {vdd + range * (vdd18 - vdd)}
vtop   top    0      {max(vdd, vdd18 * vdd18_on)}

* channel 5 enabled, code 32, the range's supply switch closed
vhigh  high_s 0      {vdd}
vlow   low_s  0      0
vsupv  supv_s 0      {vdd * (1 - range)}
vsup8  sup8_s 0      {vdd * range}
rhigh  high_s high   {rlogic}
rlow   low_s  low    {rlogic}
rsupv  supv_s sup_vdd {rlogic}
rsup8  sup8_s sup_18  {rlogic}

* channel 5 is selected, the other seven are the nodes under test
vnode0 src0   0      0
vnode1 src1   0      0
vnode2 src2   0      0
vnode3 src3   0      0
vnode4 src4   0      0
vnode5 src5   0      0
vnode6 src6   0      0
vnode7 src7   0      0
rnode0 src0   node0  {rsource}
rnode1 src1   node1  {rsource}
rnode2 src2   node2  {rsource}
rnode3 src3   node3  {rsource}
rnode4 src4   node4  {rsource}
rnode5 src5   node5  {rsource}
rnode6 src6   node6  {rsource}
rnode7 src7   node7  {rsource}

* The buffer output follows the selected node, and the pad follows it.
vout   out    src5   0
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* vmax comes from the well switch under its whole static load: decoder,
* mux, level shifters, power-on hold, supply-switch drives and the pad's
* upper clamp. The buffer is left out, because the whole analog cell's
* operating points at ss_cold fell back to transient ones that left the
* node currents up to 15 nA out (design note 61).
xselect  vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6 node7
+        bus high high high high low high sup_vdd sup_18
+        high low low low low low vbuf vmax buf_en_h
+        trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_select
xpad     vbuf vmax vss out pad telvane_pad

* buffer input load, about 1 pF
xload    bus vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Worst |current| of the seven deselected sources over six cases. A node
* may belong to either domain in either range, so the deselected nodes go
* up to the higher rail (top). The selected node stays inside the range,
* whose rail (rail) is vdd in range 0 and vdd18 in range 1.
*
*   case   selected (bus)   deselected
*   0      0.1 V            top
*   1      rail - 0.1 V     0 V
*   2      0 V              top
*   3      rail             0 V
*   4      0.1 V            top - 0.1 V
*   5      rail - 0.1 V     0.1 V
*
* The open channels' PMOS Vsg and well forward bias are taken from the higher
* of node and bus, and printed as their largest values over the cases, with
* the shortfall of vmax below the higher rail and the lowest vmax - vdd18.
* Each case is a cold operating point.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vnode0) i(vnode1) i(vnode2) i(vnode3) i(vnode4) i(vnode6) i(vnode7)
.save v(bus) v(vdd) v(vdd18) v(vmax) v(rail) v(top)
.save v(node0) v(node1) v(node2) v(node3) v(node4) v(node6) v(node7)
.save v(xselect.onb0) v(xselect.onb1) v(xselect.onb2) v(xselect.onb3) v(xselect.onb4)
.save v(xselect.onb6) v(xselect.onb7)
.save v(xselect.xmux.well0) v(xselect.xmux.well1) v(xselect.xmux.well2)
.save v(xselect.xmux.well3) v(xselect.xmux.well4) v(xselect.xmux.well6)
.save v(xselect.xmux.well7)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let rail_level = v(rail)
let top_level  = v(top)
set rail = "$&rail_level"
set top  = "$&top_level"

setplot const
let selected   = vector(6)
let deselected = vector(6)
let selected[0]   = 0.1
let deselected[0] = $top
let selected[1]   = $rail - 0.1
let deselected[1] = 0
let selected[2]   = 0
let deselected[2] = $top
let selected[3]   = $rail
let deselected[3] = 0
let selected[4]   = 0.1
let deselected[4] = $top - 0.1
let selected[5]   = $rail - 0.1
let deselected[5] = 0.1

let worst     = 0
let vsg_max   = -1e9
let fwd_max   = -1e9
let short_max = -1e9
let vmax_min  = 1e9
let case      = 0
let level     = 0

* Each op opens a new plot, so the running figures are kept in const.
while case < 6
  let const.level = selected[case]
  alter vnode5 dc = $&level
  let const.level = deselected[case]
  foreach source vnode0 vnode1 vnode2 vnode3 vnode4 vnode6 vnode7
    alter $source dc = $&level
  end
  op
  let case_worst = 0
  foreach channel 0 1 2 3 4 6 7
    let current = abs(i(vnode$channel)) * 1e9
    let source  = max(v(node$channel), v(bus))
    let vsg     = (source - v(xselect.onb$channel)) * 1e3
    let forward = (source - v(xselect.xmux.well$channel)) * 1e3
    echo "case $&case node$channel $&current nA vsg $&vsg mV node-well $&forward mV"
    if current > case_worst
      let case_worst = current
    end
    if vsg > vsg_max
      let const.vsg_max = vsg
    end
    if forward > fwd_max
      let const.fwd_max = forward
    end
  end
  let short = (max(v(vdd), v(vdd18)) - v(vmax)) * 1e3
  if short > short_max
    let const.short_max = short
  end
  let bus_level = v(bus)
  let vmax_vdd18 = (v(vmax) - v(vdd18)) * 1e3
  if vmax_vdd18 < vmax_min
    let const.vmax_min = vmax_vdd18
  end
  echo "case $&case bus $&bus_level V nodes $&level V worst $&case_worst nA vmax-vdd18 $&vmax_vdd18 mV"
  if case_worst > worst
    let const.worst = case_worst
  end
  let const.case = case + 1
end
echo "ileak_max_na = $&worst"
echo "open_vsg_max_mv = $&vsg_max"
echo "open_forward_max_mv = $&fwd_max"
echo "vmax_short_mv = $&short_max"
echo "vmax_vdd18_mv = $&vmax_min"
.endc

.end
