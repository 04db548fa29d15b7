telvane powerup
* ----------------------------------------------------------------------------
* powerup.sp : channel and switch gates while the rails come up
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
.options reltol=1e-5 vntol=1e-10 abstol=1e-15 klu

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vdd18 is the corners' parameter; the default serves corners without it
.param vdd18   = 1.8
.param rsource = 10k
.param rlogic  = 1k

* Timing of one case, set by the control block. start18 is 1 where vdd18 is
* up from t = 0, for the cases whose shifter latches are forced.
.param ramp    = 1u
.param t18     = 10u
.param tvdd    = 1.02m
.param trel    = 1.04m
.param start18 = 0
.param latch   = 0

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd18  vdd18  0  pwl(0 {start18*vdd18} {t18} {start18*vdd18} {t18+ramp} {vdd18})
vdd    vdd    0  pwl(0 0 {tvdd} 0 {tvdd+ramp} {vdd})
vss    vss    0  0

* rst_n held low by the core's reset until after vdd is up
vrst   rst_s  0  pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst   rst_s  rst_n  {rlogic}

* control logic in reset: every request low
vlow   low_s  0  0
rlow   low_s  low    {rlogic}

* nodes 0 to 3 on the 1.8 V domain, 4 to 7 at 0 V
vm0    vdd18  m0  0
vm1    vdd18  m1  0
vm2    vdd18  m2  0
vm3    vdd18  m3  0
vm4    m4     0   0
vm5    m5     0   0
vm6    m6     0   0
vm7    m7     0   0
rnode0 m0  node0  {rsource}
rnode1 m1  node1  {rsource}
rnode2 m2  node2  {rsource}
rnode3 m3  node3  {rsource}
rnode4 m4  node4  {rsource}
rnode5 m5  node5  {rsource}
rnode6 m6  node6  {rsource}
rnode7 m7  node7  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xsupply vdd vdd18 vss rst_n sup_vdd_h sup_18_h mux_en_h vbuf vmax mux_en_held
+ telvane_supply

xls_buf_en  vdd vmax vss low buf_en_h  telvane_levelshift
xls_mux_en  vdd vmax vss low mux_en_h  telvane_levelshift
xls_sel2    vdd vmax vss low sel2_h    telvane_levelshift
xls_sel1    vdd vmax vss low sel1_h    telvane_levelshift
xls_sel0    vdd vmax vss low sel0_h    telvane_levelshift
xls_sup_vdd vdd vmax vss low sup_vdd_h telvane_levelshift
xls_sup_18  vdd vmax vss low sup_18_h  telvane_levelshift
xls_trim5   vdd vmax vss low trim5_h   telvane_levelshift
xls_trim4   vdd vmax vss low trim4_h   telvane_levelshift
xls_trim3   vdd vmax vss low trim3_h   telvane_levelshift
xls_trim2   vdd vmax vss low trim2_h   telvane_levelshift
xls_trim1   vdd vmax vss low trim1_h   telvane_levelshift
xls_trim0   vdd vmax vss low trim0_h   telvane_levelshift

xdecode vmax vss mux_en_held sel2_h sel1_h sel0_h on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
xmux vmax vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux

* buffer input, about 1 pF, and the buffer's rail
xload  bus   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cbuf   vbuf  vss  100p

* Each shifter's latch starts in the state given by latch, where start18
* puts vdd18 up from t = 0.
.ic v(xls_buf_en.set)       = {latch*start18*vdd18}
+   v(xls_buf_en.set_b)     = {(1-latch)*start18*vdd18}
+   v(xls_mux_en.set)       = {latch*start18*vdd18}
+   v(xls_mux_en.set_b)     = {(1-latch)*start18*vdd18}
+   v(xls_sel2.set)         = {latch*start18*vdd18}
+   v(xls_sel2.set_b)       = {(1-latch)*start18*vdd18}
+   v(xls_sel1.set)         = {latch*start18*vdd18}
+   v(xls_sel1.set_b)       = {(1-latch)*start18*vdd18}
+   v(xls_sel0.set)         = {latch*start18*vdd18}
+   v(xls_sel0.set_b)       = {(1-latch)*start18*vdd18}
+   v(xls_sup_vdd.set)      = {latch*start18*vdd18}
+   v(xls_sup_vdd.set_b)    = {(1-latch)*start18*vdd18}
+   v(xls_sup_18.set)       = {latch*start18*vdd18}
+   v(xls_sup_18.set_b)     = {(1-latch)*start18*vdd18}
+   v(xls_trim5.set)        = {latch*start18*vdd18}
+   v(xls_trim5.set_b)      = {(1-latch)*start18*vdd18}
+   v(xls_trim4.set)        = {latch*start18*vdd18}
+   v(xls_trim4.set_b)      = {(1-latch)*start18*vdd18}
+   v(xls_trim3.set)        = {latch*start18*vdd18}
+   v(xls_trim3.set_b)      = {(1-latch)*start18*vdd18}
+   v(xls_trim2.set)        = {latch*start18*vdd18}
+   v(xls_trim2.set_b)      = {(1-latch)*start18*vdd18}
+   v(xls_trim1.set)        = {latch*start18*vdd18}
+   v(xls_trim1.set_b)      = {(1-latch)*start18*vdd18}
+   v(xls_trim0.set)        = {latch*start18*vdd18}
+   v(xls_trim0.set_b)      = {(1-latch)*start18*vdd18}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Eight cases:
*
*   case   order          ramp   shifter latches
*   0      vdd18 first    1 us   from 0 V
*   1      vdd18 first    1 ms   from 0 V
*   2      vdd first      1 us   from 0 V
*   3      vdd first      1 ms   from 0 V
*   4      vdd18 up       1 us   forced high, vdd at 0 V for 1 ms
*   5      vdd18 up       1 us   forced low, vdd at 0 V for 1 ms
*   6      vdd18 up       1 ms   forced high, vdd at 0 V for 1 ms
*   7      vdd18 up       1 ms   forced low, vdd at 0 V for 1 ms
*
* vdd18 first holds vdd at 0 V for 1 ms after vdd18 is up; vdd first releases
* rst_n 20 us after vdd is up and raises vdd18 1 ms after vdd.
*
*   gate_max_v                 highest on0 .. on7, whole run
*   switch_gate_drop_max_mv    vmax less the lower switch gate, whole run
*   node_current_max_na        |node current|, whole run except 20 us after
*                              each 1 us ramp and after the release of
*                              rst_n, where the junctions and gate overlaps
*                              carry displacement current

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(vdd) v(vdd18) v(vmax) v(xsupply.gate_vdd) v(xsupply.gate_18)
.save v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7)
.save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1

