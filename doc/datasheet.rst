==============================================
Telvane analog test port, SKY130
==============================================

1 Description
=============

Telvane connects one of eight internal nodes of an optical-link transceiver
(bias, photodiode monitor or regulator sense) to a probe pad. A transmission
gate of an eight-way mux joins the selected node to a rail-to-rail
unity-gain buffer, which drives the pad through 500 Ohm. The macro runs from
the 1.2 V core rail on less than 30 uA and holds its offset to 0.4 mV after
production trim.

The buffer is a symmetric OTA with complementary input pairs and a mirror
gain of B = 3. A plain complementary pair leaves a dead zone at mid-rail at
1.14 V, slow and cold, so each PMOS-pair gate is fed through a 400 kOhm
res_high_po resistor whose shift current grows with the input common mode,
after *Design of an ultra-low supply voltage rail-to-rail CMOS operational
amplifier* (section 1). The generator returns the same current into both
inputs, so the selected node carries almost no load. Near the top of the
range the shift fades with the input common mode, and a current switch that
follows the PMOS pair's headroom hands the single tail to the NMOS pair. Each
output device is cascoded, and each cascode is held by a boost amplifier,
after *Design of a gain-boosted high-speed operational transconductance
amplifier* (section 2). A 6-bit current DAC, whose reference copies the PMOS
tail share, trims the offset at 0.3 V. Control logic registers enable,
select and trim on a 1 MHz clock and sequences the channels so that two are
never closed together.

A second range serves nodes of the transceiver's 1.8 V domain. In range 1
the same buffer runs from vdd18 (1.71 to 1.89 V) and buffers nodes from
0.1 V to VDD18 - 0.1 V. A supply switch takes the buffer's rail, vbuf, from
vdd or from vdd18, and a well switch gives vmax, the higher of the two
rails, to the decoder, the wells of the open channels, the level shifters
and the pad's upper clamp, so every channel blocks a node anywhere from 0 V
to VDD18 in either range once vmax has settled. For a few microseconds after
a supply switch closes (en rising, a change of range), vmax sits below
vdd18, and a deselected node near VDD18 can then supply far more than the
1 nA of deselected_leakage, which is a static figure. A node of the 1.8 V
domain must be selected in range 1. The trim code is found for each range,
and the transceiver presents the selected range's code.

.. code-block:: text

    node0..7 --(10 kOhm)--+
                          | telvane_mux: 8 lvt transmission gates, switched wells
    en, sel, trim, clk, rst_n
        |                 |
    telvane_ctrl --mux_en, mux_sel--> telvane_decode ---------- bus --> inp
        |  |                                                           |
        |  +--buf_en--> telvane_bias (ibias 1 uA)                      |
        |        telvane_input: NMOS pair, PMOS pair behind R_ls,     |
        |        shift generator with fade, sinks, return sources,    |
        |        current switch                                       |
        +--trim_code--> telvane_trimdac --> telvane_ota (B = 3, boosted cascodes)
                                              | out --> inn (feedback)
                                              +-- 15 pF MIM
                                              +-- telvane_pad (clamps, 500 Ohm) --> pad

2 Pins
======

The pins of the top cell telvane are listed below in netlist order.

==============  ==========  ===================================================
Pin             Type        Description
==============  ==========  ===================================================
vdd, vss        supply      1.2 V core rail and ground
vdd18           supply      1.8 V rail of the 1.8 V domain, held at 0 V when
                            range 1 is not used
node0 .. node7  analog in   internal nodes, source impedance up to 10 kOhm
pad             analog out  probe pad
ibias           analog in   1 uA sourced into the macro
en              digital     enable, active high, registered on clk
range           digital     0 for the 1.2 V range, 1 for the 1.8 V range,
                            registered
sel2 .. sel0    digital     channel select, sel2 most significant, registered
trim5 .. trim0  digital     trim code, 32 is mid-code, registered
clk             digital     1 MHz control clock
rst_n           digital     asynchronous reset, active low
==============  ==========  ===================================================

3 Operating conditions
======================

The figures of section 4 are taken over the conditions below.

======================  =======================  ================================
Condition               Range                    Note
======================  =======================  ================================
Supply vdd              1.14 V to 1.32 V         1.2 V nominal
Supply vdd18            1.71 V to 1.89 V         1.8 V nominal, or 0 V
Temperature             0 C to 70 C
Bias current            1 uA                     sourced into ibias
Input range, range 0    0.1 V to VDD - 0.1 V     output error bounded here
Input range, range 1    0.1 V to VDD18 - 0.1 V   output error bounded here
Node source impedance   up to 10 kOhm
Pad load                20 pF with the probe     about 2 pF with the probe lifted
Clock                   1 MHz
======================  =======================  ================================

The process corners are tt at 1.2 V and 27 C (tt), ss at 1.14 V and 0 C
(ss_cold) and ff at 1.32 V and 70 C (ff_hot), with vdd18 at 1.80 V, 1.71 V
and 1.89 V. Rows of range 1 carry the suffix _r18 and the limits of the
matching range-0 rows. The resistor and capacitor corners go with the
process corner.

4 Electrical characteristics
============================

.. include:: results.rst

The output error meets its limit on every one of the 60 mismatch samples
since the boost amplifiers and their hold references were redesigned (design
note 54). The current drawn from the selected node meets the project's 20 nA
on the samples of this run, but missed it at ff_hot on 3 of 60 samples of
the run before the second range (24.1 nA), whose mismatch draws were other
parts (design note 79), and it misses at the fastn_cold crossing (design
note 78), so its margin is small. In range 1 the output error misses its
12 mV on 3 of 10 samples at ff_hot, and the supply current from vdd18 is
36.2 uA against 30 uA (section 9). input_noise is read at inputs of 0.3 V
and 0.6 V; near the pair handover the noise is higher.

