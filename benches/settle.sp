telvane settle
* ----------------------------------------------------------------------------
* settle.sp : 400 mV steps through a mux channel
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
.include $ROOT/cells/telvane_trimdac.spice
.include $ROOT/cells/telvane_pad.spice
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
.param vback   = {range == 1 ? vdd18 - 0.5 : 0.7}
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
* steps every 20 us with 10 ns edges: up to the mux peak, back, up to
* VRAIL - 0.1 V, down across the handover to vback and back up. In range 1
* vback is 400 mV below the top, since the handover moves up to about
* VDD18 - 0.32 V and the mux peak no longer lies on that path.
vnode  src    0      pwl(0 0.3 1u 0.3 1.01u 0.7 21u 0.7 21.01u 0.3 41u 0.3
+                        41.01u {vrail-0.1} 61u {vrail-0.1}
+                        61.01u {vback} 81u {vback}
+                        81.01u {vrail-0.1})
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
* settling time = last exit from the 1 mV band around the window's end value

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 20n 101u
set worst = 0
foreach start 1u 21u 41u 61u 81u
  let t0 = $start
  let tend = t0 + 19.9u
  meas tran final find v(pad) at=$&tend
  let band = abs(v(pad) - final)
  meas tran tlast when band=1m cross=last from=$&t0 to=$&tend
  let settle = (tlast - t0)*1e6
  echo "step at $start settles in $&settle us"
  if settle > $worst
    set worst = "$&settle"
  end
end
echo "settle_max_us = $worst"
wrdata settle.txt v(pad)
.endc
.end
