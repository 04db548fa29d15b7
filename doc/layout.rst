==========================
Telvane core layout
==========================

The input stage, the OTA and the trim DAC are drawn by one gdstk script,
tools/draw_core.py, with one function a block on shared device primitives.
`make layout` (and plain `make`) writes build/gds/CELL.gds for every block
the script knows. Each drawn block has its own configuration of kind
analog, which runs DRC in KLayout and Magic, LVS in netgen against the
block's schematic, extraction, and the block's row on the extracted netlist.

1 Drawing style
===============

Every MOSFET is drawn with vertical gates, one contact column in each source
and drain region, and a poly landing with its contact above the diffusion.
Each terminal rises in li to a channel of horizontal met1 tracks above its row
of devices, where each net has a fixed track. Vertical met2 buses beside the
rows pick the tracks up through via1. Rule values are taken from the kit's
KLayout and Magic decks. The primitives are listed below.

==============  ===========================================================
Function        Draws
==============  ===========================================================
mos             nfet_01v8, pfet_01v8 and their lvt variants, any finger
                count, with implant (and lvtn for the lvt variants). Given
                a body net, a tap column at the right end, which for a PMOS
                is an ntap with an n-well around device and tap
tap             ptap or ntap column with its implant, contacts and li
tap_ring        ptap ring with an li ring on top
resistor        res_high_po segment of a given w and l, vertical, with a
                contacted poly head at each end
resistor_array  resistor segments side by side under one rpm, psdm and npc
interleave      segment nets of series strings laid A B A B, with a dummy
                segment at each end
mim             cap_mim_m3_1 of a given w and l, with both plates landed
                on met2
channel         li risers, mcon and the met1 tracks of one row
bus, via1       vertical met2 bus and its via to a track
via2            via2 with its met2 landing
==============  ===========================================================

Two values differ from the minimum rules. Gates shorter than 0.5 um keep
their contact columns 0.2 um away, so the gate's own riser clears the source
and drain risers by the 0.19 um that mcon needs. Every poly landing sits
0.16 um above its diffusion, because a poly contact must stay 0.235 um from
p-diffusion (licon.9 with psdm.5a). A track holding a single riser is drawn
0.32 um long, so it meets the 0.083 um2 of met1.6.

A body tap sits 0.40 um from its device's diffusion. The n-well encloses the
p-diffusion and the ntap by 0.18 um and is at least 0.84 um tall. Two PMOS
devices that each draw their own well must keep the wells 1.27 um apart
(nwell.2a), so devices that share a body net are better drawn in one well.

1.1 Resistors and capacitors
----------------------------

A res_high_po segment is a straight poly body of width w and length l under
the poly resistor marker (66/13). The kit's poly contact is a 0.19 by 2.0 um
slot, which starts exactly at the end of the marker, so Magic extracts the
drawn body length as the model's l. Each head carries li over the whole
slot, as Magic expects, and its riser runs down from the bottom head and up
from the top head into a channel of met1 tracks. A string of segments is
joined head to head on those tracks. The links of one string never overlap
each other, so each string needs one track on each side of the array. A
string of an even segment count starts and ends at the bottom.

LVS merges the segments of a string into one resistor and drops a dummy
whose two heads and body share a net, so the schematic keeps one device a
resistor and no dummies. The extracted netlist keeps every segment, and the
kit's model adds a head resistance and 0.247 um of length to each device.
A string of N segments of w = 1 um is therefore about (N - 1) x 0.38 kOhm
above the schematic's single device. For R_ls (1230 um) in 12 segments, an
ngspice operating point of the two schematic netlists at tt gives
394.7 kOhm against 390.6 kOhm for one device, 1.1 % more.

The MIM's bottom plate (met3) leaves on a tab to the left, where via2 lands
it on met2. The top plate (met4) covers the capm with via3 and leaves on a
strap to the right, to a met3 island and a via2 landing. The capacitor can
lie over a resistor array, because the array uses only poly, li and met1.
The values below differ from the minimum rules.

============================================  =======  =======  ========
Value                                         Drawn    Minimum  Rule
============================================  =======  =======  ========
space between resistor segments (um)          0.48     0.21     poly.2
space between the head's contact slots (um)   0.52     0.35     licon.2b
via3 from the capm edge (um)                  0.40     0.14     capm.4
met3 bottom plate beyond the capm (um)        0.20     0.14     capm.3
top plate island from the capm (um)           1.50     1.34     capm.11
============================================  =======  =======  ========

