telvane dac
* ----------------------------------------------------------------------------
* dac.sp : trim DAC steps over all 64 codes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_supply.spice
.include $ROOT/cells/telvane_levelshift.spice
.include $ROOT/cells/telvane_bias.spice
.include $ROOT/cells/telvane_decode.spice
.include $ROOT/cells/telvane_mux.spice
.include $ROOT/cells/telvane_input.spice
.include $ROOT/cells/telvane_ota.spice
.include $ROOT/cells/telvane_pad.spice
.include $ROOT/cells/telvane_analog.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* a step of 0.3 mV must resolve to a few uV at a 0.3 V node
* Each operating point starts cold, where the first plain Newton pass does
* not converge, so it goes straight to gmin stepping (design note 73).
.options reltol=1e-5 klu noopiter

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
+      telvane_analog
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* step = |Vpad(code + 1) - Vpad(code)|, input-referred at unity gain

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(vdd) v(src)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* Each op opens a new plot, so the sweep keeps its vectors in const.
setplot const
let offsets = vector(64)
let code = 0
let bit = 0
let level = 0
let remaining = 0
while code < 64
  let const.remaining = code
  foreach weight 32 16 8 4 2 1
    let const.bit = floor(remaining/$weight)
    let const.remaining = remaining - $weight*bit
    let const.level = bit*$supply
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
  op
  let const.offsets[code] = v(pad) - v(src)
  let const.code = code + 1
end
setplot const
let steps = abs(offsets[1,63] - offsets[0,62])*1000
let step_max = vecmax(steps)
let lsb = abs(offsets[63] - offsets[0])/63*1000
let high_end = offsets[0]*1000
let low_end = offsets[63]*1000
echo "step_max_mv = $&step_max"
echo "lsb_mv = $&lsb"
echo "offset_code0_mv = $&high_end"
echo "offset_code63_mv = $&low_end"
let offset_mv = offsets*1000
let codes = vector(64)
setscale codes
wrdata dac_codes.txt offset_mv
.endc
.end
