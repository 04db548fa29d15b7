telvane loop
* ----------------------------------------------------------------------------
* loop.sp : loop phase margin by Tian injection, from two-port parameters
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
* The loop is cut between the OTA output (x) and the inverting input (y) by a
* series port, whose 1 Ohm reference closes it at DC: only the input's gate
* current flows there. Two shunt ports look in at y and at the pad; their
* 1 TOhm references, held at the input's voltage, draw under a picoampere.
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 high low low low low low
+      probe_x probe_y telvane_probed
vportc probe_y probe_x dc 0 ac 1 portnum 1 z0 1
vporty probe_y 0     dc {vin} ac 1 portnum 2 z0 1e12
vportp pad    0      dc {vin} ac 1 portnum 3 z0 1e12

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* One S-parameter sweep at each input gives the admittance matrix Y of the
* macro at the three ports (port 1 across the cut, 2 at y, 3 at the pad),
* with one operating point for both loads. The load sC goes onto the pad's
* port, which is then left open:
*   Y2 = Y12,12 - Y12,3 Y3,12 / (Y33 + sC)
* Tian's injections into that two-port are a series 1 V across the cut
* (V1 = 1, I2 = 0) and a shunt 1 A into y (V1 = 0, I2 = 1), which give
*   V1 = -Y21/Y22, I1 = -(Y11 - Y12 Y21/Y22), V2 = 1/Y22, I2 = -Y12/Y22
* for the voltage at y and the current through the series source, and
*   T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), Tian's formula.
* Phase margin is 180 degrees plus the phase of T where |T| = 1. Two Tian
* injections for each load, as separate AC runs, gave the same margins to
* 1e-4 degree at tt (design note 82), with four operating points for each input.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
* The sweep keeps the port matrices only when every vector is saved.

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let points = floor((v(rail) - 0.2)/0.05 + 0.5) + 1
set npoints = "$&points"
set loads = ( 20p 2p )
set pmworst_20p = 1000
set pmworst_2p = 1000
set vworst_20p = 0
set vworst_2p = 0
set index = 0
repeat $npoints
  let vnow = 0.1 + 0.05*$index
  set vin = "$&vnow"
  alter vnode dc = $vin
  alter vporty dc = $vin
  alter vportp dc = $vin
  sp dec 20 1k 100meg
  set sp_plot = $curplot
  let s = j(2*pi*real(frequency))
  let f = real(frequency)
  foreach load $loads
    setplot $sp_plot
    if $load eq 20p
      let cload = 20e-12
    else
      let cload = 2e-12
    end
    let ypp = Y_3_3 + s*cload
    let y11 = Y_1_1 - Y_1_3*Y_3_1/ypp
    let y12 = Y_1_2 - Y_1_3*Y_3_2/ypp
    let y21 = Y_2_1 - Y_2_3*Y_3_1/ypp
    let y22 = Y_2_2 - Y_2_3*Y_3_2/ypp
    let v1 = -y21/y22
    let i1 = -(y11 - y12*y21/y22)
    let v2 = 1/y22
    let i2 = -y12/y22
    let tloop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let tdb = db(tloop)
    let tphase = 180/pi*cph(tloop)
    * No unity crossing in the sweep means no working loop at this input, so
    * the point counts as zero margin; fcross starts at 0 to tell that apart.
    * The first falling crossing of 0 dB and the phase there are read by
    * linear interpolation in frequency, as meas does (meas has no sp mode).
    let fcross = 0
    let phase_at = -180
    let count = length(tdb)
    let k = 1
    while k < count
      set kk = "$&k"
      let kprev = k - 1
      set kp = "$&kprev"
      if (tdb[$kp] > 0) & (tdb[$kk] <= 0)
        let frac = tdb[$kp]/(tdb[$kp] - tdb[$kk])
        let fcross = f[$kp] + frac*(f[$kk] - f[$kp])
        let phase_at = tphase[$kp] + frac*(tphase[$kk] - tphase[$kp])
        break
      end
      let k = k + 1
    end
    if fcross = 0
      echo "no unity crossing at $vin V into $load"
    end
    let pm = 180 + phase_at
    echo "$load at $vin V: unity $&fcross Hz, margin $&pm deg"
    * loop gain and phase at 0.6 V into 20 pF, for the datasheet plot
    if $index = 10
      if $load eq 20p
        wrdata loop_gain.txt tdb tphase
      end
    end
    if $load eq 20p
      if pm lt $pmworst_20p
        set pmworst_20p = "$&pm"
        set vworst_20p = "$vin"
      end
    else
      if pm lt $pmworst_2p
        set pmworst_2p = "$&pm"
        set vworst_2p = "$vin"
      end
    end
  end
  destroy $sp_plot
  let next = $index + 1
  set index = "$&next"
end
echo "pm_min_deg = $pmworst_20p"
echo "pm_worst_v = $vworst_20p"
echo "pm_lifted_min_deg = $pmworst_2p"
echo "pm_lifted_worst_v = $vworst_2p"
.endc
.end
