telvane input
* ----------------------------------------------------------------------------
* input.sp : level shift, tail handover and hysteresis against input
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/benches/telvane_core_probed.inc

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
* 5 mV/ms from 0.1 V up to VRAIL - 0.1 V and back, 100 us at each end and
* 100 us more after the return, so every sample lies inside the run
vnode  src    0      pwl(0 0.1 100u 0.1 {100u + (vrail - 0.2)/5} {vrail - 0.1}
+                        {200u + (vrail - 0.2)/5} {vrail - 0.1}
+                        {200u + 2*(vrail - 0.2)/5} 0.1)
rnode  src    node0  {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 high low low low low low
+      telvane_core_probed
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Code 32, Vin ramped up and then down between 0.1 V and VRAIL - 0.1 V. The
* ramps replace .dc sweeps, whose every point signoff's HSPICE compatibility
* mode solves from a cold operating point. The fade and the return sources
* settle slowly, so at 0.05 V/ms the two directions still differed by
* 0.35 mV near VDD - 0.15 V at tt. At 5 mV/ms they differ by 0.014 mV, the
* floor of the hysteresis figure. Figures are sampled every 5 mV of Vin.
* The PMOS tail current is the pair's current plus the switch's. The overlap
* is the width of Vin over which both pairs carry at least 10 % of that
* tail, the smaller of the two ramps. The handover figure is the PMOS tail's
* Vsd where
* the switch first holds 90 % of the tail on the way up. Hysteresis is the
* largest difference of Vpad - Vin between the ramps at the same Vin.
* Columns of input_ramp.txt, each against time: Vin (V), shift (V),
* PMOS pair, NMOS pair and switch currents (uA), PMOS tail Vsd (V), Vsd of the return
* sources into inp and inn (V), total input gm of one side (uS) and
* Vpad - Vin (mV).

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(src) v(rail) v(xdut.vbuf) v(xdut.bus) v(xdut.out)
.save v(xdut.xinput.gp) v(xdut.xinput.sp) v(xdut.xinput.srp) v(xdut.xinput.srn)
.save @m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xinput.xmx1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xinput.xmx2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xinput.xmn2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
.save @m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[gm]

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let ramp = (v(rail) - 0.2)/5
let t_top = 100u + ramp
let t_back = 200u + ramp
let t_end = 200u + 2*ramp
let t_stop = 300u + 2*ramp
let points = floor(ramp*5/0.005 + 1e-6) + 1
set t_top = "$&t_top"
set t_back = "$&t_back"
set t_end = "$&t_end"
set t_stop = "$&t_stop"
set points = "$&points"
tran 100u $t_stop 0 100u

let vin = v(src)
let shift = v(xdut.bus) - v(xdut.xinput.gp)
let ipair_p = (@m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let iswitch = (@m.xdut.xinput.xmx1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmx2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ipair_n = (@m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xinput.xmn2.msky130_fd_pr__nfet_01v8[id])*1e6
let itail = ipair_p + iswitch
let moved = iswitch/itail
let vsd_tail = v(xdut.vbuf) - v(xdut.xinput.sp)
let vsd_ret_p = v(xdut.xinput.srp) - v(xdut.bus)
let vsd_ret_n = v(xdut.xinput.srn) - v(xdut.out)
let gm_total = (@m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[gm])*1e6
let error = (v(pad) - v(src))*1000
let both = (ipair_p ge 0.1*itail)*(ipair_n ge 0.1*itail)
wrdata input_ramp.txt vin shift ipair_p ipair_n iswitch vsd_tail vsd_ret_p vsd_ret_n gm_total error

* overlap in each direction, the time both pairs carry times the ramp rate
meas tran both_up integ both from=100u to=$t_top
meas tran both_down integ both from=$t_back to=$t_end
let overlap_up = both_up*5e3
let overlap_down = both_down*5e3
let overlap_min = overlap_up
if overlap_down lt overlap_min
  let overlap_min = overlap_down
end

meas tran tail_vsd_handover_v find vsd_tail when moved=0.9 rise=1
meas tran handover_vin_v find vin when moved=0.9 rise=1
meas tran gm_min_us min gm_total from=100u to=$t_top
let error_abs = abs(error)
meas tran error_max_mv max error_abs from=100u to=$t_top

* up against down every 5 mV of Vin
let difference = vector($points)
let index = 0
while index lt $points
  let step_time = index*0.005/5
  let t_up = 100u + step_time
  let t_down = $t_end - step_time
  meas tran e_up find error at=$&t_up
  meas tran e_down find error at=$&t_down
  let difference[index] = abs(e_up - e_down)
  let index = index + 1
end
let hysteresis = vecmax(difference)
echo "overlap_min_mv = $&overlap_min"
echo "hysteresis_max_mv = $&hysteresis"
.endc
.end
