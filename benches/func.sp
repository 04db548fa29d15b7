telvane func
* ----------------------------------------------------------------------------
* func.sp : whole macro, eight nodes selected in turn
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param rsource = 10k
.param rlogic  = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vbias  vbsup  0      {vdd}
ibias  vbsup  ibias  1u
ven    en_s   0      {vdd}
ren    en_s   en     {rlogic}
vlow   low_s  0      0
rlow   low_s  low    {rlogic}
vtrim  t5_s   0      {vdd}
rtrim  t5_s   trim5  {rlogic}
* channel order 0 7 1 6 2 5 3 4, 12 us each, 20 ns edges on the select pins
vsel2  sel2_s 0      pwl(0 {0*vdd} 12u {0*vdd} 12.02u {1*vdd} 24u {1*vdd} 24.02u {0*vdd} 36u {0*vdd} 36.02u {1*vdd} 48u {1*vdd} 48.02u {0*vdd} 60u {0*vdd} 60.02u {1*vdd} 72u {1*vdd} 72.02u {0*vdd} 84u {0*vdd} 84.02u {1*vdd})
rsel2  sel2_s sel2  {rlogic}
vsel1  sel1_s 0      pwl(0 {0*vdd} 12u {0*vdd} 12.02u {1*vdd} 24u {1*vdd} 24.02u {0*vdd} 36u {0*vdd} 36.02u {1*vdd} 48u {1*vdd} 48.02u {1*vdd} 60u {1*vdd} 60.02u {0*vdd} 72u {0*vdd} 72.02u {1*vdd} 84u {1*vdd} 84.02u {0*vdd})
rsel1  sel1_s sel1  {rlogic}
vsel0  sel0_s 0      pwl(0 {0*vdd} 12u {0*vdd} 12.02u {1*vdd} 24u {1*vdd} 24.02u {1*vdd} 36u {1*vdd} 36.02u {0*vdd} 48u {0*vdd} 48.02u {0*vdd} 60u {0*vdd} 60.02u {1*vdd} 72u {1*vdd} 72.02u {1*vdd} 84u {1*vdd} 84.02u {0*vdd})
rsel0  sel0_s sel0  {rlogic}
vnode0 src0   0      {0.1 + 0*(vdd-0.2)/7}
rnode0 src0   node0 {rsource}
vnode1 src1   0      {0.1 + 1*(vdd-0.2)/7}
rnode1 src1   node1 {rsource}
vnode2 src2   0      {0.1 + 2*(vdd-0.2)/7}
rnode2 src2   node2 {rsource}
vnode3 src3   0      {0.1 + 3*(vdd-0.2)/7}
rnode3 src3   node3 {rsource}
vnode4 src4   0      {0.1 + 4*(vdd-0.2)/7}
rnode4 src4   node4 {rsource}
vnode5 src5   0      {0.1 + 5*(vdd-0.2)/7}
rnode5 src5   node5 {rsource}
vnode6 src6   0      {0.1 + 6*(vdd-0.2)/7}
rnode6 src6   node6 {rsource}
vnode7 src7   0      {0.1 + 7*(vdd-0.2)/7}
rnode7 src7   node7 {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 node0 node1 node2 node3 node4 node5 node6 node7 pad ibias en
+      sel2 sel1 sel0 trim5 low low low low low telvane
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* |Vpad - Vnode| 10 us after each selection, trim at mid-code

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 20n 96u
set worst = 0
set slot = 0
foreach channel 0 7 1 6 2 5 3 4
  let tsample = $slot*12u + 10u
  meas tran vpad_at find v(pad) at=$&tsample
  meas tran vnode_at find v(src$channel) at=$&tsample
  let error = abs(vpad_at - vnode_at)*1000
  echo "channel $channel node $&vnode_at V pad $&vpad_at V error $&error mV"
  if error > $worst
    set worst = "$&error"
  end
  let next = $slot + 1
  set slot = "$&next"
end
echo "error_max_mv = $worst"
.endc
.end
