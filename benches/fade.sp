telvane fade
* ----------------------------------------------------------------------------
* fade.sp : trim carried past the handover, PMOS pair shifted
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/benches/telvane_core_probed.inc

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* a step of 0.3 mV must resolve to a few uV at a 0.3 V node
.options reltol=1e-5 klu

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
vhigh  high_s 0      {vdd}
rhigh  high_s high   {rlogic}
vsupv  supv_s 0      {range == 1 ? 0 : vdd}
rsupv  supv_s sup_vdd {rlogic}
vsup18 sup18_s 0     {range == 1 ? vdd : 0}
rsup18 sup18_s sup_18 {rlogic}
vnode  src    0      {vin}
rnode  src    node0  {rsource}
rrest  quiet  0      {rsource}
vtrim5 t5_s   0      {vdd}
vtrim4 t4_s   0      0
vtrim3 t3_s   0      0
vtrim2 t2_s   0      0
vtrim1 t1_s   0      0
vtrim0 t0_s   0      0
rtrim5 t5_s   trim5  {rlogic}
rtrim4 t4_s   trim4  {rlogic}
rtrim3 t3_s   trim3  {rlogic}
rtrim2 t2_s   trim2  {rlogic}
rtrim1 t1_s   trim1  {rlogic}
rtrim0 t0_s   trim0  {rlogic}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 trim5 trim4 trim3 trim2 trim1 trim0
+      telvane_core_probed
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The code is taken from the offset at code 32 and the end-to-end LSB at
* 0.3 V, 27 C and the range's nominal rail (vdd 1.2 V, vdd18 1.8 V); the
* error is then read at three points above the handover at the corner,
* once as built and once with +4 mV on one PMOS-pair device. The figure is
* the largest change of error between the two.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(vdd) v(vdd18) v(rail) v(src)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
let supply18 = v(vdd18)
let rail = v(rail)
set corner_vdd = "$&supply"
set corner_vdd18 = "$&supply18"
set corner_rail = "$&rail"
set corner_temp = "$temp"

setplot const
let errors = vector(6)
let level = 0
let code = 0
let remaining = 0
let bit = 0
let offset_mid = 0
let offset_low = 0
let offset_high = 0
let point = 0
foreach delta 0 0.004
  alter @m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $delta

  * trim condition
  alter vdd dc = 1.2
  alter vdd18 dc = 1.8
  alter vbias dc = 1.2
  alter ven dc = 1.2
  alter vhigh dc = 1.2
  option temp = 27
  alter vnode dc = 0.3
  foreach source vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
    alter $source dc = 0
  end
  alter vtrim5 dc = 1.2
  op
  let const.offset_mid = v(pad) - v(src)
  alter vtrim5 dc = 0
  op
  let const.offset_high = v(pad) - v(src)
  foreach source vtrim5 vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
    alter $source dc = 1.2
  end
  op
  let const.offset_low = v(pad) - v(src)
  setplot const
  let const.code = 32 + floor(offset_mid/((offset_high - offset_low)/63) + 0.5)
  let const.code = code*(code ge 0)*(code le 63) + 63*(code gt 63)
  echo "code $&code with $delta V on the PMOS pair"

  * code and corner supply and temperature
  alter vdd dc = $corner_vdd
  alter vdd18 dc = $corner_vdd18
  alter vbias dc = $corner_vdd
  alter ven dc = $corner_vdd
  alter vhigh dc = $corner_vdd
  option temp = $corner_temp
  let const.remaining = code
  foreach weight 32 16 8 4 2 1
    let const.bit = floor(remaining/$weight)
    let const.remaining = remaining - $weight*bit
    let const.level = bit*$corner_vdd
    if $weight = 32
      alter vtrim5 dc = $&level
    end
    if $weight = 16
      alter vtrim4 dc = $&level
    end
    if $weight = 8
      alter vtrim3 dc = $&level
    end
    if $weight = 4
      alter vtrim2 dc = $&level
    end
    if $weight = 2
      alter vtrim1 dc = $&level
    end
    if $weight = 1
      alter vtrim0 dc = $&level
    end
  end
  foreach margin 0.25 0.17 0.1
    let const.level = $corner_rail - $margin
    alter vnode dc = $&level
    op
    let const.errors[point] = (v(pad) - v(src))*1000
    let const.point = point + 1
  end
end
setplot const
let changes = abs(errors[3,5] - errors[0,2])
let change_max = vecmax(changes)
* first three as built, last three shifted, in mV
print errors
echo "fade_change_max_mv = $&change_max"
.endc
.end
