telvane input
* ----------------------------------------------------------------------------
* input.sp : level shift, tail handover and hysteresis against input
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
.param vin     = 0.1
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
* Code 32, Vin swept up and then down from 0.1 V to VDD - 0.1 V in 5 mV steps.
* The PMOS tail current is the pair's current plus the switch's. The overlap
* is the width of Vin (point count times the step) over which both pairs
* carry at least 10 % of that tail, the smaller of the two sweeps. The handover figure is the PMOS tail's Vsd where
* the switch first holds 90 % of the tail on the way up. Hysteresis is the
* largest difference of Vpad - Vin between the sweeps at the same Vin.
* Columns of input_up.txt and input_down.txt, each against Vin: shift (V),
* PMOS pair, NMOS pair and switch currents (uA), PMOS tail Vsd (V), Vsd of the return
* sources into inp and inn (V), total input gm of one side (uS) and
* Vpad - Vin (mV).

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(pad) v(src) v(vdd) v(xdut.bus) v(xdut.out)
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
let stop = v(vdd) - 0.1 + 1e-6
set sweep_stop = "$&stop"

* up
dc vnode 0.1 $sweep_stop 0.005
set plot_up = $curplot
let vin = v(src)
let shift = v(xdut.bus) - v(xdut.xinput.gp)
let ipair_p = (@m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let iswitch = (@m.xdut.xinput.xmx1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmx2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ipair_n = (@m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xinput.xmn2.msky130_fd_pr__nfet_01v8[id])*1e6
let itail = ipair_p + iswitch
let moved = iswitch/itail
let vsd_tail = v(vdd) - v(xdut.xinput.sp)
let vsd_ret_p = v(xdut.xinput.srp) - v(xdut.bus)
let vsd_ret_n = v(xdut.xinput.srn) - v(xdut.out)
let gm_total = (@m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[gm])*1e6
let error = (v(pad) - v(src))*1000
let both = (ipair_p ge 0.1*itail)*(ipair_n ge 0.1*itail)
let overlap = mean(both)*length(both)*5
let gm_min = vecmin(gm_total)
let error_max = vecmax(abs(error))
wrdata input_up.txt shift ipair_p ipair_n iswitch vsd_tail vsd_ret_p vsd_ret_n gm_total error
meas dc tail_vsd_handover_v find vsd_tail when moved=0.9 rise=1
meas dc handover_vin_v find vin when moved=0.9 rise=1

* down
dc vnode $sweep_stop 0.1 -0.005
set plot_down = $curplot
let vin = v(src)
let shift = v(xdut.bus) - v(xdut.xinput.gp)
let ipair_p = (@m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let iswitch = (@m.xdut.xinput.xmx1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xinput.xmx2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let ipair_n = (@m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xinput.xmn2.msky130_fd_pr__nfet_01v8[id])*1e6
let itail = ipair_p + iswitch
let vsd_tail = v(vdd) - v(xdut.xinput.sp)
let vsd_ret_p = v(xdut.xinput.srp) - v(xdut.bus)
let vsd_ret_n = v(xdut.xinput.srn) - v(xdut.out)
let gm_total = (@m.xdut.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xinput.xmn1.msky130_fd_pr__nfet_01v8[gm])*1e6
let error = (v(pad) - v(src))*1000
let both = (ipair_p ge 0.1*itail)*(ipair_n ge 0.1*itail)
let overlap = mean(both)*length(both)*5
wrdata input_down.txt shift ipair_p ipair_n iswitch vsd_tail vsd_ret_p vsd_ret_n gm_total error

* up against down, point by point at the same Vin
let points = length(error)
let difference = vector(points)
let index = 0
while index lt points
  let difference[index] = abs({$plot_up}.error[index] - error[points - 1 - index])
  let index = index + 1
end
let hysteresis = vecmax(difference)
let overlap_min = {$plot_up}.overlap
if overlap lt overlap_min
  let overlap_min = overlap
end
let gm_min_up = {$plot_up}.gm_min
let error_up = {$plot_up}.error_max
echo "overlap_min_mv = $&overlap_min"
echo "hysteresis_max_mv = $&hysteresis"
echo "gm_min_us = $&gm_min_up"
echo "error_max_mv = $&error_up"
.endc
.end
