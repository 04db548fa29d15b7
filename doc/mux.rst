==============================
Telvane mux and decoder
==============================

The mux joins one of the eight internal nodes to the buffer input (bus) through
a transmission gate, and the decoder drives the gates of the eight channels
from en and sel2 to sel0. Both sit on vmax, the higher of vdd and vdd18 from
the well switch of telvane_supply, so a channel blocks a node anywhere from 0 V
to VDD18 in either range (Telvane architecture, section 9.2) once vmax has
settled. For a few microseconds after a supply switch closes (en rising, a
change of range), vmax sits below vdd18, and a deselected node near VDD18 can
then supply far more than the 1 nA of deselected_leakage, which is a static
figure. The decoder is static CMOS, and its inputs arrive at the vmax level
from level shifters. Each channel has a 4-input NAND of en and the three select
literals, whose output is onb_i, followed by an inverter, whose output is on_i.
With en low every NAND output is high, so every channel is open. Each mux
channel is four nfet_01v8_lvt with their body on vss in parallel with two
pfet_01v8_lvt in an n-well of the channel's own. A well switch ties that well
to the bus while the channel is closed and to vmax while it is open. An open
channel therefore has its PMOS gate and well both on vmax, so a deselected node
at VDD18 sees no forward junction, and its PMOS Vsg is only the shortfall of
vmax below VDD18. Every device is a separate instance with junction areas and
perimeters taken from its width. All figures below are from the schematic.

1 Ports
=======

The decoder has the ports below, in netlist order.

================  =========  ===============================================
Port              Direction  Description
================  =========  ===============================================
vmax, vss         supply     higher of vdd and vdd18, and ground
en                in         mux enable, active high, vmax level
sel2, sel1, sel0  in         channel select, sel2 is the most significant,
                             vmax level
on0 .. on7        out        NMOS gate drive, high closes channel i
onb0 .. onb7      out        PMOS gate drive, low closes channel i
================  =========  ===============================================

The mux has the ports below, in netlist order.

================  =========  ===============================================
Port              Direction  Description
================  =========  ===============================================
vmax, vss         supply     open channels' n-wells, and substrate
bus               analog     common side of the channels, to the buffer input
node0 .. node7    analog     internal nodes, one per channel
on0 .. on7        in         NMOS gates, from the decoder
onb0 .. onb7      in         PMOS gates, from the decoder
================  =========  ===============================================

2 Sizing
========

The devices of one channel are listed below. The decoder uses minimum-width
devices, because its outputs need only settle within the two-cycle mux_en
gap of the control logic. Its nfet_01v8 are 0.42/0.15 um and its pfet_01v8
0.42/0.35 um. At 0.15 um an off pfet_01v8 with 1.89 V across it leaks 1.8 nA
at ff_hot, and the 13 off PMOS of the decoder drew 23.5 nA from vmax, which
the well switch must carry with a few millivolts of drop. At 0.35 um one
leaks 4.5 pA, and the decoder and mux together draw 0.2 nA from vmax at
ff_hot. The slowest gate drive, on5 rising at ss_cold with vmax at 1.14 V,
reaches 90 % of vmax 77 ns after en (schematic transient).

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
xw{i}h        pfet_01v8       0.42/0.5   1      well to vmax while open, in a
                                                vmax well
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
An open channel keeps its well on the upper rail, so the leakage was
unchanged (0.712 nA at ff_hot before the second range). The well capacitance of a closed channel loads the bus,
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

The tables below give the recorded results of the second range. Each comes
from the named bench run by signoff on the schematic
(`signoff sim signoff/telvane.toml BENCH --corner CORNER --at NAME=VALUE`).
In both benches vmax comes from the well switch of telvane_supply, and the
decoder's inputs from level shifters. The leak bench holds channel 5 closed
with the bus loaded by a 1 pF MIM capacitor, drives every node through
10 kOhm and reports the worst current of the seven deselected node sources
over six cases: selected node at 0.1 V or 0 V with the others at the higher
rail (top), selected node at the range's rail less 0.1 V or at that rail
with the others at 0 V, and the two cases with every level 0.1 V inside. It
also carries the whole static load of vmax (the supply block, the 13 level
shifters, the decoder, the mux and the pad) and prints the shortfall of vmax
below the higher rail. The mux_ron bench forces +20 nA and then -20 nA into
the bus and sweeps the input from 0.1 V to the range's rail less 0.1 V in
10 mV steps. Its default has vdd18 at 0 V, where vmax follows vdd and the
gate drive is lowest.

The leakage results are listed below, in nA, with vmax - vdd18 in mV.

=======  ===========  ===========  ==============  =================
Corner   Range 0      Range 1      vdd18 at 0 V    vmax - vdd18
=======  ===========  ===========  ==============  =================
tt       0.0207       0.0207       0.0169          -0.021
ss_cold  0.0076       0.0076       0.0052          -0.041
ff_hot   0.770        0.770        0.713           -0.764
=======  ===========  ===========  ==============  =================

The worst case at ff_hot is a deselected node at 1.89 V with the bus at
0 V. The open PMOS then has Vsg of +0.76 mV and its drain junction 0.76 mV
forward, which is the shortfall of vmax, and the 0.85 nA target of the
second range is met. The on-resistance results are listed below.

=======  =============================  =============================
Corner   vdd18 at 0 V (ron_max_kohm)    vdd18 present, range 0
=======  =============================  =============================
tt       26.9 kOhm at 0.75 V            2.73 kOhm at 1.10 V
ss_cold  76.4 kOhm at 0.67 V            4.93 kOhm at 1.04 V
ff_hot   14.5 kOhm at 0.90 V            2.91 kOhm at 1.22 V
=======  =============================  =============================

In range 1 at ss_cold the peak is 9.61 kOhm at 1.15 V. The pad was checked
at ff_hot in a single operating point with vmax and vbuf at 1.89 V and the
OTA output from 0 V to 1.89 V. The upper primary clamp then draws at most
7.5 pA from vmax, the secondary clamps 2.7 pA from vbuf, and no terminal
of the pad sees more than 1.89 V, so nothing else in the pad changes.

The tables below were recorded in range 0 before the second range, with
the decoder and mux on vdd.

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
