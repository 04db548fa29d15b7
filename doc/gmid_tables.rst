=========================
Telvane device tables
=========================

Telvane is sized from gm/ID tables of the four kit MOSFETs that it uses
(nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt). Their values replace
the estimates of the headroom budget in the Telvane architecture (section 4.2,
Headroom). Every figure here is a schematic-level device figure from
tools/gmid_tables.py, run by ``make tables``, at the corner named in its
column. No figure comes from an extracted layout or from the model.

1 Tables
========

Each table is one DC sweep of a single device (W = 5 um, one finger, junction
areas and perimeters from W) at one length and one corner. Vgs is swept from
-0.3 V to VDD in 5 mV steps with Vds = VDD/2 and the body on the source rail,
so an NMOS has its source and body at 0 and a PMOS has both at vdd. The
lengths are 0.35, 0.5, 1, 2, 4 and 8 um. The corners are those of the
specification's limits, with the FET, resistor and capacitor parameter sets
of each corner loaded.

The script writes one CSV file per device, length and corner under
build/tables/ (for example pfet_01v8_lvt_L2_ss_cold.csv). The tables are
regenerated and never committed. Each file has the columns below, one row per
sweep point from the gm/ID peak upwards.

=========  ======  ====================================================
Column     Unit    Content
=========  ======  ====================================================
ic                 inversion coefficient ID/I_spec
gm_id      1/V     transconductance efficiency
id_w       A/um    drain current density
gds_id     1/V     inverse Early voltage
vgs        V       gate-source voltage magnitude
cgg        F       gate capacitance, intrinsic plus gate overlaps
ft         Hz      gm / (2 pi Cgg)
=========  ======  ====================================================

The inversion coefficient follows the EKV relation, in which gm n UT/ID
equals 2/(1 + sqrt(1 + 4 IC)). I_spec is taken as the drain current at which
gm/ID has fallen to 0.618 of its weak-inversion peak, which is IC = 1. Cgg is
the sum of the model's cgg, cgso and cgdo, because cgg alone omits the
overlaps. That sum matched the AC gate current of a 5/1 um nfet_01v8_lvt at
tt. The sweep starts below 0 V because pfet_01v8_lvt at ff_hot still conducts
at Vsg = 0, and its gm/ID peak lies at negative Vsg. The kit's nfet_01v8 model
has a slightly negative DIBL coefficient (Eta0) at L = 1 um at ss_cold and at
L = 2 um at ff_hot. ngspice reports it as a warning, and the tables keep the
model as it is.

Figures 1 and 2 show the two lvt devices at tt. The same plots for every
device and corner are written to build/tables/.

.. figure:: img/gmid_lvt_tt.png

   Figure 1. gm/ID against ID/W, nfet_01v8_lvt and pfet_01v8_lvt at tt.

.. figure:: img/gmid_ft_lvt_tt.png

   Figure 2. fT against gm/ID, nfet_01v8_lvt and pfet_01v8_lvt at tt.

2 Case devices
==============

The headroom figures come from operating points of the planned devices at
their own sizes and currents, solved in the same ngspice run as the tables.
Each pair device is driven as a source follower by an ideal 2 uA source, so
its source voltage, and with it the body effect, is solved rather than
assumed. Each load is a diode-connected device fed by an ideal current. The
devices are listed below. The load sizes were chosen from the tt tables to
land near the gm/ID given.

==========================  ==============  =========  =========  ================
Role                        Device          W/L (um)   Current    gm/ID at tt (1/V)
==========================  ==============  =========  =========  ================
PMOS pair, as planned       pfet_01v8_lvt   60/2       2 uA       17.3
PMOS pair, weak inversion   pfet_01v8_lvt   240/1      2 uA       19.6
NMOS pair                   nfet_01v8       20/1       2 uA       23.0
PMOS-pair load A            nfet_01v8_lvt   1.3/2      2 uA       11.3
PMOS-pair load B            nfet_01v8_lvt   8/2        2 uA       20.0
NMOS-pair load A            pfet_01v8_lvt   11/2       2 uA       12.6
NMOS-pair load B            pfet_01v8_lvt   42/2       2 uA       16.4
==========================  ==============  =========  =========  ================

The pair gm/ID values are taken with 0.1 V of source-body voltage, at the
PMOS cut-off point and at the NMOS turn-on point.

3 Input pairs
=============

The table below gives the PMOS-pair devices at Vin = 0.1 V. With the n-well
on vdd the source settles 0.46 to 0.68 V above the gate, so the source-body
voltage is 0.36 V at ss_cold and 0.76 V at ff_hot. The last row is the
device at the top of its range, with its source at VDD - 0.1 V and 0.1 V of
body bias, which sets the cut-off gate voltage Vc.

