telvane boost
* ----------------------------------------------------------------------------
* boost.sp : boost loop stability and output stack at the rails
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/benches/telvane_boost_probed.inc

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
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
vsupv  supv_s 0      {range == 1 ? 0 : vdd}
rsupv  supv_s sup_vdd {rlogic}
vsup18 sup18_s 0     {range == 1 ? vdd : 0}
rsup18 sup18_s sup_18 {rlogic}
vhigh  high_s 0      {vdd}
rhigh  high_s high   {rlogic}
vnode  src    0      {vin}
rnode  src    node0  {rsource}
rrest  quiet  0      {rsource}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* loop-gain probes between each boost amplifier's output (x) and its
* cascode gates (y); the main loop is closed through vprobe
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 high low low low low low
+      probe_x probe_y bpo bpg bno bng telvane_boost_probed
vprobe probe_y probe_x dc 0 ac 0
vprobp bpg    bpo    dc 0 ac 0
iprobp 0      bpg    dc 0 ac 0
vprobn bng    bno    dc 0 ac 0
iprobn 0      bng    dc 0 ac 0
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), Tian's two-injection formula,
* for each boost loop in turn, every 50 mV of input from 0.1 V to VDD - 0.1 V.
* Branch gain is -v(probe_x)/v(probe_y) under voltage injection alone, which
* is the OTA's gain into its own output node. Stack current is the sum of the
* three main output devices against B times the summing diode, read from the
* devices, so this part needs the schematic.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(bpg) i(vprobp) v(bng) i(vprobn) v(rail) v(xdut.vbuf) v(node0)
.save v(probe_x) v(probe_y) v(xdut.xota.xp) v(xdut.xota.xn)
.save @m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xota.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xota.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xota.xmpo3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xota.xmna.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xota.xmno1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xota.xmno2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xota.xmno3.msky130_fd_pr__nfet_01v8_lvt[id]

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let points = floor((v(rail) - 0.2)/0.05 + 0.001) + 1
set npoints = "$&points"
let vtop = v(rail) - 0.1
let vtop_range = v(rail) - 0.2
let vlin = v(rail) - 0.199
set vtop = "$&vtop"
set vtop_range = "$&vtop_range"
set vlin = "$&vlin"

* output branch gain, OTA output against the inverting input, so the input
* stage's load on inn is left out
let bpoints = floor((v(rail) - 0.4)/0.01 + 0.5) + 1
set nbpoints = "$&bpoints"
set bworst = 1000
set bvworst = 0
set index = 0
alter vprobe ac = 1
repeat $nbpoints
  let vnow = 0.2 + 0.01*$index
  set vin = "$&vnow"
  alter vnode dc = $vin
  ac lin 1 10 10
  let bgain = db(-v(probe_x)/v(probe_y))
  if bgain lt $bworst
    set bworst = "$&bgain"
    set bvworst = "$vin"
  end
  destroy $curplot
  let next = $index + 1
  set index = "$&next"
end
alter vprobe ac = 0
echo "branch_gain_min_db = $bworst"
echo "branch_gain_worst_v = $bvworst"

* boost loops
foreach side p n
  set pmworst = 1000
  set fmin = 1e12
  set fmax = 0
  set gworst = 1000
  set index = 0
  repeat $npoints
    let vnow = 0.1 + 0.05*$index
    set vin = "$&vnow"
    alter vnode dc = $vin
    alter vprob{$side} ac = 1
    alter iprob{$side} ac = 0
    ac dec 20 1k 1g
    set voltage_plot = $curplot
    alter vprob{$side} ac = 0
    alter iprob{$side} ac = 1
    ac dec 20 1k 1g
    alter iprob{$side} ac = 0
    let v1 = {$voltage_plot}.v(b{$side}g)
    let i1 = {$voltage_plot}.i(vprob{$side})
    let tloop = -1/(1 - 1/(2*(i1*v(b{$side}g) - v1*i(vprob{$side})) + v1 + i(vprob{$side})))
    let tdb = db(tloop)
    let tphase = 180/pi*cph(tloop)
    let fcross = 0
    let phase_at = -180
    meas ac fcross when tdb=0 fall=1
    if fcross > 0
      meas ac phase_at find tphase at=fcross
    else
      echo "boost $side: no unity crossing at $vin V"
    end
    let pm = 180 + phase_at
    let gdc = tdb[0]
    echo "boost $side at $vin V: dc gain $&gdc dB, unity $&fcross Hz, margin $&pm deg"
    if pm lt $pmworst
      set pmworst = "$&pm"
    end
    * unity-gain frequency counts from 0.2 V to VDD - 0.2 V, because at
    * 0.1 V from a rail the boost amplifier is meant to saturate
    if ($vin ge 0.199) & ($vin le $vlin)
      if fcross lt $fmin
        set fmin = "$&fcross"
      end
      if fcross gt $fmax
        set fmax = "$&fcross"
      end
    end
    if gdc lt $gworst
      set gworst = "$&gdc"
    end
    destroy $voltage_plot
    let next = $index + 1
    set index = "$&next"
  end
  let fmin_mhz = $fmin/1e6
  let fmax_mhz = $fmax/1e6
  echo "boost_{$side}_pm_min_deg = $pmworst"
  echo "boost_{$side}_ugf_min_mhz = $&fmin_mhz"
  echo "boost_{$side}_ugf_max_mhz = $&fmax_mhz"
  echo "boost_{$side}_dc_min_db = $gworst"
end

* output stack at 0.1 V and 0.2 V from the bottom rail. Every point of a .dc
* sweep is a cold operating point here, so only the two points read are run.
dc vnode 0.1 0.2 0.1
let iout = abs(@m.xdut.xota.xmno1.msky130_fd_pr__nfet_01v8_lvt[id])
+ + abs(@m.xdut.xota.xmno2.msky130_fd_pr__nfet_01v8_lvt[id])
+ + abs(@m.xdut.xota.xmno3.msky130_fd_pr__nfet_01v8_lvt[id])
let ratio = 100*iout/(3*abs(@m.xdut.xota.xmna.msky130_fd_pr__nfet_01v8_lvt[id]))
let vmain = 1000*v(xdut.xota.xn)
let vcasc = 1000*(v(probe_x) - v(xdut.xota.xn))
meas dc stack_bottom_pct find ratio at=0.1
meas dc vds_main_bottom_mv find vmain at=0.1
meas dc vds_casc_bottom_mv find vcasc at=0.1
meas dc vds_main_bottom_range_mv find vmain at=0.2
meas dc vds_casc_bottom_range_mv find vcasc at=0.2
set stack_bottom = "$&stack_bottom_pct"

* output stack at 0.1 V and 0.2 V from the top rail
dc vnode $vtop_range $vtop 0.1
let iout = abs(@m.xdut.xota.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xdut.xota.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xdut.xota.xmpo3.msky130_fd_pr__pfet_01v8_lvt[id])
let ratio = 100*iout/(3*abs(@m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]))
let vmain = 1000*(v(xdut.vbuf) - v(xdut.xota.xp))
let vcasc = 1000*(v(xdut.xota.xp) - v(probe_x))
meas dc stack_top_pct find ratio at=$vtop
meas dc vds_main_top_mv find vmain at=$vtop
meas dc vds_casc_top_mv find vcasc at=$vtop
meas dc vds_main_top_range_mv find vmain at=$vtop_range
meas dc vds_casc_top_range_mv find vcasc at=$vtop_range

set worst = $stack_bottom
if stack_top_pct lt $worst
  set worst = "$&stack_top_pct"
end
echo "stack_min_pct = $worst"
.endc
.end
