telvane levelshift
* ----------------------------------------------------------------------------
* levelshift.sp : level shifter delay and static current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include cells/telvane_levelshift.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------
.options abstol=1e-15 klu

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vdd18 is the corners' parameter; the default serves corners without it
.param vdd18  = 1.8
.param rlogic = 1k
.param cload  = 50f

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vmax   vmax  0  {vdd18}
vss    vss   0  0

* one rising and one falling edge of 1 ns through the logic's 1 kOhm
vin    in_s  0  pulse(0 {vdd} 200n 1n 1n 400n 2u)
rin    in_s  in {rlogic}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xls    vdd vmax vss in out telvane_levelshift
* about the decoder's select inputs with their wire
cout   out   vss {cload}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Five pairs of input and output rails: 1.14 and 1.32 V each into itself and
* into 1.89 V, and the corner's own vdd into its vdd18. The delay is taken at
* half of each rail, the static current from both rails over the last 100 ns
* of each input state.
*
*   delay_ns    slower of the rising and falling delays, worst pair
*   static_na   current from vdd and vmax together, worst state and pair

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
.save v(vdd) v(vmax) v(in) v(out) i(vdd) i(vmax)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let corner_low  = v(vdd)
let corner_high = v(vmax)

setplot const
let low_rail  = vector(5)
let high_rail = vector(5)
let low_rail[0] = 1.14
let high_rail[0] = 1.14
let low_rail[1] = 1.14
let high_rail[1] = 1.89
let low_rail[2] = 1.32
let high_rail[2] = 1.32
let low_rail[3] = 1.32
let high_rail[3] = 1.89
let low_rail[4] = op1.corner_low
let high_rail[4] = op1.corner_high

let delay_worst  = 0
let static_worst = 0
let pair = 0
let low  = 0
let high = 0

while pair < 5
  let const.low  = low_rail[pair]
  let const.high = high_rail[pair]
  alter vdd dc = $&low
  alter vmax dc = $&high
  alter @vin[pulse] = [ 0 $&low 200n 1n 1n 400n 2u ]
  tran 0.1n 1u
  let low_half  = const.low / 2
  let high_half = const.high / 2
  meas tran rise_delay trig v(in) val=$&low_half rise=1 targ v(out) val=$&high_half rise=1
  meas tran fall_delay trig v(in) val=$&low_half fall=1 targ v(out) val=$&high_half fall=1
  let supply = -i(vdd) - i(vmax)
  meas tran static_high avg supply from=500n to=600n
  meas tran static_low  avg supply from=900n to=1000n
  let delay = max(rise_delay, fall_delay) * 1e9
  let static = max(abs(static_high), abs(static_low)) * 1e9
  echo "rails $&const.low V to $&const.high V: delay $&delay ns, static $&static nA"
  if delay > const.delay_worst
    let const.delay_worst = delay
  end
  if static > const.static_worst
    let const.static_worst = static
  end
  let const.pair = const.pair + 1
end
echo "delay_ns = $&delay_worst"
echo "static_na = $&static_worst"
.endc

.end
