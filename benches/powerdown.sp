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
.param range   = 0
.param vrail   = {range == 1 ? vdd18 : vdd}
.param vin     = 0.6
.param rsource = 10k
.param rlogic  = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vdd18  vdd18  0      {vdd18}
vrail  rail   0      {vrail}
vbias  vbsup  0      {vdd}
ibias  vbsup  ibias  1u
* enabled for 20 us, then en falls with a 10 ns edge
ven    en_s   0      pwl(0 {vdd} 20u {vdd} 20.01u 0)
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
vnode  src    0      {vin}
rnode  src    node0  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 high high high high high high
+      telvane_analog
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* ibias comes from the bench's own source, so vdd and vdd18 carry the macro
* alone. Code 63 sets every trim bit, so an inverter left conducting by a
* gate below its rail shows at once.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vdd) i(vdd18)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 100n 400u
let idd_ua = -i(vdd)*1e6
let idd_na = -i(vdd)*1e9
let idd18_ua = -i(vdd18)*1e6
let idd18_na = -i(vdd18)*1e9
meas tran idd_on_ua  avg idd_ua from=15u  to=20u
meas tran idd18_on_ua avg idd18_ua from=15u to=20u
meas tran idd_off_na avg idd_na from=380u to=400u
meas tran idd18_off_na avg idd18_na from=380u to=400u
.endc
.end
