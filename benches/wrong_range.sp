telvane wrong_range
* ----------------------------------------------------------------------------
* wrong_range.sp : node at VDD18 selected in range 0, then recovery
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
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
.param vstart  = 0.6
.param vback   = 0.3
.param rsource = 10k
.param rlogic  = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd     0      {vdd}
vdd18  vdd18   0      {vdd18}
vrail  rail    0      {vrail}
vbias  vbsup   0      {vdd}
ibias  vbsup   ibias  1u
ven    en_s    0      {vdd}
ren    en_s    en     {rlogic}
vlow   low_s   0      0
rlow   low_s   low    {rlogic}
vhigh  high_s  0      {vdd}
rhigh  high_s  high   {rlogic}
vsupv  supv_s  0      {range == 1 ? 0 : vdd}
rsupv  supv_s  sup_vdd {rlogic}
vsup18 sup18_s 0      {range == 1 ? vdd : 0}
rsup18 sup18_s sup_18 {rlogic}

* node0 rises from inside the range to VDD18 and stays there; node1 is the
* node in range selected afterwards
vnode0 src0    0      dc {vdd18} pwl(0 {vstart} 20u {vstart} 220u {vdd18} 330u {vdd18})
rnode0 src0    node0  {rsource}
vnode1 src1    0      {vback}
rnode1 src1    node1  {rsource}
rrest  quiet   0      {rsource}

* the logic's select change: mux_en low for two cycles, sel0 in the middle
vmuxen muxen_s 0      dc {vdd} pwl(0 {vdd} 300u {vdd} 300.01u 0 302u 0 302.01u {vdd})
rmuxen muxen_s mux_en {rlogic}
vsel0  sel0_s  0      dc {vdd} pwl(0 0 301u 0 301.01u {vdd})
rsel0  sel0_s  sel0   {rlogic}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 node1 quiet quiet quiet quiet quiet quiet pad ibias
+      high en mux_en low low sel0 sup_vdd sup_18 high low low low low low
+      telvane_analog
cpad   pad     0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The node current is read through its 10 kOhm source resistor from the ramp
* onwards. Fold-back is the largest fall of the pad below its value where
* node0 passes the top of the range (VRAIL - 0.1 V), up to the change of
* channel. Node1 is selected when mux_en rises at 302 us, and the recovery
* time is the last exit of the pad from 1 mV around its settled value for
* node1 after that. That value comes from an operating point in the final
* state (the sources' dc values), so the part's own offset at code 32,
* 3.4 mV at ff_hot, is left out of the recovery and printed apart.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(src0) v(node0) v(src1) v(pad) v(rail) v(xdut.vbuf) v(xdut.bus)
+ v(xdut.out)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 50n 330u

let inode = (v(src0) - v(node0))/10k*1e6
let inp_over = (v(xdut.bus) - v(xdut.vbuf))*1000
let inn_over = (v(xdut.out) - v(xdut.vbuf))*1000
meas tran current_max_ua max inode from=20u to=300u
meas tran current_end_ua find inode at=299u
meas tran inp_vbuf_max_mv max inp_over from=20u to=300u
meas tran inn_vbuf_max_mv max inn_over from=20u to=300u

* clipping and fold-back while node0 is selected
let top_in = v(rail)[0] - 0.1
set top_in = "$&top_in"
meas tran t_top when v(src0)=$top_in rise=1
meas tran pad_top_v find v(pad) at=t_top
meas tran pad_low_v min v(pad) from=t_top to=300u
meas tran pad_high_v max v(pad) from=20u to=300u
let foldback = (pad_top_v - pad_low_v)*1000
let clip_margin = (v(rail)[0] - pad_high_v)*1000
echo "foldback_mv = $&foldback"
echo "clip_below_rail_mv = $&clip_margin"

* recovery to node1
let error = (v(pad) - v(src1))*1000
meas tran error_end_mv find error at=329u
set tran_plot = $curplot
op
let offset = (v(pad) - v(src1))*1000
set offset = "$&offset"
echo "offset_node1_mv = $offset"
setplot $tran_plot
let band = abs(error - $offset)
meas tran t_last when band=1 cross=last from=302u to=330u
let recovery = (t_last - 302u)*1e6
echo "recovery_us = $&recovery"
.endc
.end
