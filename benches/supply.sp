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
.param range   = 0
.param vrail   = {range == 1 ? vdd18 : vdd}
.param rsource = 10k
.param rlogic  = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vdd18  vdd18  0      {vdd18}
vrail  rail   0      {vrail}
vrange rsel   0      {range}
vbias  vbsup  0      {vdd}
ibias  vbsup  ibias  1u
ven    en_s   0      {vdd}
ren    en_s   en     {rlogic}
vlow   low_s  0      0
rlow   low_s  low    {rlogic}
vsupv  supv_s 0      {range == 1 ? 0 : vdd}
rsupv  supv_s sup_vdd {rlogic}
vsup18 sup18_s 0     {range == 1 ? vdd : 0}
rsup18 sup18_s sup_18 {rlogic}
vhigh  high_s 0      {vdd}
rhigh  high_s high   {rlogic}
rrest  quiet  0      {rsource}
* slow ramp of common mode; idle current is read from a transient
vnode  src    0      pwl(0 0.1 20u 0.1 420u {vrail-0.1})
rnode  src    node0  {rsource}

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
* bench supplies ibias from its own source, so vdd and vdd18 carry the macro
* alone; idd_max_ua is the current from the range's rail, vdd in range 0 and
* vdd18 in range 1

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vdd) i(vdd18) v(rsel)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 200n 420u
let idd_core = -i(vdd)*1e6
let idd18 = -i(vdd18)*1e6
let idd = (1 - v(rsel))*idd_core + v(rsel)*idd18
meas tran idd_max_ua max idd from=20u to=420u
meas tran idd_min_ua min idd from=20u to=420u
meas tran idd_core_max_ua max idd_core from=20u to=420u
meas tran idd18_max_ua max idd18 from=20u to=420u
.endc
.end
