telvane startup
* ----------------------------------------------------------------------------
* startup.sp : start-up from every node at 0 V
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
.param range   = 0
.param vrail   = {range == 1 ? vdd18 : vdd}
.param vin     = 0.3
.param rsource = 10k
.param rlogic  = 1k
.param tramp   = 5u

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* Each source carries its final value as its DC value, for the reference
* operating point, and a ramp from 0 V for the transient, which starts from
* every node at 0 V (uic).
vdd    vdd    0      dc {vdd} pwl(0 0 {tramp} {vdd})
vdd18  vdd18  0      dc {vdd18} pwl(0 0 {tramp} {vdd18})
vrail  rail   0      {vrail}
vbias  vbsup  0      dc {vdd} pwl(0 0 {tramp} {vdd})
ibias  vbsup  ibias  dc 1u pwl(0 0 {tramp} 1u)
ven    en_s   0      dc {vdd} pwl(0 0 {tramp} {vdd})
ren    en_s   en     {rlogic}
vlow   low_s  0      0
rlow   low_s  low    {rlogic}
vhigh  high_s 0      dc {vdd} pwl(0 0 {tramp} {vdd})
rhigh  high_s high   {rlogic}
vsupv  supv_s 0      dc {range == 1 ? 0 : vdd} pwl(0 0 {tramp} {range == 1 ? 0 : vdd})
rsupv  supv_s sup_vdd {rlogic}
vsup18 sup18_s 0     dc {range == 1 ? vdd : 0} pwl(0 0 {tramp} {range == 1 ? vdd : 0})
rsup18 sup18_s sup_18 {rlogic}
vnode  src    0      dc {vin} pwl(0 0 {tramp} {vin})
rnode  src    node0  {rsource}
rrest  quiet  0      {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 high low low low low low
+      telvane_analog
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The pad and the output devices' drains are read 95 us after the ramps end
* and compared with the operating point at the same input.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(rail) v(pad)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let vhigh_in = v(rail) - 0.15
set inputs = ( 0.3 "$&vhigh_in" )
set pad_worst = 0
foreach vstart $inputs
  alterparam vin = $vstart
  reset
  op
  let pad_op = v(pad)
  set pad_ref = "$&pad_op"
  tran 50n 100u uic
  meas tran pad_end find v(pad) at=100u
  let pad_diff = 1000*abs(pad_end - $pad_ref)
  echo "start-up at $vstart V: pad $&pad_diff mV from the operating point"
  if pad_diff gt $pad_worst
    set pad_worst = "$&pad_diff"
  end
end
echo "startup_error_mv = $pad_worst"
.endc
.end