=========================================  =====  =======  ======  =====  =======  ======
Quantity (V unless stated)                 60/2 um pair            240/1 um pair
-----------------------------------------  ----------------------  ----------------------
Corner                                     tt     ss_cold  ff_hot  tt     ss_cold  ff_hot
=========================================  =====  =======  ======  =====  =======  ======
Vsg, n-well on the source                  0.457  0.593    0.293   0.328  0.468    0.160
Vsg, n-well on vdd                         0.578  0.680    0.462   0.469  0.576    0.345
Source-body voltage, n-well on vdd         0.52   0.36     0.76    0.63   0.46     0.87
Body effect                                0.121  0.087    0.169   0.141  0.108    0.186
gm/ID, n-well on vdd (1/V)                 17.7   18.6     16.6    20.1   20.7     19.3
Vsg at the top, 0.1 V of body bias         0.484  0.620    0.320   0.356  0.496    0.189
=========================================  =====  =======  ======  =====  =======  ======

The NMOS pair is given below, with its body at 0. At Vin = VDD - 0.1 V its
source follows the gate, so the source-body voltage there is 0.38 to 0.60 V.

=========================================  =====  =======  ======
Quantity (V unless stated)                 tt     ss_cold  ff_hot
=========================================  =====  =======  ======
Vgs, source at 0.10 V                      0.564  0.601    0.515
Vgs, source at 0.25 V                      0.597  0.634    0.549
Vgs at Vin = VDD - 0.1 V                   0.639  0.660    0.617
Source-body voltage at Vin = VDD - 0.1 V   0.46   0.38     0.60
gm/ID, source at 0.25 V (1/V)              23.3   24.9     20.9
=========================================  =====  =======  ======

4 Diode loads
=============

The diode voltages of the four loads are listed below at 2 uA, the full pair
current, and at 0.5 uA. Each device keeps its size across corners, so its
gm/ID moves with the corner.

=============================  =======  =====  =======  ======  ===================
Load                           Current  tt     ss_cold  ff_hot  gm/ID at 2 uA (1/V)
=============================  =======  =====  =======  ======  ===================
nfet_01v8_lvt 1.3/2, Vgs (V)   2 uA     0.611  0.648    0.567   11.3 / 11.8 / 10.6
nfet_01v8_lvt 1.3/2, Vgs (V)   0.5 uA   0.515  0.556    0.465
nfet_01v8_lvt 8/2, Vgs (V)     2 uA     0.480  0.517    0.435   20.0 / 21.0 / 18.5
nfet_01v8_lvt 8/2, Vgs (V)     0.5 uA   0.418  0.458    0.368
pfet_01v8_lvt 11/2, Vsg (V)    2 uA     0.572  0.700    0.417   12.6 / 13.7 / 11.3
pfet_01v8_lvt 11/2, Vsg (V)    0.5 uA   0.477  0.612    0.314
pfet_01v8_lvt 42/2, Vsg (V)    2 uA     0.479  0.614    0.317   16.4 / 17.5 / 15.1
pfet_01v8_lvt 42/2, Vsg (V)    0.5 uA   0.401  0.540    0.233
=============================  =======  =====  =======  ======  ===================

5 Early voltage
===============

The Early voltage ID/gds at IC = 0.1 and Vds = VDD/2 is given below, read
from the W = 5 um tables.

======  =====  =======  ======  =====  =======  ======
L (um)  nfet_01v8_lvt (V)       pfet_01v8_lvt (V)
------  ----------------------  ----------------------
Corner  tt     ss_cold  ff_hot  tt     ss_cold  ff_hot
======  =====  =======  ======  =====  =======  ======
0.5     3.1    2.8      3.5     1.1    1.0      1.2
1       2.9    2.6      3.4     2.1    1.9      2.4
2       4.0    3.6      4.6     4.6    4.1      5.5
4       4.9    4.4      5.7     9.6    8.5      11.4
8       4.9    4.4      5.7     17.8   15.7     21.4
======  =====  =======  ======  =====  =======  ======

nfet_01v8_lvt gains nothing beyond L = 4 um. For comparison, the same tables
give nfet_01v8 10.9 V at L = 8 um and pfet_01v8 81 V at L = 4 um, both at tt.

6 Headroom
==========

The rows of the architecture's headroom table are recomputed below. The pair
rows are the drain-source voltage of the pair device in the stacked case of
section 2, pair over its diode load, which is 0.1 + Vsg,p - Vgs,diode (PMOS)
or 0.1 + Vgs,n - Vsg,diode (NMOS) with every voltage solved together. The
shift-sink row takes the shifted gate at full shift current as V_on = Vc -
0.15 V, and the pair overlap runs from the NMOS turn-on (Vgs,n + 0.10 with the
source at 0.1 V) to Vc + 0.40 V, capped at VDD - 0.1 V. The return-source row
depends on its degeneration resistor and is not recomputed here.

==============================================  ==========  ============  =============  =============  =============
Condition                                       Required    Plan          tt             ss_cold        ff_hot
                                                            (ss / ff)
