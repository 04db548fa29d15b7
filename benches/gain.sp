telvane gain
* ----------------------------------------------------------------------------
* gain.sp : low-frequency loop gain against common mode
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/benches/telvane_probed.inc

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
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
vprobe probe_y probe_x dc 0 ac 1 0
iprobe 0 probe_y dc 0 ac 1 90
cpad   pad    0      20p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), Tian's two-injection formula.
* Both injections run in one AC analysis at 1 mHz, the voltage in phase and
* the current in quadrature. Each response is real to within 1e-5 there, so
* the real parts belong to the voltage injection and the imaginary parts to
* the current injection, and each common mode needs one operating point.
* gain_bottom_db and gain_top_db are the first and last points (0.2 V and
* VDD - 0.2 V), for the sampled runs of make gain-samples.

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
let points = floor((v(rail) - 0.4)/0.01 + 0.5) + 1
set npoints = "$&points"
set index = 0
set gworst = 1000
set vworst = 0
repeat $npoints
  let vnow = 0.2 + 0.01*$index
  set vin = "$&vnow"
  alter vnode dc = $vin
  ac lin 1 1m 1m
  let v1 = real(v(probe_y))
  let i1 = real(i(vprobe))
  let v2 = imag(v(probe_y))
  let i2 = imag(i(vprobe))
  let gdb = db(-1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2)))
  if gdb lt $gworst
    set gworst = "$&gdb"
    set vworst = "$vin"
  end
  if $index = 0
    set gbottom = "$&gdb"
  end
  set gtop = "$&gdb"
  destroy $curplot
  let next = $index + 1
  set index = "$&next"
end
echo "gain_min_db = $gworst"
echo "gain_worst_v = $vworst"
echo "gain_bottom_db = $gbottom"
echo "gain_top_db = $gtop"
.endc
.end
