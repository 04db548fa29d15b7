telvane func
* ----------------------------------------------------------------------------
* func.sp : whole macro, eight nodes selected in turn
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
* the step control is this tight (design note 40).
.options reltol=1e-4 trtol=1 klu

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

* channel order 0 7 1 6 2 5 3 4; channel 0 from power-up, then a new select
* every 14 us from 18 us
vsel2  sel2_s 0      pwl(0 0 18u 0 {18u + tedge} {vdd} 32u {vdd} {32u + tedge} 0 46u 0 {46u + tedge} {vdd}
+                        60u {vdd} {60u + tedge} 0 74u 0 {74u + tedge} {vdd} 88u {vdd} {88u + tedge} 0
+                        102u 0 {102u + tedge} {vdd})
rsel2  sel2_s sel2   {rlogic}
vsel1  sel1_s 0      pwl(0 0 18u 0 {18u + tedge} {vdd} 32u {vdd} {32u + tedge} 0 46u 0 {46u + tedge} {vdd}
+                        74u {vdd} {74u + tedge} 0 88u 0 {88u + tedge} {vdd} 102u {vdd} {102u + tedge} 0)
rsel1  sel1_s sel1   {rlogic}
vsel0  sel0_s 0      pwl(0 0 18u 0 {18u + tedge} {vdd} 46u {vdd} {46u + tedge} 0
+                        74u 0 {74u + tedge} {vdd} 102u {vdd} {102u + tedge} 0)
rsel0  sel0_s sel0   {rlogic}

vnode0 src0   0      {0.1 + 0*(vdd-0.2)/7}
rnode0 src0   node0  {rsource}
vnode1 src1   0      {0.1 + 1*(vdd-0.2)/7}
rnode1 src1   node1  {rsource}
vnode2 src2   0      {0.1 + 2*(vdd-0.2)/7}
rnode2 src2   node2  {rsource}
vnode3 src3   0      {0.1 + 3*(vdd-0.2)/7}
rnode3 src3   node3  {rsource}
vnode4 src4   0      {0.1 + 4*(vdd-0.2)/7}
rnode4 src4   node4  {rsource}
vnode5 src5   0      {0.1 + 5*(vdd-0.2)/7}
rnode5 src5   node5  {rsource}
vnode6 src6   0      {0.1 + 6*(vdd-0.2)/7}
rnode6 src6   node6  {rsource}
vnode7 src7   0      {0.1 + 7*(vdd-0.2)/7}
rnode7 src7   node7  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 node0 node1 node2 node3 node4 node5 node6 node7 pad ibias en
+      sel2 sel1 sel0 trim5 low low low low low clk rst_n telvane
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* |Vpad - Vnode| 10 us after the logic closes each channel. The channel
* closes 3.5 us after a new select (one cycle to register sel, two of gap)
* and 5.5 us after en rises (one cycle to register en, four of lead).

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(vdd) i(vdd) v(pad) v(xdut.mux_en) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 20n 116u
let half = v(vdd)[0]/2
set worst = 0
set slot = 0
foreach channel 0 7 1 6 2 5 3 4
  if $slot = 0
    let tclose = 7.5u
  else
    let tclose = 18u + ($slot - 1)*14u + 3.5u
  end
  let tfrom = tclose - 0.5u
  let tto = tclose + 0.5u
  meas tran tclosed when v(xdut.mux_en)=$&half rise=1 from=$&tfrom to=$&tto
  let tsample = tclosed + 10u
  meas tran vpad_at find v(pad) at=$&tsample
  meas tran vnode_at find v(src$channel) at=$&tsample
  let error = abs(vpad_at - vnode_at)*1000
  echo "channel $channel closed at $&tclosed s, node $&vnode_at V, pad $&vpad_at V, error $&error mV"
  if error > $worst
    set worst = "$&error"
  end
  let next = $slot + 1
  set slot = "$&next"
end
echo "error_max_mv = $worst"
meas tran idd_avg avg i(vdd) from=20u to=116u
let idd_ua = -idd_avg*1e6
echo "supply current with the logic clocked, average from 20 to 116 us, $&idd_ua uA"
.endc
.end
