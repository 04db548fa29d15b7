55 Supply switch leakage at minimum length
==========================================

With its well on vmax, the vdd switch in range 0 has 0.57 V of reverse body
bias at ss_cold, and a pfet_01v8 at L = 0.15 um needs 184 um for 3 mV at
30 uA. At that width the open switch leaks 132 nA between the rails at
ff_hot, because the kit's pfet_01v8 threshold falls steeply below 0.18 um.
At L = 0.18 um the width for 3 mV rises to 290 um and the leakage falls to
about 2 nA. The vdd switch is now 36 devices of 10/0.18 and the vdd18 switch
6 of them. The rails bench gives a drop of 2.52 mV in range 0 and 2.22 mV in
range 1 at ss_cold, and 1.92 nA between the rails at ff_hot (schematic).

56 Switch gates behind vmax in a fast ramp
==========================================

In the first power-up run, vdd18 rising in 1 us with vdd at 0 V, the vdd
switch's gate fell 153 mV behind vmax (powerup bench, tt). vmax stays near
0 V until vdd18 reaches the well switch's threshold and then catches up at
about 3 V/us, while the gate drivers and the hold latch are below threshold.
The hold latch also sat near 0.4 V on both sides until vmax passed 1.2 V. Each
switch gate is now tied to vmax by a MIM capacitor (1 pF on the vdd switch,
0.25 pF on the vdd18 switch), and the hold latch has 50 fF from hold to vmax
and from hold_b to vss, so it comes up holding. The worst gate drop over the
six power-up cases is now 33.2 mV at tt, 35.8 mV at ss_cold and 29.4 mV at
ff_hot (schematic).

57 Node current during power-up with slow ramps
===============================================

In the power-up bench, nodes 0 to 3 follow vdd18 and nodes 4 to 7 sit at
0 V, and every request is low. With the decoder and mux on vmax merged in,
the node current was 266 nA at tt, 44.1 nA at ss_cold and 14.1 nA at ff_hot
(schematic). Three effects exceeded 1 nA, and each has been fixed.

With vdd18 up first and vdd rising in 1 ms, each kit level shifter whose
latch came up high fought its own pull-down while vdd passed 0.6 to 0.75 V,
and the fights pulled vmax from 1.78 V to 1.41 V, so every open channel's
PMOS had about 0.39 V of Vsg. The kit cell is replaced by a hand-written
shifter that pulls its latch low while vdd is absent (note 58), so no latch
is left to fight. The bench now carries all thirteen shifters and forces
their latches with 1 ms ramps as well as 1 us ramps. The same case gives
0.65 nA at tt, of which 0.54 nA comes from the first 0.3 V of the vdd18 ramp
and the rest from the end of its window (note 59).

With vdd first and vdd18 rising in 1 ms, neither well-switch device is on
near the crossing of the rails. The 3 pF decoupling capacitor to vss drew
its charging current through subthreshold conduction, and vmax fell 158 mV
behind vdd18 at tt. The capacitor now goes from vmax to vdd18, which lifts
vmax with vdd18 and leaves 3.5 mV of lag. At ff_hot vmax still fell 60 mV
below both rails, because the supply block's own logic drew 13.3 nA from
vmax. The first-stage gate drivers (pfet_01v8 0.84/0.15) leaked 6.1 nA each
when off. Every logic PMOS in the block is now at L = 0.35 um, and the block
draws 0.3 nA. This case now gives 0.16 nA at tt and 0.84 nA at ff_hot.

A 1 us ramp with vdd18 first gave 1.10 nA at tt and 1.61 nA at ff_hot. With
both fixes it gives 0.012 nA at tt and 0.59 nA at ff_hot.

The worst switch-gate drop rose from 33 mV to 40 mV with the longer driver
PMOS, within the 50 mV limit. A driver of twice the width did not lower it,
because the drop arises while vmax is below the drivers' threshold, so the
width was kept.

The figures are from the powerup bench on the schematic at each corner
(signoff sim signoff/telvane.toml powerup --corner CORNER).

58 Hand-written level shifter
=============================

The kit shifter (16 devices) is replaced by an 8-device cell. Its latch is
two nfet_01v8 1/0.15 pull-downs and two pfet_01v8 0.42/0.35 loads. The
second pull-down has its gate on vdd and its source on the input, so it
pulls its side low while the input is low and is off while it is high, and
no input inverter is needed. The output is buffered by an inverter on vmax.
A diode-connected PMOS in series with a PMOS gated by vdd pulls the latch
low while vdd is below about vmax - 1 V. With vdd present, vmax - vdd is up
to 0.75 V, and the stack leaks 15 pA at ff_hot.

The first cut took its output straight from the latch and kept an input
inverter. With vdd at 0 V the reset turned the output PMOS off, but nothing
held the output low, so it drifted to 0.85 V. The decoder and supply
request gates then drew 14 uA from vmax (operating point at tt, vdd18 up and
vdd at 0 V). Buffering the latch node that the reset pulls high fixes this.
The source-driven pull-down took the place of the input inverter, which
keeps the count at 8.

The levelshift bench gives a delay of at most 25.7 ns (sf_cold) and a static
current of at most 0.28 nA (sf_hot) over tt, ss_cold, ff_hot and the eight
skew corners (signoff sim signoff/telvane.toml levelshift --corner CORNER,
signoff sim tools/skews.toml levelshift --corner CORNER, schematic). The
static figure is settling current, because the same cell draws 28 pA low and
42 pA high at ff_hot in an operating point.

The switches are now drawn as fingered devices: 4 of 90/0.18 with nf = 9 for
vdd, 2 of 30/0.18 with nf = 3 for vdd18, and one 20/2 lvt device with nf = 2
for each side of the well switch. The rails bench gives a drop of 2.51 mV in
range 0 and 2.21 mV in range 1 at ss_cold, and 1.83 nA between the rails at
ff_hot (schematic). With the driver leakage gone, vmax sits 0.03 mV below the
higher rail, so the bench marks its droop figures as printed.

59 Node current early in a slow vdd18 ramp
==========================================

This item is open. At ff_hot, with vdd18 rising in 1 ms and vdd at 0 V, the
nodes draw up to 2.06 nA while vdd18 is between 0.05 V and 0.3 V (powerup
bench, case 1, schematic). The figure is 0.54 nA at tt and 0.39 nA at
ss_cold. Below about 0.3 V of vmax every gate on vmax is in subthreshold.
The decoder's onb outputs then sit at 0.75 of vmax and its on outputs at
0.3 of vmax, so the channels at vdd18 leak into the bus and on into the nodes
at 0 V. vmax itself is within 10 mV of vdd18 there.

Two trials on copies of the netlist did not help. An NMOS pull-down on
mux_en_out gated by hold lowered mux_en at 0.17 V of vmax from 0.078 V to
0.050 V but left the peak at 1.84 nA. A decoder enable PMOS ten times wider
gave 1.84 nA as well. The fix probably belongs in the decoder and mux, for
example channel gates that are held off when vmax is low, so it is left for
the decoder.

The bench's first window ends at the release of rst_n, and ngspice's maximum
picks up part of the release transient there. That sets 0.65 nA of case 1
at tt, against 0.54 nA inside the window.
