==============================
Telvane mux and decoder
==============================

The mux joins one of the eight internal nodes to the buffer input (bus)
through a transmission gate, and the decoder drives the gates of the eight
channels from en and sel2 to sel0. The decoder is static CMOS. Each channel
has a 4-input NAND of en and the three select literals, whose output is onb_i,
followed by an inverter, whose output is on_i. With en low every NAND output is
high, so every channel is open. Each mux channel is four nfet_01v8_lvt with
their body on vss in parallel with two pfet_01v8_lvt in an n-well of the
channel's own. A well switch ties that well to the bus while the channel is
closed and to vdd while it is open.
Every device is a separate instance with junction areas and perimeters taken
from its width. All figures below are from the schematic.

1 Ports
=======

The decoder has the ports below, in netlist order.

================  =========  ===============================================
Port              Direction  Description
================  =========  ===============================================
vdd, vss          supply     core rail and ground
en                in         mux enable, active high
sel2, sel1, sel0  in         channel select, sel2 is the most significant
on0 .. on7        out        NMOS gate drive, high closes channel i
onb0 .. onb7      out        PMOS gate drive, low closes channel i
================  =========  ===============================================

The mux has the ports below, in netlist order.

================  =========  ===============================================
Port              Direction  Description
================  =========  ===============================================
vdd, vss          supply     n-well and substrate bias
bus               analog     common side of the channels, to the buffer input
node0 .. node7    analog     internal nodes, one per channel
on0 .. on7        in         NMOS gates, from the decoder
onb0 .. onb7      in         PMOS gates, from the decoder
================  =========  ===============================================

2 Sizing
========

The devices of one channel are listed below. The decoder uses minimum-size
nfet_01v8 and pfet_01v8 (0.42/0.15 um) throughout, because its outputs need
only settle within the two-cycle mux_en gap of the control logic.

============  ==============  =========  =====  ===================================
Device        Type            W/L (um)   Count  Reason
============  ==============  =========  =====  ===================================
xn{i}a .. d   nfet_01v8_lvt   7 / 2      4      carries the range up to 0.65 V at
                                                ss_cold, where the PMOS is weakest
xp{i}a, b     pfet_01v8_lvt   7 / 6      2      top of the range, sized by its
                                                off-state leakage at ff_hot
xw{i}n        nfet_01v8       0.42/0.5   1      well to bus, lower half
xw{i}p        pfet_01v8       0.42/0.5   1      well to bus, upper half, in the
                                                channel's well
xw{i}h        pfet_01v8       0.42/0.5   1      well to vdd while open, in a
                                                vdd well
============  ==============  =========  =====  ===================================

The architecture sets two sizing targets for a channel (Telvane
architecture, section 4.6). The on-resistance must stay at or below
80 kOhm from 0.1 V to VDD - 0.1 V at every corner, and the current drawn from
a deselected node must stay at or below the specification's 1 nA at ff_hot,
with 0.5 nA as the target. The leakage case that sets the size has the
deselected node at VDD. The PMOS source is then at its gate voltage
(Vsg = 0), whatever the bus voltage is, and pfet_01v8_lvt leaks heavily
there at short length. Single-device operating points at ff_hot (W = 7 um,
drain at VDD, source at 0.1 V, schematic) give 560 nA for L = 0.35 um,
9.2 nA for 0.7 um and 0.27 nA for 6 um, so the leakage falls much faster than
1/L. The PMOS length is therefore 6 um and its width is kept small. The NMOS
leaks at most 42 pA per 7/2 device in the same runs. It is made wide so that
it carries the channel as far up the range as it can, and the PMOS has to take
over only above about 0.65 V at ss_cold. This is why the NMOS is twice the
PMOS width and not a third of it, as the architecture first proposed.