The segment space and the slot space are those of Magic's own res_high_po
generator. Magic's rule capm.11 (1.34 um from the capm) is wider than the
KLayout deck's 0.5 um, and the island also keeps the 1.2 um of capm.2b from
the bottom plate.

2 Trim DAC
==========

2.1 Unit array
--------------

The 104 reference units, the mid-code unit and the 63 binary units are
nfet_01v8 of W/L = 2/10 um, in 12 columns and 14 rows at a pitch of
11.53 um by 6.35 um. A ring of 56 dummy units surrounds them, with gate,
source and drain on vss, so LVS drops them as shorted devices and the
schematic needs none. Each row has nine tracks (vss, dacref, ufix, u0 to u5).

The placement is point-symmetric about the centre of the array, so every
binary group and the reference have their centroid exactly there. Pairs of
positions are handed out from the centre outwards to the group that lags its
share most, so each group spreads over the whole radius. The two single
units (u0 and ufix) share the innermost pair. The map below shows the
placement with the top row first ("." is a reference unit, "F" the mid-code
unit, a digit the bit of a binary unit).

::

    . . 2 . . . 4 . 5 . . .
    5 . 4 . . . . 5 5 . . .
    4 5 . 5 4 . . . . . . .
    . . 4 . . . . 5 1 . 5 5
    3 . 5 5 . . 4 2 . . . .
    5 5 . . 5 . 5 . 5 . . .
    . . 3 4 3 . F . . . 3 4
    4 3 . . . 0 . 3 4 3 . .
    . . . 5 . 5 . 5 . . 5 5
    . . . . 2 4 . . 5 5 . 3
    5 5 . 1 5 . . . . 4 . .
    . . . . . . . 4 5 . 5 4
    . . . 5 5 . . . . 4 . 5
    . . . 5 . 4 . . . 2 . .

A ptap ring surrounds the array, and a ptap column runs between every two
unit columns, so no unit lies more than 15 um from a substrate tie (rule
LU.2). Every row's vss track meets each column and the ring through mcon.

2.2 Switches and inverters
--------------------------

The switches lie in one row below the array, beside the buses, in seven
slices: the mid-code switch, then bits 0 to 5. A bit slice holds a ptap, the
two switches of the bit as one two-finger device that shares the unit node,
the inverter NMOS, and the inverter PMOS with an ntap in its own n-well. The
row has thirteen tracks, and every bit's trim and trimb share two of them,
because they stay inside their own slice.

2.3 Ports
---------

Every port is labelled on metal in the top cell, as listed below.

==============  =====  ==============================================
Port            Layer  Place
==============  =====  ==============================================
vdd, vss        met2   foot of the bus at the right edge
dna, dnb        met2   foot of the bus at the right edge
dacref          met2   foot of the bus at the right edge
trim5 .. trim0  met1   the bit's trim track in the switch row
==============  =====  ==============================================

3 Results
=========

The figures below come from `signoff run signoff/telvane_trimdac.toml`
(area, checks and the trim step at tt) and from `signoff sim
signoff/telvane_trimdac.toml dac --corner CORNER` for the other corners. The
trim step is the worst of 10 mismatch samples unless marked nominal. The
locked row takes its samples at tt only, so the ss_cold and ff_hot figures
are not judged by the whole run. The first rows were run with the first-cut
input stage, the last with the repaired one.

==============================  =========  =========  =========  ===========
Figure                          tt         ss_cold    ff_hot     Netlist
==============================  =========  =========  =========  ===========
Area, 170.4 x 109.3 um          18626 um2                        layout
DRC errors, KLayout and Magic   0                                layout
LVS, devices and ports          193, 11                          layout
Wiring capacitance              1246 fF                          extracted
First-cut input stage:
Trim step, nominal (mV)         0.282      0.489      0.297      extracted
Trim step, 10 samples (mV)      0.378      0.789      0.382      extracted
Trim step, 10 samples (mV)      0.333      0.659      0.336      schematic
LSB, nominal (mV)               0.280      0.457      0.295      extracted
Repaired input stage:
Trim step, 10 samples (mV)                 0.313      0.383      extracted
Trim step, 10 samples (mV)      0.324      0.326      0.354      schematic
==============================  =========  =========  =========  ===========