==============================================  ==========  ============  =============  =============  =============
PMOS pair saturated at Vin = 0.1 V, load A      >= 0.10 V   0.35 / 0.35   0.080          0.138          0.037
PMOS pair saturated at Vin = 0.1 V, load B      >= 0.10 V   0.35 / 0.35   0.202          0.267          0.133
NMOS pair saturated at Vin = VDD - 0.1 V, A     >= 0.10 V   0.15 / 0.20   0.171          0.066          0.303
NMOS pair saturated at Vin = VDD - 0.1 V, B     >= 0.10 V   0.15 / 0.20   0.262          0.150          0.402
PMOS cut-off gate Vc (V)                                    0.47 (ss)     0.616          0.420          0.900
Shift sink, shifted gate at full shift (V)      >= 0.30 V   0.32 / 0.75   0.466          0.270          0.750
NMOS pair turn-on (V)                                       0.73 (ss)     0.664          0.700          0.615
Pair overlap, Vin (V)                           >= 100 mV   0.73-0.87 /   0.664-1.016    0.700-0.820    0.615-1.220
                                                            0.50-1.22
Output devices at 0.1 V from a rail             IC <= 0.1   4.3 / 3.4 UT  3.87 UT        4.25 UT        3.38 UT
Output current at 0.1 V over its diode                                    0.928 / 0.926  0.917 / 0.910  0.941 / 0.952
==============================================  ==========  ============  =============  =============  =============

The pair rows use the 60/2 um PMOS pair. The last row compares an output
device at 0.1 V from its rail with its own diode, both at IC = 0.1 and
L = 4 um, for nfet_01v8_lvt and pfet_01v8_lvt in that order. The pair overlap
holds at every corner, with 120 mV at ss_cold. With the 240/1 um pair and
load B the PMOS row falls to 0.040 V at ff_hot, while Vc rises to 0.544 V at
ss_cold and the shift-sink row to 0.394 V. The ss_cold to ff_hot fall of
Vsg,p at the pair's density is 0.30 V, close to the 0.32 V of the design
review.

7 Plan figures that do not hold
===============================

The following figures of the plan do not hold on the tables.

1. The 60/2 um PMOS pair at 2 uA runs in moderate inversion (gm/ID 16.6 to
   18.6, IC near 1), not at gm/ID 20 to 25. Its gm is 33 to 37 uS against
   the 40 uS of section 4.5. Reaching gm/ID 20 takes about W/L = 240 at
   L = 1 um.
2. The PMOS-pair row cannot reach 0.35 V, because the nfet_01v8_lvt load needs
   nearly as much gate voltage as the pair. With loads near gm/ID 12 (load A)
   the pair is in triode at tt (80 mV) and ff_hot (37 mV). Loads near gm/ID 20
   (load B) leave 0.133 V at ff_hot, which meets the row. A weak-inversion
   pair loses the row at ff_hot even with load B.
3. The n-well on vdd adds 0.09 to 0.17 V of Vsg at Vin = 0.1 V, not the
   0.23 V of the design review.
4. The NMOS-pair row fails at ss_cold with pfet_01v8_lvt loads at gm/ID 12
   (66 mV). Loads near gm/ID 16 at tt (load B) give 0.150 V. That moves the
   loads away from the gm/ID of 12 on which the offset budget of section 4.3
   rests.
5. The shift sink is 30 mV short at ss_cold with the 60/2 um pair (V_on =
   0.270 V). A pair in weaker inversion lifts V_on but loses the PMOS-pair
   row at ff_hot, so the two rows pull the pair density in opposite
   directions and one of them needs another remedy.
6. The output devices meet the UT counts, but their loss at 0.1 V from a rail
   is set by DIBL and channel-length modulation rather than by exp(-Vds/UT).
   At L = 4 um and IC = 0.1 the current is 5 to 9 % below that of its diode
   (7 to 15 % at L = 2 um), against the 3.4 % at ff_hot of the design review.
   The loss term of section 4.3 must be rechecked on transistors.
7. A single-device output branch cannot meet the specification's 50 dB of
   open-loop gain. With gm = 40 uS, B = 3 and 6 uA in the output branch,
   B gm (ro_n || ro_p) is 35 dB at ss_cold and 38 dB at ff_hot with the lvt
   devices at L = 4 um, and 45 dB at ss_cold even with nfet_01v8 and
   pfet_01v8 at L = 8 um. The 56 dB target of section 4.3 needs a cascoded
   output branch or another gain stage.

One figure outside the headroom budget also follows from the tables.
pfet_01v8_lvt at ff_hot with Vsd = 0.66 V carries 7.3 nA/um at Vsg = -0.1 V
and L = 0.35 um (0.55 nA/um at 0.5 um, 0.05 nA/um at 1 um), so the mux PMOS
of section 4.6 must be long, or use the series fallback, to stay under the
specification's 1 nA of deselected leakage.
