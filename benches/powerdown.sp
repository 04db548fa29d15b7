telvane powerdown
* ----------------------------------------------------------------------------
* powerdown.sp : supply current with the macro disabled
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_analog.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* the disabled macro draws nanoamps, below the default abstol
.options reltol=1e-4 abstol=1e-14 klu

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin     = 0.6
.param rsource = 10k
.param rlogic  = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vbias  vbsup  0      {vdd}
ibias  vbsup  ibias  1u
* enabled for 20 us, then en falls with a 10 ns edge
ven    en_s   0      pwl(0 {vdd} 20u {vdd} 20.01u 0)
ren    en_s   en     {rlogic}
vlow   low_s  0      0
rlow   low_s  low    {rlogic}
vhigh  high_s 0      {vdd}
rhigh  high_s high   {rlogic}
rrest  quiet  0      {rsource}
vnode  src    0      {vin}
rnode  src    node0  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias en en
+      low low low high low low low low low telvane_analog
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* ibias comes from the bench's own source, so vdd carries the macro alone

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vdd)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 100n 400u
let idd_ua = -i(vdd)*1e6
let idd_na = -i(vdd)*1e9
meas tran idd_on_ua  avg idd_ua from=15u  to=20u
meas tran idd_off_na avg idd_na from=380u to=400u
.endc
.end
