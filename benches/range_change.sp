telvane range_change
* ----------------------------------------------------------------------------
* range_change.sp : pad after a change of range, both ways
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_analog.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options reltol=1e-4 klu

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin     = 0.3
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
vhigh  high_s 0      {vdd}
rhigh  high_s high   {rlogic}
vlow   low_s  0      0
rlow   low_s  low    {rlogic}

* The logic's outputs for a change of range (telvane_ctrl, edges R1, R2 and
* R6): the range pin moves at 10 us and 70 us, and the logic drops buf_en,
* mux_en and the closed switch 1.5 us later, closes the other switch and
* raises buf_en one cycle after that, and raises mux_en four cycles later.
vbuf   buf_s  0      pwl(0 {vdd} 11.5u {vdd} {11.5u + tedge} 0 12.5u 0 {12.5u + tedge} {vdd}
+                        71.5u {vdd} {71.5u + tedge} 0 72.5u 0 {72.5u + tedge} {vdd})
rbuf   buf_s  buf_en {rlogic}
vmen   men_s  0      pwl(0 {vdd} 11.5u {vdd} {11.5u + tedge} 0 16.5u 0 {16.5u + tedge} {vdd}
+                        71.5u {vdd} {71.5u + tedge} 0 76.5u 0 {76.5u + tedge} {vdd})
rmen   men_s  mux_en {rlogic}
vsupv  supv_s 0      pwl(0 {vdd} 11.5u {vdd} {11.5u + tedge} 0 72.5u 0 {72.5u + tedge} {vdd})
rsupv  supv_s sup_vdd {rlogic}
vsup18 sup18_s 0     pwl(0 0 12.5u 0 {12.5u + tedge} {vdd} 71.5u {vdd} {71.5u + tedge} 0)
rsup18 sup18_s sup_18 {rlogic}

vnode  src    0      {vin}
rnode  src    node0  {rsource}
rrest  quiet  0      {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high buf_en mux_en low low low sup_vdd sup_18 high low low low low low
+      telvane_analog
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Error 20 us after the range pin moves, against the pad's settled value
* 55 us after it. The part runs with the trim code of its range, which the
* bench does not search, so the untrimmed offset at code 32 is taken out.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(src)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 20n 126u
set worst = 0
foreach change 10u 70u
  let tsample = $change + 20u
  let tfinal = $change + 55u
  meas tran vpad_at find v(pad) at=$&tsample
  meas tran vpad_final find v(pad) at=$&tfinal
  let error = abs(vpad_at - vpad_final)*1000
  let offset = (vpad_final - v(src)[0])*1000
  echo "range change at $change: pad $&vpad_at V after 20 us, $&vpad_final V settled, offset $&offset mV, error $&error mV"
  if error > $worst
    set worst = "$&error"
  end
end
echo "settle_error_max_mv = $worst"
.endc
.end