setplot const
let order = vector(8)
let ramps = vector(8)
let order[0] = 0
let ramps[0] = 1u
let order[1] = 0
let ramps[1] = 1m
let order[2] = 1
let ramps[2] = 1u
let order[3] = 1
let ramps[3] = 1m
let order[4] = 2
let ramps[4] = 1u
let order[5] = 3
let ramps[5] = 1u
let order[6] = 2
let ramps[6] = 1m
let order[7] = 3
let ramps[7] = 1m

let gate_worst   = 0
let switch_worst = 0
let node_worst   = 0
let case = 0
let ramp = 0
let t18  = 0
let tvdd = 0
let trel = 0
let tend = 0
let start18 = 0
let latch = 0
let window = vector(4)

while case < 8
  let const.ramp = ramps[case]
  let const.start18 = 0
  let const.latch = 0
  if order[case] eq 0
    let const.t18  = 10u
    let const.tvdd = const.t18 + const.ramp + 1m
    let const.trel = const.tvdd + const.ramp + 20u
    let const.tend = const.trel + 50u
    let const.window[0] = const.t18 + const.ramp + 20u
    let const.window[1] = const.tvdd
    let const.window[2] = const.trel + 20u
    let const.window[3] = const.tend
  end
  if order[case] eq 1
    let const.tvdd = 10u
    let const.trel = const.tvdd + const.ramp + 20u
    let const.t18  = const.tvdd + const.ramp + 1m
    let const.tend = const.t18 + const.ramp + 50u
    let const.window[0] = const.trel + 20u
    let const.window[1] = const.t18
    let const.window[2] = const.t18 + const.ramp + 20u
    let const.window[3] = const.tend
  end
  if order[case] ge 2
    let const.start18 = 1
    let const.latch = 3 - order[case]
    let const.t18  = 1u
    let const.tvdd = 1m
    let const.trel = const.tvdd + const.ramp + 20u
    let const.tend = const.trel + 50u
    let const.window[0] = 5u
    let const.window[1] = const.tvdd
    let const.window[2] = const.trel + 20u
    let const.window[3] = const.tend
  end
  if const.ramp gt 10u
    if order[case] lt 2
      let const.window[0] = 0
    end
    let const.window[1] = const.trel
    let const.window[2] = const.trel + 20u
  end

  alterparam ramp = $&const.ramp
  alterparam t18 = $&const.t18
  alterparam tvdd = $&const.tvdd
  alterparam trel = $&const.trel
  alterparam latch = $&const.latch
  alterparam start18 = $&const.start18
  reset
  tran 100n $&const.tend 0 2u

  let gate_max = 0
  foreach net on0 on1 on2 on3 on4 on5 on6 on7
    meas tran gate max v($net)
    if gate gt gate_max
      let gate_max = gate
    end
  end

  let drop_vdd = (v(vmax) - v(xsupply.gate_vdd)) * 1e3
  let drop_18  = (v(vmax) - v(xsupply.gate_18)) * 1e3
  meas tran switch_vdd max drop_vdd
  meas tran switch_18 max drop_18
  let switch_drop = switch_vdd
  if switch_18 gt switch_drop
    let switch_drop = switch_18
  end

  let from_a = const.window[0]
  let to_a   = const.window[1]
  let from_b = const.window[2]
  let to_b   = const.window[3]
  let node_max = 0
  foreach source vm0 vm1 vm2 vm3 vm4 vm5 vm6 vm7
    let current = abs(i($source)) * 1e9
    meas tran first max current from=$&from_a to=$&to_a
    meas tran second max current from=$&from_b to=$&to_b
    if first gt node_max
      let node_max = first
    end
    if second gt node_max
      let node_max = second
    end
  end

  echo "case $&const.case: gate $&gate_max V, switch gate drop $&switch_drop mV, node $&node_max nA"
  if gate_max gt const.gate_worst
    let const.gate_worst = gate_max
  end
  if switch_drop gt const.switch_worst
    let const.switch_worst = switch_drop
  end
  if node_max gt const.node_worst
    let const.node_worst = node_max
  end
  let const.case = const.case + 1
end

echo "gate_max_v = $&const.gate_worst"
echo "switch_gate_drop_max_mv = $&const.switch_worst"
echo "node_current_max_na = $&const.node_worst"
.endc

.end