The nominal figures of the extracted and the schematic netlists agreed to
five digits at every corner. The samples differ because the mismatch draws
fall on other devices once the extracted netlist has renumbered them. With
the first-cut input stage the trim step missed the specification's 0.5 mV at
ss_cold on both netlists (design notes, section 12). The repaired input stage
passes the whole differential input to the PMOS pair, and the step is met at
every corner. The schematic figures of the repaired design come from the
spec run of signoff/telvane.toml (tt) and from `signoff sim
signoff/telvane.toml dac --corner CORNER`.

The layout is shown below (`make layout-picture`).

.. image:: img/layout_trimdac.png

4 Planted fault
===============

tests/faults/dac_contact_left_out.patch stops the contact loop of every
source and drain column one contact short. The 0.42 um switches and inverter
NMOS then have their sources and drains open, and the fault run of
signoff/telvane_trimdac.toml shows LVS catching it.

5 OTA
=====

The OTA holds the 53 MOSFETs and three MIMs of its schematic in five rows of
devices, with 21 met2 buses to their left. C_out covers the rows, and the
two boost MIMs stand above them. The schematic wraps telvane_ota_core, whose
boost outputs and cascode gates are separate ports for the boost bench. LVS
flattens the wrapper, so the layout is one flat cell telvane_ota. The extracted netlist
names the core's inner nets xcore_NET (xcore_ya, for example), while bpg and
bng, which the wrapper joins, keep their names.

5.1 Placement
-------------

Each row is made of segments of one polarity, 2.0 um apart, so that two
wells of different segments stay 1.64 um apart (nwell.2a). Inside a segment
the islands lie 0.27 um apart and share one implant box. A tap column sits
at both ends of every segment and between every two bias units, so no
diffusion lies more than 15 um from its tap (LU.2, LU.3). The rows are
listed below from the bottom.

===  =====================================  ==================================
Row  Devices                                Matching
===  =====================================  ==================================
1    NMOS bias units 2/8: bleed MBN1 to     dummy unit at each end, a ptap
     MBN3, boost tail MBT1, the PMOS hold   column between every two units
     reference's copy mirror MSH2, MSH1,
     MSX2 and MSX1
2    PMOS bias units 2/8: bleed MBP1 to     as row 1, each unit above its
     MBP3, boost tails MBU1 and MBU2, the   NMOS counterpart
     NMOS hold reference's mirror MSY2,
     MSY1, MSY4 and MSY3
3    boost amplifiers: MBA1 and MBA2,       each input pair and each load
     MBK1 and MBK2, MBK4 and MBK3, MNX,     pair on one island with a common
     MNY; MBB1 and MBB2, MBL1 and MBL2,     source, dummy at each end
     MBM1 and MBM2, MPX, MPH
4    output branch: MNO1, MNA, MNO2,        summing diode second among its
     MNO3 and MNC1 to MNC3; MPO1, MPA,      three output devices, dummy at
     MPO2, MPO3 and MPC1 to MPC3            each end; cascodes as one island
                                            of three gates
5    pair loads: MNB and MNBC, MNAC;        each mirror on one island with a
     MPB and MPBC, MPAC                     common source, dummy at each end
===  =====================================  ==================================

The two bleeds are of opposite polarity, so they cannot be interdigitated
with each other. Their units lie in rows 1 and 2 at the same x positions,
each among the other units of its own bias line. The 24/6 NMOS mirror of
row 5 has a tap column on each side and its dummies outside them. The first
16/8 mirror needed that, because with the dummies beside it the middle of
the island would lie 17.5 um from the nearest tap (LU.2). MPAC stands in its own n-well on ya, 2.0 um from the vdd
well of MPB and MPBC.

The tracks of each row put out between vss and vdd, bng below vss, and bpg
above vdd with an empty track above it. The bng bus has an empty pitch
beside it and bpg a supply bus, and the out bus runs between vdd and vss.
The cascode gates are high-impedance nodes of the boost loops, and design
note 22 gives the settling that the first order cost.

C_out (87 x 87 um, out on the top plate) lies over the rows, whose wiring
stays on li, met1 and met2, so its vss bottom plate shields them from the
out plate. The boost MIM (8 x 8 um, bpg on the top plate) stands above the
rows, 3.5 um from C_out, which keeps Magic's capm.11 of 1.34 um from each
capacitor to the other's met3. The tab of each bottom plate lands straight
on its bus (vss for C_out, vdd for the boost MIM). The boost MIM's top plate
reaches the bpg bus on a met1 strap above the rows. The NMOS boost MIM
(16 x 16 um, bng on the top plate) stands 3.5 um above the boost MIM, its
bottom plate's tab on the vss bus and its top plate on a met1 strap to the
bng bus. C_out's top plate drops
on met2 right of the rows to a met1 strap below them, which crosses the
buses to the out bus.

