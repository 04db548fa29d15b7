* ----------------------------------------------------------------------------
* telvane_levelshift.spice : vdd to vmax level shifter
* ----------------------------------------------------------------------------
.subckt telvane_levelshift vdd vmax vss in out

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* xnb has its gate on vdd and its source on in, so it pulls set low while in
* is low and is off while in is high. That saves the input inverter.
* Each pull-down must overcome its PMOS with 1.14 V of gate drive against
* 1.89 V of Vsg, at slow NMOS and fast PMOS.
xna    set_b      in         vss        vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb    set        vdd        in         vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa    set_b      set        vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb    set        set_b      vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
* PMOS at 0.35 um to keep its leakage at ff_hot in the picoamps
xop    out        set_b      vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon    out        set_b      vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Reset while vdd is absent
* ----------------------------------------------------------------------------
* Pulls set_b up while vdd is below about vmax - 1 V, so the output is low and
* xpb is off before vdd can turn on xnb. Without it a latch that came up high
* fights xnb as vdd passes 0.6 to 0.75 V, and thirteen such fights pull vmax
* down. The diode keeps the pair below threshold with vdd present (vmax - vdd
* up to 0.75 V), where the stack leaks 15 pA at ff_hot. set_b then sits one
* diode drop at picoamps below vmax, so xop and xpb conduct only picoamps.
xrd    absent     absent     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs    set_b      vdd        absent     vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
.include wires/telvane_levelshift.spice
.ends telvane_levelshift
