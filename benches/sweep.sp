telvane sweep
* ----------------------------------------------------------------------------
* sweep.sp : output error against input, mid-code
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_analog.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options reltol=1e-5 klu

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
* 5 mV/ms ramp from 0.1 V to VDD - 0.1 V after 100 us at 0.1 V
vnode  src    0      pwl(0 0.1 100u 0.1 {100u + (vrail - 0.2)/5} {vrail - 0.1})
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
* Vpad - Vin from 0.1 V to VDD - 0.1 V at code 32, written to sweep.txt for
* the datasheet plot. The sweep is a slow transient ramp, because signoff's
* HSPICE compatibility mode solves every .dc point from a cold operating
* point. At 5 mV/ms a ramp up and a ramp down of the input bench differ by
* under 0.03 mV.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(src) v(rail)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let ramp_end = 100u + (v(rail) - 0.2)/5
set ramp_end = "$&ramp_end"
tran 100u $ramp_end 0 100u
let error = (v(pad) - v(src))*1000
let error_abs = abs(error)
meas tran error_untrimmed_max_mv max error_abs from=100u
wrdata sweep.txt v(src) error
.endc
.end
