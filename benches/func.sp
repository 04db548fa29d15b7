telvane func
* ----------------------------------------------------------------------------
* func.sp : whole macro, eight nodes of both ranges selected in turn
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane.spice
.include $ROOT/cells/telvane_analog.spice
.include $ROOT/build/ctrl/telvane_ctrl.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* The kit cells' latches flip on integration error at a clock edge unless
* the step control is this tight (design note 40): the default trtol of 7
* let them race at ff_hot, while 1, 2 and 3 closed every channel on its
* intended edge at each corner (design note 82).
.options reltol=1e-4 trtol=3 klu

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param rsource = 10k
.param rlogic  = 1k
.param tedge   = 5n

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vdd18  vdd18  0      {vdd18}
vbias  vbsup  0      {vdd}
ibias  vbsup  ibias  1u

* 1 MHz clock, rising at 0.5 us and every 1 us after; pins change on whole us
vclk   clk_s  0      pulse(0 {vdd} 0.5u {tedge} {tedge} {0.5u - tedge} 1u)
rclk   clk_s  clk    {rlogic}
vrst   rst_s  0      pwl(0 0 1u 0 {1u + tedge} {vdd})
rrst   rst_s  rst_n  {rlogic}
ven    en_s   0      pwl(0 0 2u 0 {2u + tedge} {vdd})
ren    en_s   en     {rlogic}
vlow   low_s  0      0
rlow   low_s  low    {rlogic}
vtrim  t5_s   0      {vdd}
rtrim  t5_s   trim5  {rlogic}

* Channels 0 to 7 in turn: 0 from power-up in range 0, then a new select at
* 18, 32, 46, 63, 77, 91 and 105 us, each as soon as the last channel has been
* read. The range goes to 1 with channel 3 at 46 us and back to 0 with
* channel 7 at 105 us.
vrange range_s 0     pwl(0 0 46u 0 {46u + tedge} {vdd} 105u {vdd} {105u + tedge} 0)
rrange range_s range {rlogic}
vsel2  sel2_s 0      pwl(0 0 63u 0 {63u + tedge} {vdd})
rsel2  sel2_s sel2   {rlogic}
vsel1  sel1_s 0      pwl(0 0 32u 0 {32u + tedge} {vdd} 63u {vdd} {63u + tedge} 0 91u 0 {91u + tedge} {vdd})
rsel1  sel1_s sel1   {rlogic}
vsel0  sel0_s 0      pwl(0 0 18u 0 {18u + tedge} {vdd} 32u {vdd} {32u + tedge} 0 46u 0 {46u + tedge} {vdd}
+                        63u {vdd} {63u + tedge} 0 77u 0 {77u + tedge} {vdd} 91u {vdd} {91u + tedge} 0
+                        105u 0 {105u + tedge} {vdd})
rsel0  sel0_s sel0   {rlogic}

* nodes near both ends and at mid-rail of each range, all distinct
vnode0 src0   0      0.1
rnode0 src0   node0  {rsource}
vnode1 src1   0      {vdd/2}
rnode1 src1   node1  {rsource}
vnode2 src2   0      {vdd - 0.1}
rnode2 src2   node2  {rsource}
vnode3 src3   0      0.3
rnode3 src3   node3  {rsource}
vnode4 src4   0      {vdd18 - 0.1}
rnode4 src4   node4  {rsource}
vnode5 src5   0      {vdd18/2}
rnode5 src5   node5  {rsource}
vnode6 src6   0      0.2
rnode6 src6   node6  {rsource}
vnode7 src7   0      0.35
rnode7 src7   node7  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 node1 node2 node3 node4 node5 node6 node7 pad ibias en range
+      sel2 sel1 sel0 trim5 low low low low low clk rst_n telvane
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* |Vpad - Vnode| 10 us after the logic closes each channel. The channel
* closes 3.5 us after a new select (one cycle to register sel, two of gap),
* 5.5 us after en rises (one cycle to register en, four of lead) and 6.5 us
* after a change of range (one to register it, one with both supply switches
* open, four of lead). Each new select follows the last read at once.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(vdd) i(vdd) i(vdd18) v(pad) v(xdut.mux_en) v(src0) v(src1) v(src2) v(src3) v(src4)
.save v(src5) v(src6) v(src7)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 20n 121.6u
let half = v(vdd)[0]/2
set worst = 0
set slot = 0
foreach tclose 7.5u 21.5u 35.5u 52.5u 66.5u 80.5u 94.5u 111.5u
  let tfrom = $tclose - 0.5u
  let tto = $tclose + 0.5u
  meas tran tclosed when v(xdut.mux_en)=$&half rise=1 from=$&tfrom to=$&tto
  let tsample = tclosed + 10u
  meas tran vpad_at find v(pad) at=$&tsample
  meas tran vnode_at find v(src$slot) at=$&tsample
  let error = abs(vpad_at - vnode_at)*1000
  echo "channel $slot closed at $&tclosed s, node $&vnode_at V, pad $&vpad_at V, error $&error mV"
  if error > $worst
    set worst = "$&error"
  end
  let next = $slot + 1
  set slot = "$&next"
end
echo "error_max_mv = $worst"

meas tran idd_avg avg i(vdd) from=20u to=121.5u
meas tran idd18_avg avg i(vdd18) from=20u to=121.5u
let idd_ua = -idd_avg*1e6
let idd18_ua = -idd18_avg*1e6
echo "average supply currents with the logic clocked, 20 to 121.5 us: vdd $&idd_ua uA, vdd18 $&idd18_ua uA"
.endc
.end
