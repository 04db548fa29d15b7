telvane noise
* ----------------------------------------------------------------------------
* noise.sp : input-referred noise at 10 kHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_analog.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* KLU breaks .noise, so the default sparse solver stays

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param range   = 0
.param vrail   = {range == 1 ? vdd18 : vdd}
.param vin     = 0.3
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
vnode  src    0      dc {vin} ac 1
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
* input-referred spectral density at 10 kHz, at 0.3 V and inside the shift range

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
* .noise keeps its own vectors, so nothing is narrowed with .save

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
set worst = 0
foreach level 0.3 0.6
  alter vnode dc = $level
  noise v(pad) vnode dec 10 1k 100k
  setplot previous
  let density = inoise_spectrum*1e9
  * point 10 of a 10-a-decade sweep from 1 kHz is 10 kHz
  let en_at = density[10]
  let f_at = frequency[10]
  echo "noise frequency $&f_at Hz"
  echo "input noise at $level V is $&en_at nV/rtHz"
  wrdata noise_$level density
  if en_at > $worst
    set worst = "$&en_at"
  end
end
echo "en_10k_nv = $worst"
.endc
.end
