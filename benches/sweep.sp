telvane sweep
* ----------------------------------------------------------------------------
* sweep.sp : output error against input, mid-code
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options reltol=1e-5

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin     = 0.3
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
vnode  src    0      dc {vin}
rnode  src    node0  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias en
+      low low low high low low low low low telvane
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Vpad - Vin from 0.1 V to VDD - 0.1 V in 10 mV steps at code 32, written to
* sweep.txt for the datasheet plot

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(src) v(vdd)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let stop = v(vdd) - 0.1 + 1e-6
set sweep_stop = "$&stop"
dc vnode 0.1 $sweep_stop 0.01
let error = (v(pad) - v(src))*1000
let error_abs = abs(error)
let worst = vecmax(error_abs)
wrdata sweep.txt error
echo "error_untrimmed_max_mv = $&worst"
.endc
.end