With the well on vdd the two targets cannot be met together. At 0.70 V at
ss_cold the PMOS carries 80 % of the channel current. In single-device
sweeps at W = 7 um, the product of the PMOS leakage at Vsg = 0 at ff_hot and
its on-resistance at 0.70 V at ss_cold is 0.12 mV or more for every length
from 0.35 um to 8 um, single or in series pairs. A channel of 80 kOhm would
need 0.08 mV for 1 nA and 0.04 mV for 0.5 nA. Combining the same sweeps for
up to 24 NMOS and 12 PMOS per channel, the lowest peak at exactly 1 nA is
120 kOhm, at 840 um2 of gate per channel. The design points below were run
through the leak bench at ff_hot and the mux_ron bench at ss_cold with the
cell changed to the sizes shown.

=========================================  ==========================  ================
Channel                                    Ron peak at ss_cold         Leakage, ff_hot
=========================================  ==========================  ================
N 1/0.35, P 3/0.35 (first cut)             125 kOhm at 0.53 V          438 nA
N 13 x 7/2, P 3 x 7/4                      78.7 kOhm at 0.70 V         2.05 nA
N 4 x 7/2, P 2 x 7/6, well on vdd          203 kOhm at 0.69 V          0.71 nA
N 4 x 7/2, P 2 x 7/6, well switched        76.4 kOhm at 0.67 V         0.71 nA
(this design)
=========================================  ==========================  ================

Larger channels with the well on vdd lower the peak only slowly (about
177 kOhm at twice the area for about the same leakage). The peak sits where
the PMOS carries the channel and its source is 0.4 to 0.5 V below its well,
so body effect raises its threshold by about 0.1 V. The well switch removes
that while the channel is closed, and the peak falls to 76.4 kOhm at ss_cold.
An open channel still has its well on vdd, so the leakage is unchanged
(0.712 nA at ff_hot). The well capacitance of a closed channel loads the bus,
and the settle bench includes it.

Three changes were tried against the resistance target, and the last is
the design. The fallback of the architecture, two gates in series with a
floating midpoint, was tried for the PMOS and does not help. It lowers the leakage of a
gate of one length, but one gate of twice the length lowers it more, at about
the same on-resistance. In the single-device runs above, two 7/0.35 devices in
series leak 88 nA against 9.2 nA for one 7/0.7, and two 7/3 devices leak
0.31 nA against 0.27 nA for one 7/6. The second change widened the channel
with the well on vdd (N 13 x 7/2, P 3 x 7/4), which met 80 kOhm but leaked
2.05 nA. The third change switched each channel's PMOS well to the bus while
the channel is closed, as described above, and meets both.

3 Results
=========

The table below gives the recorded results. Each comes from the named bench
run by signoff on the schematic at the named corner. The leak bench holds
channel 5 closed with the bus loaded by a 1 pF MIM capacitor, drives every
node through 10 kOhm and reports the worst current of the seven deselected
node sources over six cases: selected node at 0.1 V or 0 V with the others at
VDD, selected node at VDD - 0.1 V or VDD with the others at 0 V, and the two
cases with all levels 0.1 V from the rails. The mux_ron bench forces +20 nA
and then -20 nA into the bus and sweeps the input from 0.1 V to VDD - 0.1 V in
10 mV steps.

============================  =======  ==============  =========  ==========
Figure                        Corner   Value           Bench      View
============================  =======  ==============  =========  ==========
Ron peak (ron_max_kohm)       tt       26.9 kOhm       mux_ron    schematic
Ron peak position             tt       0.75 V          mux_ron    schematic
Ron peak (ron_max_kohm)       ss_cold  76.4 kOhm       mux_ron    schematic
Ron peak position             ss_cold  0.67 V          mux_ron    schematic
Ron peak (ron_max_kohm)       ff_hot   14.5 kOhm       mux_ron    schematic
Ron peak position             ff_hot   0.90 V          mux_ron    schematic
leakage (ileak_max_na)        tt       0.017 nA        leak       schematic
leakage (ileak_max_na)        ss_cold  0.005 nA        leak       schematic
leakage (ileak_max_na)        ff_hot   0.71 nA         leak       schematic
============================  =======  ==============  =========  ==========

