telvane inp_current
* ----------------------------------------------------------------------------
* inp_current.sp : current drawn from the selected node
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_analog.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* 20 nA through 10 kOhm is 0.2 mV at up to 1.2 V
.options reltol=1e-6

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
* 5 mV/ms ramp from 0.1 V to VDD - 0.1 V after 100 us at 0.1 V
vnode  src    0      pwl(0 0.1 100u 0.1 {100u + (vdd - 0.2)/5} {vdd - 0.1})
vsense src    srcm   dc 0
rnode  srcm   node0  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias en en
+      low low low high low low low low low telvane_analog
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Code 32, Vin ramped from 0.1 V to VDD - 0.1 V. The ramp replaces a .dc
* sweep, whose every point signoff's HSPICE compatibility mode solves from a
* cold operating point. At 5 mV/ms the input capacitance, bypass capacitors
* included, carries under 0.05 nA of it. The current is taken
* positive into the buffer. The drop is Vin less the bus (buffer input), the
* error that the current leaves through the 10 kOhm source and the channel.
* Columns of inp_current.txt, each against time: Vin (V), current (nA),
* drop (mV).

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vsense) v(src) v(xdut.bus) v(vdd)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let ramp_end = 100u + (v(vdd) - 0.2)/5
set ramp_end = "$&ramp_end"
tran 100u $ramp_end 0 100u
let iin = i(vsense)*1e9
let drop = (v(src) - v(xdut.bus))*1000
let iin_max = vecmax(abs(iin))
let drop_max = vecmax(abs(drop))
wrdata inp_current.txt v(src) iin drop
echo "iin_max_na = $&iin_max"
echo "drop_max_mv = $&drop_max"
.endc
.end