5.2 Ports
---------

Every port is labelled on met2 in the top cell, at the foot of its bus on
the bottom edge, left of the rows, as listed below.

==============  =====  ==============================================
Port            Layer  Place
==============  =====  ==============================================
vss             met2   foot of the bus nearest the rows
vdd, out        met2   foot of the second and third bus from the rows
dpa, dpb        met2   foot of the bus
dna, dnb        met2   foot of the bus
pb, nb          met2   foot of the bus
==============  =====  ==============================================

5.3 Results
-----------

The figures below come from `signoff run signoff/telvane_ota.toml` (area,
checks, wiring capacitance and the settling row at every corner on the
extracted netlist) and from `signoff sim signoff/telvane_ota.toml settle
--corner CORNER --samples 0 --schematic` for the schematic. The row has no
mismatch samples, so both are nominal. The other blocks are schematics in
both runs.

==============================  =========  =========  =========  ===========
Figure                          tt         ss_cold    ff_hot     Netlist
==============================  =========  =========  =========  ===========
Area, 102.4 x 102.1 um          10452 um2                        layout
DRC errors, KLayout and Magic   0                                layout
LVS, devices and ports          47, 9                            layout
Wiring capacitance              1327 fF                          extracted
Settling, 400 mV steps (us)     6.84       6.94       6.90       extracted
Settling, 400 mV steps (us)     6.80       6.92       6.85       schematic
==============================  =========  =========  =========  ===========

The wiring capacitance was extracted before the boost amplifier of design
note 37 and has not been measured again. Of it, 675 fF lie between out and
vss at C_out itself.
With C_out beside the rows instead of over them the layout took 18506 um2,
1276 fF and 5.70 us at ff_hot, with the other figures unchanged. The
settling row (at most 10 us) is met at every corner on the extracted
netlist. The worst step at each corner is the rising step from 0.7 V to
VDD - 0.1 V.

The layout is shown below (`make layout-picture`).

.. image:: img/layout_ota.png

6 Input stage
=============

The input stage holds the 87 devices of its schematic in nine rows: four
rows of res_high_po arrays at the bottom and five rows of MOSFETs above
them. The 43 met2 buses run left of the rows, and the two bypass MIMs
(34 x 34 um) lie over R_ls+ and R_ls-. The layout is one flat cell
telvane_input. In the schematic the devices sit in telvane_input_core under
a thin telvane_input wrapper, as the OTA's do, so that the input and fade
benches can reach them by name. signoff flattens the schematic before LVS.

6.1 Placement
-------------

Every resistor is cut into segments of w = 1 um and about 41 um of body,
with the segment count rounded from the schematic's length, so the head
resistance that extraction adds to each segment is the same fraction of every
resistor. The shift slope, the clamp and the VDD taps are ratios of these
resistors, so they keep their schematic values. Strings that must match are
interleaved by the interleave primitive, with a dummy segment on vss at each
end of every array. The rows are listed below from the bottom.

===  =====================================  ==================================
Row  Devices                                Matching
===  =====================================  ==================================
1    R_ls+ and R_ls- (XRLP1, XRLP2, XRLN1,  two strings of 30 segments laid
     XRLN2), 615 um halves with tp and tn   A B A B under both MIMs;
     after the 15th segment; RSP, RDG,      degeneration of sinks and master
     RRM, RSN                               interleaved, 9 segments each
2    RR1, RG, RR2; RSW                      the two replicas with R_gen
                                            between them, 30 segments each
3    RDA, RDB1, RDB2                        one array each, 29, 25 and 40
                                            segments
4    RDC, RDD; RRP, RDR, RRN                37 and 50 segments; return
                                            degeneration interleaved
5    sinks MSP, MDG, MRM, MSN (two 12/8     each device on its own island
     fingers each); NMOS tail MNT1 to       between tap columns, dummy at
     MNT4, diode MDT1 to MDT4 and MXD as    each end; tail fingers in pairs
     10/1 finger pairs                      A B A B A B A B C B A B A B A B A
6    return sources MRP, MDR, MRN (two      master between its copies, dummy
     24/8 fingers each), MEN (eight 10/1    at each end
     fingers); followers MF1, MF2, MFG
