telvane leak
* ----------------------------------------------------------------------------
* leak.sp : deselected-node leakage of the mux
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include cells/telvane_decode.spice
.include cells/telvane_mux.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The cold corners leak a few picoamps per node, below the default abstol.
.options abstol=1e-15 klu

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param rsource = 10k
.param rlogic  = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0

ven    en_s   0  {vdd}
vsel2  sel2_s 0  {vdd}
vsel1  sel1_s 0  0
vsel0  sel0_s 0  {vdd}
ren    en_s   en    {rlogic}
rsel2  sel2_s sel2  {rlogic}
rsel1  sel1_s sel1  {rlogic}
rsel0  sel0_s sel0  {rlogic}

* channel 5 is selected, the other seven are the nodes under test
vnode0 src0   0  {vdd}
vnode1 src1   0  {vdd}
vnode2 src2   0  {vdd}
vnode3 src3   0  {vdd}
vnode4 src4   0  {vdd}
vnode5 src5   0  0.1
vnode6 src6   0  {vdd}
vnode7 src7   0  {vdd}
rnode0 src0   node0 {rsource}
rnode1 src1   node1 {rsource}
rnode2 src2   node2 {rsource}
rnode3 src3   node3 {rsource}
rnode4 src4   node4 {rsource}
rnode5 src5   node5 {rsource}
rnode6 src6   node6 {rsource}
rnode7 src7   node7 {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdecode vdd vss en sel2 sel1 sel0 on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
xmux vdd vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux

* buffer input load, about 1 pF
xload bus vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Worst |current| of the seven deselected sources over six cases
*
*   case   selected (bus)   deselected
*   0      0.1 V            VDD
*   1      VDD - 0.1 V      0 V
*   2      0 V              VDD
*   3      VDD              0 V
*   4      0.1 V            VDD - 0.1 V
*   5      VDD - 0.1 V      0.1 V

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vnode0) i(vnode1) i(vnode2) i(vnode3) i(vnode4) i(vnode6) i(vnode7)
.save v(bus) v(vdd)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

setplot const
let selected   = vector(6)
let deselected = vector(6)
let selected[0]   = 0.1
let deselected[0] = $supply
let selected[1]   = $supply - 0.1
let deselected[1] = 0
let selected[2]   = 0
let deselected[2] = $supply
let selected[3]   = $supply
let deselected[3] = 0
let selected[4]   = 0.1
let deselected[4] = $supply - 0.1
let selected[5]   = $supply - 0.1
let deselected[5] = 0.1

let worst = 0
let case  = 0
let level = 0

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
  foreach source vnode0 vnode1 vnode2 vnode3 vnode4 vnode6 vnode7
    let current = abs(i($source)) * 1e9
    if current > case_worst
      let case_worst = current
    end
  end
  let bus_level = v(bus)
  echo "case $&case bus $&bus_level V nodes $&level V worst $&case_worst nA"
  if case_worst > worst
    let const.worst = case_worst
  end
  let const.case = case + 1
end
echo "ileak_max_na = $&worst"
.endc

.end
