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

This item is open. In the power-up bench, nodes 0 to 3 follow vdd18 and nodes
4 to 7 sit at 0 V, and every request is low. Three effects exceed 1 nA.

With vdd18 up first and vdd rising in 1 ms, each kit level shifter whose
latch came up high fights its own pull-down while vdd passes 0.6 to 0.75 V.
The six shifters in the bench pull vmax from 1.78 V to 1.41 V, and every open
channel's PMOS then has about 0.39 V of Vsg, so 178 nA flows from the nodes at
vdd18 through the bus into the nodes at 0 V (tt; 42.9 nA at ss_cold). The full
macro carries thirteen shifters. A shifter whose latch current is limited by
long PMOS devices, which its 100 ns delay allows, or a stronger well switch
are the candidate fixes.

With vdd first and vdd18 rising in 1 ms, neither well-switch device is on near
the crossing of the rails, and vmax falls up to 0.16 V behind vdd18. A node at
vdd18 then draws 1.04 nA at tt. At ff_hot the same case gives 26.6 nA and
lifts a channel gate to 0.156 V.

The release of rst_n and each 1 us ramp couple tens of nanoamps into the nodes
through the channels' junctions and gate overlaps for a few microseconds. The
bench leaves 20 us after each of them out of the node figure. Even so, a 1 us
ramp with vdd18 first gives 1.10 nA at tt and 1.61 nA at ff_hot.