7    shunts and copies MS1, MC1A, MC1B,     dummy at each end of the shunts
     MS2, MC2, MSG, MCGA, MCGB (8/4); bias
     units MB1, MB2, MBG, MSWS, MFT1,
     MFT2, MAT; fade and assist pairs
     MFA, MFB, MAA, MAB; MNFD and MNFS
8    first halves of the NMOS pair (6/7)    cross-quads with row 9
     and of the PMOS pair with the switch
     MX1, MX2 (13/2 fingers on sp);
     generator mirrors MPO1, MPR, MPO2,
     MPFC, MPFD, MPFS, MPAD, MPAS (4/4)
     and MSWR
9    second halves of both pairs; PMOS      tail units in finger pairs with
     tail MPT1 to MPT8 and MPD (2/8)        MPD in the middle
===  =====================================  ==================================

Each pair is a cross-quad over rows 8 and 9. Both halves open their row,
so the two halves of every pair device lie at the same x. The PMOS island
holds, from left to right, two switch fingers, two fingers of one pair
device, two of the other and two switch fingers, all on sp, and row 9
swaps the two pair devices. The followers' n-wells are on their own
sources, so each stands in its own well with its own ntap, 2.0 um from its
neighbours.

The pair rows lie at the top, and the ports of the folding nodes (dpa, dpb,
dna, dnb) are at the head of their buses, so these buses stay short. In
every channel each folding-node track lies between two quiet tracks (a
supply or a bias net), away from the other folding nodes and the inputs. With
the pair rows in the middle and every port at the foot, each folding node
carried 53 to 73 fF of wiring, and the loop lost 4.9 degrees of margin at
ss_cold (design note 35).

The PMOS gates gp and gn sit behind R_ls (400 kOhm) and are the
highest-impedance nodes of the block. The gp bus runs nearest the rows with
the vss bus beside it, and the gn bus runs outermost with the vdd bus beside
it. In every row's channel gp and gn take the lowest tracks, with the
supply between them and an empty track above. Each MIM has its top plate
(met4) on the input side of its resistor (inp, inn) and its bottom plate
(met3) on the gate (gp, gn). The four plates reach their buses on met1
straps that cross the resistor bodies of row 1, where the array has no met1.
The second MIM sits 3 um lower than the first, so the straps of the two
MIMs lie 2.4 um apart.

6.2 Ports
---------

Every port is labelled on met2 in the top cell, at one end of its bus, as
listed below.

==============  =====  ==============================================
Port            Layer  Place
==============  =====  ==============================================
vdd             met2   foot of the second bus from the left
vss             met2   foot of the second bus from the rows
inp, inn        met2   foot of the bus
dpa, dpb        met2   head of the bus, top edge
dna, dnb        met2   head of the bus, top edge
pb, nb, dacref  met2   head of the bus, top edge
==============  =====  ==============================================

6.3 Results
-----------

The figures below come from `signoff run signoff/telvane_input.toml`
(area, checks, wiring capacitance and the phase margin at every corner on
the extracted netlist) and from `signoff sim signoff/telvane_input.toml loop
--corner CORNER --samples 0 --schematic` for the schematic. The row has no
mismatch samples, so both are nominal. The other blocks are schematics in
both runs. The margin with the probe lifted (2 pF) is printed by the same
bench and judged in the whole macro's configuration, not here.

================================  =========  =========  =========  ===========
Figure                            tt         ss_cold    ff_hot     Netlist
================================  =========  =========  =========  ===========
Area, 205.3 x 332.8 um            68324 um2                        layout
DRC errors, KLayout and Magic     0                                layout
LVS, devices and ports            87, 11                           layout
Wiring capacitance                3275 fF                          extracted
Phase margin, 20 pF (deg)         75.4       73.4       74.9       extracted
Phase margin, 20 pF (deg)         76.9       75.2       76.4       schematic
Worst common mode, 20 pF (V)      0.80       0.75       0.95       extracted
Phase margin, 2 pF (deg)          64.0       60.2       63.0       extracted
Phase margin, 2 pF (deg)          65.4       62.6       64.0       schematic
================================  =========  =========  =========  ===========

Of the wiring capacitance, 527 fF lie between vdd and vss, and 101 fF
(gp to inp) and 105 fF (gn to inn) lie in parallel with the bypass MIMs.
Less than 2 fF lie between each gate and the other input. The row (at
least 60 degrees) is met at every corner on the extracted netlist, which
loses 1.5 to 1.8 degrees against the schematic, mostly on the folding nodes
(design note 35).

The layout is shown below (`make layout-picture`).

.. image:: img/layout_input.png