The supply rows are the analog part alone. With the control logic clocked
at 1 MHz the func bench draws 9.2 uA (tt), 7.9 uA (ss_cold) and 11.4 uA
(ff_hot) from vdd and 16.1, 13.9 and 19.3 uA from vdd18 on average from 20
to 128 us, of which 62 us are in range 1, ibias not counted (same run).

5 Control interface
===================

telvane_ctrl registers en, range, sel and trim on the rising edge of clk.
After en rises the buffer is enabled first and the selected channel closes
four cycles later. A new select opens the channel for two cycles, and the
decoder's select changes only on the middle edge of that gap. The sequence
in cycles is given below, counted from the edge that registers the input
(doc/logic.rst has the full tables).

======================  ===================================================
Event                   Response
======================  ===================================================
en rises                buf_en on the next edge, the channel closes four
                        edges later
sel changes             channel opens on the next edge, mux_sel changes one
                        edge later, the channel closes one edge after that
range changes           channel opens, buffer powers down and the closed
                        supply switch opens on the next edge; the other
                        switch closes and the buffer is enabled one edge
                        later, and the channel closes four edges after that
en falls                buf_en and mux_en fall together on the next edge
rst_n low               every channel and both supply switches open, the
                        buffer powers down, the range is 0 and the trim
                        code is 32, without the clock
======================  ===================================================

A reading is valid the settling time after the channel closes, not after
the select pins change. A new select closes its channel three edges after
the edge that registers it (3.5 us after the pins in the func bench), and
10 us after the select pins the pad can still be outside the 12 mV of
output error.

A node above VDD selected in range 0 is a wrong range. The return source on
the buffer's input then conducts in reverse, and the node supplies up to
10 uA (6.5 uA at ff, vdd 1.14 V, vdd18 1.89 V and 70 C on the wrong_range
bench). The output clips below VDD without folding back, and the pad is back
within 1 mV of its settled value within 20 us after a node in range is
selected. Either rail may come up first. A power-on hold on vmax keeps every
channel and both supply switches open until vdd is present and rst_n is
released, and the level shifters hold their outputs low while vdd is absent.
When range 1 is not used, vdd18 must be held at 0 V rather than left open.

The logic is synthesised to sky130_fd_sc_hd and routed by the kit's OpenROAD
flow on a 60 x 60 um block (doc/flow.rst). Its timing is signed at the
slowest and fastest Liberty of the library (ss, 1.28 V, -40 C and ff, 1.56 V,
-40 C) with a 5 % derate. The library has no Liberty below 1.28 V, so the
whole-macro bench runs the same netlist as kit cells in ngspice at 1.14 V,
1.2 V and 1.32 V.

6 Trim
======

The offset is trimmed once in production for each range, at 27 C with 0.3 V
driven through a mux channel: range 0 at vdd = 1.2 V, range 1 at
vdd18 = 1.80 V. The tester runs a 6-step binary search from the top bit
(telvane/trim.py, which takes the range and refuses any other) and stores
both codes. A higher code lowers Vpad. Each step keeps its bit
while Vpad - Vin + LSB/2 is positive, so the residual is centred on zero and
lies within LSB/2 plus the DAC's nonlinearity. A reading that is not finite,
lies outside the rails or is more than 15 mV from the input is rejected.
After the sixth step one verifying reading must lie within 0.4 mV of the
input, or the part fails.

A part in range 1 with the code that range 0's trim found reads an offset
of 1.94 to 1.99 mV on average at 0.3 V and 1.80 V, with a sigma of 0.13 to
0.30 mV and at most 2.53 mV, at tt, ss_cold and ff_hot (trim bench in range
1, 10 samples a corner, figure offset_range0_code_mv, run of section 4 on
commit 14f7004, drawn blocks extracted), against 0.4 mV after its own trim.
Each range therefore needs its own code. The bench no longer takes this
figure in CI (design note 82).

The table below gives the offset shift of some codes against code 32 at
0.3 V, from the dac bench at tt with nominal devices (run named in
section 7).

.. include:: trim_codes.rst

7 Typical curves
================

The curves below are nominal (no mismatch). The output error, loop gain,
settling, trim and noise curves come from `signoff sim` runs of the sweep,
loop, settle, dac and noise benches (`make datasheet-plots` and
tools/plot_error.py), with the input stage, OTA and trim DAC extracted and
the bias, decoder, mux, pad, supply block and level shifters as schematics
with estimated wire loads. The last plot sets the Python model against the
sweep bench (`make model-plots`, doc/model.rst), with the model's parameters
from its block benches at each corner; it was made before the second range
and was not made again. The output error plots of both ranges, the loop
gain, settling, trim and noise plots and the trim code table of section 6
were made from commit 14f7004, whose circuits are those of the run in
section 4.

.. image:: img/error_mid_code.png

.. image:: img/error_range1.png

.. image:: img/loop_gain.png

.. image:: img/settling.png

.. image:: img/trim_codes.png

.. image:: img/noise.png

.. image:: img/model_error.png

8 Layout
========

The input stage, OTA and trim DAC are drawn by tools/draw_core.py, and the
control logic is placed and routed by the stock flow. The bias, decoder,
mux, pad, supply block and level shifter are not drawn yet and are simulated
with estimated wire loads. The
areas below come from the run of section 4.

.. include:: areas.rst

.. image:: img/layout_input.png

.. image:: img/layout_ota.png

.. image:: img/layout_trimdac.png

9 Open items
============

The items below are listed in signoff/pending and printed by every CI run.
A row that the specification binds stays open there with its best figure.

.. include:: open_items.rst
