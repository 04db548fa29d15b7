telvane supply
* ----------------------------------------------------------------------------
* supply.sp : supply current over input common mode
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
vhigh  high_s 0      {vdd}
rhigh  high_s high   {rlogic}
rrest  quiet  0      {rsource}
* slow ramp of common mode; idle current is read from a transient
vnode  src    0      pwl(0 0.1 20u 0.1 420u {vdd-0.1})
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
* bench supplies ibias from its own source, so vdd carries the macro alone

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vdd)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 200n 420u
let idd = -i(vdd)*1e6
meas tran idd_max_ua max idd from=20u to=420u
meas tran idd_min_ua min idd from=20u to=420u
.endc
.end
