telvane oppoint
* ----------------------------------------------------------------------------
* oppoint.sp : bias unit and rail currents in both ranges
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $ROOT/cells/telvane_analog.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
* Each operating point starts cold, where the first plain Newton pass does
* not converge, so it goes straight to gmin stepping (design note 73).
.options reltol=1e-5 klu noopiter

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin     = 0.3
.param rsource = 10k
.param rlogic  = 1k

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd     0      {vdd}
vdd18  vdd18   0      {vdd18}
vbias  vbsup   0      {vdd}
ibias  vbsup   ibias  1u
vhigh  high_s  0      {vdd}
rhigh  high_s  high   {rlogic}
vlow   low_s   0      0
rlow   low_s   low    {rlogic}
vsupv  supv_s  0      {vdd}
rsupv  supv_s  sup_vdd {rlogic}
vsup18 sup18_s 0      0
rsup18 sup18_s sup_18 {rlogic}
vnode  src     0      {vin}
rnode  src     node0  {rsource}
rrest  quiet   0      {rsource}
vtrim5 t5_s    0      0
vtrim4 t4_s    0      0
vtrim3 t3_s    0      0
vtrim2 t2_s    0      0
vtrim1 t1_s    0      0
vtrim0 t0_s    0      0
rtrim5 t5_s    trim5  {rlogic}
rtrim4 t4_s    trim4  {rlogic}
rtrim3 t3_s    trim3  {rlogic}
rtrim2 t2_s    trim2  {rlogic}
rtrim1 t1_s    trim1  {rlogic}
rtrim0 t0_s    trim0  {rlogic}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut   vdd vdd18 0 node0 quiet quiet quiet quiet quiet quiet quiet pad ibias
+      high high high low low low sup_vdd sup_18 trim5 trim4 trim3 trim2 trim1
+      trim0 telvane_analog
cpad   pad     0      20p

* One pb unit outside the macro (the 2/8 lvt of every pb source), supplied
* by a copy of vbuf so that its current stays off the rails, with its drain
* held 0.5 V below vbuf in both ranges.
evbuf  vbcopy  0      xdut.vbuf 0 1
xmpb   dpb xdut.pb vbcopy vbcopy sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
vpbd   vbcopy  dpb    0.5

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Each code is run in range 0 and then in range 1 by the supply-switch
* requests alone. The change of the pb unit is taken against range 0 at the
* same code. Rail currents are the macro's own, since ibias has its own
* source.

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save i(vdd) i(vdd18) i(vpbd) v(vdd) v(xdut.vbuf) v(xdut.pb)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

setplot const
let change_max = 0
let idd_r1_max = -1e9
let idd18_r1_max = -1e9
let unit_r0 = 0
let code = 0
let bit = 0
let level = 0
let remaining = 0
foreach code_now 0 32 63
  let const.remaining = $code_now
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

  foreach range_now 0 1
    if $range_now = 0
      alter vsupv dc = $supply
      alter vsup18 dc = 0
    else
      alter vsupv dc = 0
      alter vsup18 dc = $supply
    end
    op
    let unit = -i(vpbd)*1e6
    let idd = -i(vdd)*1e6
    let idd18 = -i(vdd18)*1e6
    let rail = v(xdut.vbuf)
    echo "code $code_now range $range_now: vbuf $&rail V, pb unit $&unit uA, vdd $&idd uA, vdd18 $&idd18 uA"
    echo "pb_r{$range_now}_code{$code_now}_ua = $&unit"
    echo "idd_r{$range_now}_code{$code_now}_ua = $&idd"
    echo "idd18_r{$range_now}_code{$code_now}_ua = $&idd18"
    if $range_now = 0
      let const.unit_r0 = unit
    else
      let change = 100*(unit - const.unit_r0)/const.unit_r0
      echo "pb_change_code{$code_now}_pct = $&change"
      if abs(change) > const.change_max
        let const.change_max = abs(change)
      end
      if idd > const.idd_r1_max
        let const.idd_r1_max = idd
      end
      if idd18 > const.idd18_r1_max
        let const.idd18_r1_max = idd18
      end
    end
    destroy $curplot
    setplot const
  end
end
echo "pb_change_max_pct = $&change_max"
echo "idd_r1_max_ua = $&idd_r1_max"
echo "idd18_r1_max_ua = $&idd18_r1_max"
.endc
.end
