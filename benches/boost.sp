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
* the boost loops are cut between each boost amplifier's output (bpo, bno)
* and its cascode gates (bpg, bng); the main loop is closed through vprobe
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high en en low low low sup_vdd sup_18 high low low low low low
+      probe_x probe_y bpo bpg bno bng telvane_boost_probed
vprobe probe_y probe_x dc 0 ac 0
* Each boost loop is cut by a series port, whose 1 Ohm reference closes it at
* DC (only the cascode gates' current flows there), with a shunt port at its
* cascode gates, whose 1 TOhm reference draws at most 2 pA there. The ports
* carry no ac drive, so the branch-gain ac runs see only those references.
vportp1 bpg   bpo    dc 0 ac 0 portnum 1 z0 1
vportp2 bpg   0      dc 0 ac 0 portnum 2 z0 1e12
vportn1 bng   bno    dc 0 ac 0 portnum 3 z0 1
vportn2 bng   0      dc 0 ac 0 portnum 4 z0 1e12
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* One S-parameter sweep at each input, every 50 mV from 0.1 V to VDD - 0.1 V,
* gives the admittance matrix Y at the four ports (1 across the PMOS loop's
* cut, 2 at bpg, 3 across the NMOS loop's cut, 4 at bng) with one operating
* point for both loops. For one loop, the other's series port is shorted and
* its shunt port left open, which leaves the two-port at the cut, for the
* PMOS loop
*   Y2 = Y12,12 - Y12,4 Y4,12 / Y44
* Tian's injections into it, a series 1 V across the cut and a shunt 1 A into
* the cascode gates, give
*   V1 = -Y21/Y22, I1 = -(Y11 - Y12 Y21/Y22), V2 = 1/Y22, I2 = -Y12/Y22
* and T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), Tian's formula (design
* note 82).
* Branch gain is -v(probe_x)/v(probe_y) under voltage injection alone, which
* is the OTA's gain into its own output node. Stack current is the sum of the
* three main output devices against B times the summing diode, read from the
* devices, so this part needs the schematic.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
* The sweep keeps the port matrices only when every vector is saved.
.save all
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
set pmworst_p = 1000
set pmworst_n = 1000
set fmin_p = 1e12
set fmin_n = 1e12
set fmax_p = 0
set fmax_n = 0
set gworst_p = 1000
set gworst_n = 1000
set index = 0
repeat $npoints
  let vnow = 0.1 + 0.05*$index
  set vin = "$&vnow"
  alter vnode dc = $vin
  sp dec 20 1k 1g
  set sp_plot = $curplot
  let f = real(frequency)
  * side 1 is the PMOS loop, side 2 the NMOS loop
  foreach side 1 2
    setplot $sp_plot
    if $side = 1
      set name = p
      let y11 = Y_1_1 - Y_1_4*Y_4_1/Y_4_4
      let y12 = Y_1_2 - Y_1_4*Y_4_2/Y_4_4
      let y21 = Y_2_1 - Y_2_4*Y_4_1/Y_4_4
      let y22 = Y_2_2 - Y_2_4*Y_4_2/Y_4_4
    else
      set name = n
      let y11 = Y_3_3 - Y_3_2*Y_2_3/Y_2_2
      let y12 = Y_3_4 - Y_3_2*Y_2_4/Y_2_2
      let y21 = Y_4_3 - Y_4_2*Y_2_3/Y_2_2
      let y22 = Y_4_4 - Y_4_2*Y_2_4/Y_2_2
    end
    let v1 = -y21/y22
    let i1 = -(y11 - y12*y21/y22)
    let v2 = 1/y22
    let i2 = -y12/y22
    let tloop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let tdb = db(tloop)
    let tphase = 180/pi*cph(tloop)
    * first falling crossing of 0 dB and the phase there, by linear
    * interpolation in frequency, as meas does (meas has no sp mode)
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
      echo "boost $name: no unity crossing at $vin V"
    end
    let pm = 180 + phase_at
    let gdc = tdb[0]
    echo "boost $name at $vin V: dc gain $&gdc dB, unity $&fcross Hz, margin $&pm deg"
    * unity-gain frequency counts from 0.2 V to VDD - 0.2 V, because at
    * 0.1 V from a rail the boost amplifier is meant to saturate
    if $side = 1
      if pm lt $pmworst_p
        set pmworst_p = "$&pm"
      end
      if ($vin ge 0.199) & ($vin le $vlin)
        if fcross lt $fmin_p
          set fmin_p = "$&fcross"
        end
        if fcross gt $fmax_p
          set fmax_p = "$&fcross"
        end
      end
      if gdc lt $gworst_p
        set gworst_p = "$&gdc"
      end
    else
      if pm lt $pmworst_n
        set pmworst_n = "$&pm"
      end
      if ($vin ge 0.199) & ($vin le $vlin)
        if fcross lt $fmin_n
          set fmin_n = "$&fcross"
        end
        if fcross gt $fmax_n
          set fmax_n = "$&fcross"
        end
      end
      if gdc lt $gworst_n
        set gworst_n = "$&gdc"
      end
    end
  end
  destroy $sp_plot
  let next = $index + 1
  set index = "$&next"
end
let fmin_mhz = $fmin_p/1e6
let fmax_mhz = $fmax_p/1e6
echo "boost_p_pm_min_deg = $pmworst_p"
echo "boost_p_ugf_min_mhz = $&fmin_mhz"
echo "boost_p_ugf_max_mhz = $&fmax_mhz"
echo "boost_p_dc_min_db = $gworst_p"
let fmin_mhz = $fmin_n/1e6
let fmax_mhz = $fmax_n/1e6
echo "boost_n_pm_min_deg = $pmworst_n"
echo "boost_n_ugf_min_mhz = $&fmin_mhz"
echo "boost_n_ugf_max_mhz = $&fmax_mhz"
echo "boost_n_dc_min_db = $gworst_n"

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
