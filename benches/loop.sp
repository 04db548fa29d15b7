telvane loop
* ----------------------------------------------------------------------------
* loop.sp : loop phase margin by Tian injection
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_supply.spice
.include $ROOT/cells/telvane_levelshift.spice
.include $ROOT/cells/telvane_bias.spice
.include $ROOT/cells/telvane_decode.spice
.include $ROOT/cells/telvane_mux.spice
.include $ROOT/cells/telvane_ota.spice
.include $ROOT/cells/telvane_trimdac.spice
.include $ROOT/cells/telvane_pad.spice
.include $ROOT/benches/telvane_probed.inc

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* Each operating point starts cold, where the first plain Newton pass does
* not converge, so it goes straight to gmin stepping (design note 73).
.options reltol=1e-4 klu noopiter

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param range   = 0
.param vrail   = {range == 1 ? vdd18 : vdd}
.param vin     = 0.3
.param rsource = 10k
.param rlogic  = 1k
.param cpad    = 20p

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
* loop-gain probe between the OTA output (x) and the inverting input (y)
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 high low low low low low
+      probe_x probe_y telvane_probed
vprobe probe_y probe_x dc 0 ac 1
iprobe 0 probe_y dc 0 ac 0
cpad   pad    0      {cpad}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), Tian's two-injection formula;
* phase margin is 180 degrees plus the phase of T where |T| = 1

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(probe_y) i(vprobe) v(rail)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let points = floor((v(rail) - 0.2)/0.05 + 0.5) + 1
set npoints = "$&points"
set loads = ( 20p 2p )
foreach load $loads
  alterparam cpad = $load
  reset
  set index = 0
  set pmworst = 1000
  set vworst = 0
  repeat $npoints
    let vnow = 0.1 + 0.05*$index
    set vin = "$&vnow"
    alter vnode dc = $vin
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 20 1k 100meg
    set voltage_plot = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 20 1k 100meg
    let v1 = {$voltage_plot}.v(probe_y)
    let i1 = {$voltage_plot}.i(vprobe)
    let tloop = -1/(1 - 1/(2*(i1*v(probe_y) - v1*i(vprobe)) + v1 + i(vprobe)))
    let tdb = db(tloop)
    let tphase = 180/pi*cph(tloop)
    * No unity crossing in the sweep means no working loop at this input, so
    * the point counts as zero margin; fcross starts at 0 to tell that apart.
    let fcross = 0
    let phase_at = -180
    meas ac fcross when tdb=0 fall=1
    if fcross > 0
      meas ac phase_at find tphase at=fcross
    else
      echo "no unity crossing at $vin V"
    end
    let pm = 180 + phase_at
    * loop gain and phase at 0.6 V into 20 pF, for the datasheet plot
    if $index = 10
      if $load eq 20p
        wrdata loop_gain.txt tdb tphase
      end
    end
    if pm lt $pmworst
      set pmworst = "$&pm"
      set vworst = "$vin"
    end
    destroy $voltage_plot
    let next = $index + 1
    set index = "$&next"
  end
  if $load eq 20p
    echo "pm_min_deg = $pmworst"
    echo "pm_worst_v = $vworst"
  else
    echo "pm_lifted_min_deg = $pmworst"
    echo "pm_lifted_worst_v = $vworst"
  end
end
.endc
.end