The cases of the leak bench at ff_hot are listed below. The rail cases are
the worst because the PMOS sees Vsg = 0 there, and with the bus at a rail the
NMOS sees Vgs = 0 as well.

================  ================  ===============
Selected (bus)    Deselected        Worst node, nA
================  ================  ===============
0.1 V             VDD               0.56
VDD - 0.1 V       0 V               0.18
0 V               VDD               0.71
VDD               0 V               0.71
0.1 V             VDD - 0.1 V       0.038
VDD - 0.1 V       0.1 V             0.030
================  ================  ===============

The runs below were made once, outside CI, from the decks that signoff wrote
for ff_hot (leak) and ss_cold (mux_ron), with the FET parameter set, the
corner files, the temperature and the supply changed by hand. The resistor
and capacitor sets stayed those of the source deck. In the kit the
parameter set named fs makes the NMOS slow and the PMOS fast (the lvt PMOS
threshold moves by 0.155 V towards zero), and sf does the reverse.

===================================  ===================  =========  ==========
Condition                            Value                Bench      View
===================================  ===================  =========  ==========
fs (fast PMOS), 70 C, 1.32 V,        2.07 nA              leak       schematic
well switched
sf (slow PMOS), 0 C, 1.14 V,         80.5 kOhm at 0.72 V  mux_ron    schematic
well switched
fs (fast PMOS), 70 C, 1.32 V         2.07 nA              leak       schematic
sf (slow PMOS), 70 C, 1.32 V         0.21 nA              leak       schematic
ff, 70 C, 1.14 V                     0.70 nA              leak       schematic
sf (slow PMOS), 0 C, 1.14 V          205 kOhm at 0.73 V   mux_ron    schematic
fs (fast PMOS), 0 C, 1.14 V          42.1 kOhm at 0.66 V  mux_ron    schematic
ss, 70 C, 1.14 V                     53.1 kOhm at 0.71 V  mux_ron    schematic
ss, 0 C, 1.32 V                      52.4 kOhm at 0.82 V  mux_ron    schematic
===================================  ===================  =========  ==========

The first two rows were run on the present design, with the well switch.
The rows below them were run on the channel with its well on vdd. At the
fast-PMOS skew the leakage is 2.07 nA, above the 1 nA that the specification
sets at the fast corner. The highest on-resistance of all runs is at the
slow-PMOS skew, 0 C and 1.14 V, where the channel with the well switch gives
80.5 kOhm, just above the 80 kOhm target.

4 Design failures
=================

The first cut followed the architecture's first sizing (NMOS 1/0.35, PMOS
3/0.35). It leaked 438 nA at ff_hot, nearly all of it in the 3/0.35 PMOS at
Vsg = 0, because the pfet_01v8_lvt threshold falls steeply at short length.
The PMOS length was raised to 6 um, where a 7 um device leaks 0.27 nA.

The first cut also put the resistance peak at 0.53 V at ss_cold, below
mid-rail and not near 0.65 V as expected (Telvane design review, finding R7).
The narrow NMOS cut off before the PMOS turned on. With the wide NMOS the peak
moved to 0.69 V, where the PMOS carries most of the current.

No size met both the 80 kOhm target and the 1 nA limit with the PMOS well on
vdd, and the series stack of the fallback did not either, as shown in
section 2. Switching each channel's well to the bus while it is closed met
both at the three corners.

5 Open items
============

The Ron peak at the slow-PMOS skew, 0 C and 1.14 V is 80.5 kOhm, 0.6 %
above the 80 kOhm target. That skew is not a CI corner and is listed here.

The leakage at the fast-PMOS skew (2.07 nA at 70 C and 1.32 V) is above
1 nA. It is not a CI corner and is listed here as a miss.

The bus load in both benches is the 1 pF MIM capacitor that stands for the
buffer input.
