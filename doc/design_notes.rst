==========================
Telvane design notes
==========================

Each note below records a design failure met while the first cut was brought
up at typical, with its cause and the fix. Figures come from the schematic at
tt (1.2 V, 27 C) unless a note says otherwise. The buffer sweeps named here
were DC sweeps of the bias, input, OTA, trim DAC and pad blocks with the input
driven through 30 kOhm (10 kOhm source plus a mux stand-in), run before the
mux cell existed.

1 PMOS bias devices out of headroom
===================================

The first bias and tail sources were pfet_01v8. At 1 uA and W/L = 4/2 such a
device needs a source-gate voltage of 1.10 V, so the NMOS that feeds the pb
diode was left with 0.10 V and the whole tail ran 15 % low. Every PMOS source
and diode on pb is now pfet_01v8_lvt, which needs 0.66 V at the same current.
pfet_01v8 remains only in logic and in the pad clamps.

2 Kit diode models break the operating point
============================================

With sky130_fd_pr__diode_pd2nw_05v5 and pw2nd_05v5 as pad clamps, the
operating point put 0.3 to 0.6 uA into the pad network at 0.3 V, while every
diode reported pA. The cause is the models' series resistance of under a
nanohm, which leaves Newton's method converged on voltage but not on current
through the 500 Ohm resistor. The extra conductance held the loop gain at
30 dB. The clamps are now off MOS devices (gate on its own rail), whose drain
junctions form the same diodes. The pad then draws under 1 pA at 0.3 V.

3 Output branch with short devices
==================================

The first output devices were lvt at L = 1 um. Their Early voltage there is
about 3 V, so the gain with the bleed was about 40 dB even before item 2 was
found. The PMOS output devices are now 5/4 pfet_01v8_lvt and the NMOS 4/8
nfet_01v8_lvt. The NMOS stays lvt because the PMOS pair's drain, which is the
NMOS diode, must stay low enough for the pair to be saturated at Vin = 0.1 V.
The lowest gain is then 41 dB, at VDD - 0.2 V, where the PMOS output device
has 0.2 V across it (gain bench, tt). A 12/4 PMOS output device raised that
point to 44.6 dB but cut the phase margin at tt from 63.3 to 59.3 degrees (loop
bench), so the 5/4 size was kept and open_loop_gain stays open.

4 Bleed sources built from scaled widths
========================================

The first bleeds were single devices of 1.5 times a bias unit's width, with
L = 2 um. Width effects and unmatched drain voltages made the PMOS bleed 1.41
and the NMOS bleed 1.58 uA. Because a bleed feeds a summing node directly,
the 0.17 uA difference appeared as 7 mV of systematic offset. All bias
currents now come from repeated 0.5 uA units of W/L = 2/8 (nfet_01v8 on nb,
pfet_01v8_lvt on pb), and each bleed is three units. The systematic offset at
mid-code fell to 1.6 mV.

5 Handover too late
===================

The current switch (Mx and the dt diode) first took the tail at 1.0 V, so the
PMOS tail left saturation near 0.95 V before the NMOS pair was on. The output
error reached -73 mV there. Mx was widened to 80/0.5 and the dt diode to four
40/1 units, which moved the handover to about 0.82 V at tt.

6 Shift faded with the tail
===========================

The first fade subtracted a quarter of the switched current from the shift
generator, so the shift halved when half of the tail had moved. The PMOS pair
was then turned off while the NMOS pair held only part of the tail, and the
loop gain fell to 24 dB at 0.80 V (gain bench, tt). The fade now comes from a
quarter-size replica of Mx and its diode with 200 kOhm of degeneration, which
holds it back by about 0.1 V, so the shift stays until most of the tail has
moved. The lowest gain moved to VDD - 0.2 V.

7 Trim step too small
=====================

The first DAC reference was a 1/16 pfet_01v8_lvt of the tail unit, which
gave 132 nA instead of 250 nA, and 45 reference units. The LSB was
0.17 mV (dac bench, tt), so the range was +/-5 mV. The reference is now one
pb unit (0.5 uA, less the switched share) into 104 reference units, which
gives 0.280 mV a code and a range from +10.8 to -6.8 mV about the input at
tt (dac bench).

8 Mux resistance against leakage
================================

A first channel of N 1/0.35 and P 3/0.35 leaked 438 nA at ff_hot, nearly all
in the PMOS at Vsg = 0 with a deselected node at VDD. The PMOS was made 7/6,
where it leaks 0.27 nA, and the NMOS was widened to carry the channel up to
about 0.65 V at ss_cold. No size found meets the 80 kOhm resistance target
and the 1 nA leakage together. The peak is 203 kOhm at 0.69 V at ss_cold
(mux_ron bench), and the target stays open in signoff/pending. The sweeps are
recorded in the mux and decoder note, section 2.

9 Substrate ties too far from the DAC units
===========================================

The first trim DAC layout tied the substrate only by a ptap ring around the
unit array. Magic reported 264 violations of the kit's latch-up rule LU.2
(n-diffusion within 15 um of a p-tap), because the inner units lay up to
about 75 um from the ring. A ptap column now runs between every two unit
columns and meets each row's vss track, which widened the column pitch from
10.88 um to 11.53 um. DRC is clean in KLayout and Magic
(`signoff run signoff/telvane_trimdac.toml`).

10 Poly contacts too close to p-diffusion
=========================================

The poly landings first sat 0.12 um above their diffusion. Magic reported
18 violations of licon.9 with psdm.5a at the trim inverters' PMOS, because a
poly contact must stay 0.235 um from p-diffusion. Every landing now sits
0.16 um above its diffusion, for NMOS and PMOS alike.

11 Mid-code switch left unwired
===============================

The first LVS of the trim DAC found ufix split in two, with the mid-code
switch's gate missing from vdd and its drain missing from dna. The slice
function drew the switch but returned only the slice's ptap terminal, so no
risers or tracks were drawn for it. The switch's terminals are now returned
with the tap's, and LVS matches 193 devices and 11 ports.

12 Trim step at ss_cold
=======================

With the trim DAC drawn, the dac bench gives a worst step of 0.789 mV over
10 mismatch samples at ss_cold on the extracted netlist, and 0.659 mV on the
schematic, against the specification's 0.5 mV. The nominal LSB is 0.457 mV
at ss_cold against 0.280 mV at tt, and the extracted and schematic netlists
agree to five digits there. An operating point of the schematic at code 32
shows that the DAC is not the cause. The reference current is 0.490 uA at
ss_cold against 0.496 uA at tt, a unit carries 4.63 nA against 4.77 nA, and
the PMOS-pair device gm is 35.4 uS against 33.9 uS. Two units over that gm
give 0.281 mV at tt, as measured, but only 0.26 mV at ss_cold. A 10 nA
current added into dna moves the pad by 0.286 mV at tt and by 0.482 mV at
ss_cold. The difference of the PMOS gates (gp - gn) follows the difference
of the buffer inputs (bus - out) with a gain of 0.99 at tt but only 0.55 at
ss_cold, so at 0.3 V on that corner the level-shift network of the first-cut
input stage passes about half of the differential input to the PMOS pair,
and the trim step grows by the inverse. The fix belongs to the input stage
and is not made here. The locked row takes its samples at tt only, where the
worst step is 0.378 mV, so the whole run of the configuration passes. With
the repaired input stage the worst of 10 samples at ss_cold is 0.313 mV on
the extracted DAC (dac bench in the DAC's own configuration).

13 Tracks of a single riser
===========================

The primitives for the input stage and the OTA were first tried in a trial
layout, which is not kept in the project: two interleaved res_high_po
strings of 12 segments (w = 1 um, l = 1230 um each) under two MIMs of
34 x 34 um, an nfet_01v8_lvt and pfet_01v8_lvt devices with their body taps.
KLayout reported 4 and Magic 12 violations of met1.6, because a track that
holds one riser and no via1 was only as long as its mcon landing (0.29 um
by 0.26 um). The channel now draws every track at least 0.32 um long. The
trim DAC layout is unchanged, since each of its tracks already spans a via1
or more than one riser.

14 Wells of neighbouring PMOS devices
=====================================

In the same trial layout two pfet_01v8_lvt devices, each with its own n-well
and ntap, were placed 1.5 um apart. Both decks reported nwell.2a, because
two wells must be 1.27 um apart or merged. The second device was moved,
which leaves 1.64 um between the wells. Devices that share a body net are
better drawn in one well.

15 Summing diodes in triode at the hold voltage
===============================================

The first boosted output branch kept the first cut's 5/4 PMOS summing diode
(MPA) and output devices, in moderate inversion, with MPA's drain held near
the rail as the output devices' are. At 0.04 to 0.07 V across it the diode
needed a much larger source-gate voltage, so dpa fell to 0.48 V at 1.1 V and
the NMOS pair on inp left saturation. The output error at 1.1 V was 21 mV
(buffer operating points at code 32, 10 kOhm source, schematic, tt). MPA and
the PMOS output devices were made 20/1, at an inversion coefficient of about
0.26, and the NMOS diode and output devices 6/2. dpa then stayed at 0.78 V
at 1.1 V and the error there was 3.9 mV in the same run. The PMOS devices
later became 10/2 (note 20).

16 Hold voltage lost at high diode current
==========================================

The hold references first used MPX and MNX at a tenth of MPAC's and MNAC's
width. A summing diode carries from 0.3 uA to 0.8 uA over common mode, and at
ff_hot, VDD - 0.2 V, MPA's drain sat only 0.02 V below the rail. The main
output devices were then deep in triode, and the gain there was 47.1 dB
(gain deck, schematic, ff_hot). The ratios are now 1/16 (MPX, MPAC) and 1/20
(MNX, MNAC, whose body effect takes part of the drop), which holds 0.06 to
0.10 V at every corner and common mode. The same gain run then gave 63.8 dB.

17 Boost loop margin
====================

The boost amplifiers first had 2/4 and 2/2 loads. The mirror pole at bpd was
near 1.8 MHz, against a boost loop unity-gain frequency of 5.9 MHz, and the
PMOS boost loop had 41.6 degrees of margin at tt (boost bench). Loads of
1/2 and inputs of 1/4 moved that pole above 10 MHz and gave 69 degrees.
With the tails raised to 0.5 uA for settling (note 19) the PMOS loop fell to
51 degrees at ss_cold near 0.85 V, where the pairs hand over and the output
branch carries a third of its current, so the pole at the cascodes' source
falls. An 8 x 8 um MIM from bpg to vdd puts the loop near 2 MHz and gives
61.8 degrees there (boost bench, ss_cold).

18 NMOS pair out of headroom at ss_cold
=======================================

The NMOS-pair diode MPB (10/4) needs 0.75 V of source-gate voltage at 1.7 uA
at ss_cold. At Vin = 1.04 V (VDD - 0.1 V) the device of the NMOS pair on inn
had 6 mV across it, and the loop settled with the output at 1.118 V, 78 mV
above the input (buffer operating points, schematic, ss_cold). The first cut
shows the same fault with 43 mV. MPB and its copy MPBC are now 40/2, twice
the first area for the match of the NMOS side, and the error at 1.04 V is
-3.2 mV in the same run.

19 Falling step at ss_cold
==========================

With 0.25 uA in each boost amplifier the 0.7 V to 0.3 V step at ss_cold
settled in 8.09 us (settle deck). During the slew the NMOS summing diode
carries about 2.5 uA, its held drain falls to 0.03 V, and the boost
amplifier has to lift the NMOS cascode gates by about 80 mV before the stack
passes its share. Each boost tail is now one 0.5 uA unit, which gave
8.03 us. The rest of that step is a tail with a time constant of about
1.4 us that the first cut shows too (7.98 us), set outside the output branch.

20 Offset over temperature with short PMOS output devices
=========================================================

With MPA and the PMOS output devices at 20/1 the offset at 0.3 V and code 37
moved by -0.28 mV at 0 C and +1.20 mV at 70 C from its 27 C value, against
-0.13 and +0.23 mV for the first cut (buffer operating points at 1.2 V,
schematic, tt). The stretch row on offset over temperature allows 1 mV.
The drift follows the size of MPA and its copies: 10/1 gave +0.66 mV at
70 C, 10/2 gave +0.34 mV and 5/4 gave +0.06 mV. The NMOS side at 4/8
instead of 6/2 changed nothing. 10/2 was kept, because 5/4 lowers the
phase margin into 20 pF from 76 to 72 degrees at tt (loop deck), while 10/2
keeps 75 degrees.

21 Implant boxes of neighbouring islands
========================================

The first OTA layout drew each island with its own nsdm or psdm box,
0.125 um beyond its diffusion. Two islands 0.27 um apart then left 0.02 um
between their boxes, and KLayout reported 9 violations of nsdm.1 and 11 of
psdm.1 (0.38 um). The islands between two tap columns now share one implant
box, and DRC is clean in KLayout and Magic. The trim DAC is unchanged,
because a tap column lies between every two of its units.

22 Wiring on the boost loops
============================

The first OTA layout ordered the tracks of each row by first use. The out
track ran for about 85 um beside bng and yn (8.2 and 6.8 fF), and bpg ran
beside ya (12.5 fF). The extracted netlist settled in 5.93 us at ff_hot
against 5.36 us for the schematic (settle deck). The same extracted deck run
in ngspice without any wiring capacitor gave 5.37 us, without those on out
5.64 us, and without those on bpg, bng, xp and xn 5.49 us. out now runs only
beside supplies, and bng and bpg each have a supply on one side and an empty
track or bus pitch on the other. The extracted netlist then settled in
5.70 us at ff_hot and 6.02 us at tt, against 6.12 us at tt before.

23 Level-shift generator below its law
======================================

The first generator ran its replica follower at a current that fell with
the input, so its Vsg moved with the shift current. At ss_cold the slope was
near 0.55 and the clamp came from a bias current, so it followed the
resistor corner. In the repaired generator a flipped follower senses the
midpoint of R_ls and holds its own current, and the clamp is the difference
of two more followers on VDD ratio taps, across replicas of R_ls. With the
followers' n-wells on vdd, body effect cut the follower gain to 0.79 and put
44 mV between the two clamp followers (slope 0.79 at tt). Each follower's
n-well is now on its own source. The shift copies into dg lose about 10 % to
channel-length modulation as dg rises, so R_gen was set to R_ls to restore
the slope. The slope is now 0.95 at tt, 0.96 at ss_cold and 0.92 at ff_hot,
and the shift clamps at 0.42 V at ss_cold and 0.44 V at tt (input bench,
nominal, schematic). At ff_hot the ramp starts at 0.62 V and meets the fade
at 0.33 V, before the clamp.

24 Clamp followers out of headroom
==================================

The two clamp followers must both regulate at ss_cold, where Vsg is largest,
and at ff_hot, where their shunt current is largest. With taps at 0.40 and
0.205 VDD the upper follower was starved at ss_cold and the lower one was in
triode at tt and ff_hot (Vsd 0.05 and 0.01 V), so the clamp current was 25 %
low at ff_hot. The taps are now 0.48 and 0.275 VDD, the follower bias is
0.12 uA, and the shunts are 8/4 nfet_01v8_lvt. The lower follower keeps
0.12 V at ff_hot.

25 Switch starving the OTA
==========================

With the switch reference 0.15 V below VDD and the shift onset too close
to it, the switch took 40 % of the tail at 0.3 V at ss_cold, where the NMOS
pair is still off. That current is lost, and because each summing diode is
bled by 1.5 of its 2 uA, the output branch starved and the error reached
57 mV at 0.3 V (operating point, schematic). The onset now sits 0.15 to
0.19 V below the switch reference (ss_cold, tt) and the reference drop is
0.12 V, so the switch holds 3 to 7 % of the tail until the NMOS pair is on.

26 Tail lost at the top of the range
====================================

With the switch holding the whole tail, the PMOS tail had 0.14 V across it,
where its 2/8 units deliver only 72 % (tt) to 77 % (ss_cold) of their
current. The NMOS pair then ran on 2.9 uA, the summing diodes were starved
again, and the error at ss_cold rose at the top. A copy of the fade current
now also pulls the switch reference down, so above the handover the tail
has 0.3 to 0.36 V across it and delivers 3.8 to 3.9 uA. The fade is driven
by the input, so this closes no loop through the switch.

27 Current drawn during the fade
================================

At tt the selected node supplied 42 nA near VDD - 0.3 V, where the return
sources have 0.13 to 0.15 V across them. The 8/4 return sources and 4/4
sinks were in moderate inversion there and lost a few percent against their
masters. With sinks and master at 12/4 and return sources at 24/4 the
largest current was 22.6 nA at tt, 20.5 nA at ss_cold and 24.0 nA at ff_hot
(inp_current bench, nominal, schematic). Channel-length modulation was the
rest, so sinks and master are now 24/8 nfet_01v8 and the return sources
48/8 pfet_01v8_lvt, and the return sources have 120 kOhm of degeneration
instead of 150 kOhm, which gives them 0.03 V more near the top. The largest
current was then 9.8 nA at tt, 10.5 nA at ss_cold and 10.5 nA at ff_hot
(nominal). On 20 mismatch samples a sample at ss_cold drew 25.4 nA near
0.66 V, where the PMOS gate sits near 0.27 V and the sinks had under 0.1 V
across them, so the sinks and master now have 120 kOhm of degeneration as
well. The largest current is now 10.0, 11.0 and 10.3 nA at tt, ss_cold and
ff_hot (nominal), and on the worst of 20 mismatch samples 17.9 and 18.4 nA
at tt and ss_cold and 22.3 nA at ff_hot, where one sample misses the 20 nA
target near 1.1 V (inp_current bench, schematic).

28 Error at the top of the range at ss_cold
===========================================

At ss_cold the output error exceeded 12 mV above 0.99 V and reached 65 mV at
1.04 V (sweep bench, schematic). The shift has faded to zero there and the
NMOS pair holds the tail, but the OTA's PMOS diode loads need 0.68 V, so a
40/2 NMOS pair had under 0.1 V across it and left saturation. The first cut
showed the same rise (43 mV at 1.04 V). The NMOS pair is now 12/7, the same
area, whose higher Vgs lowers tailn by about 0.06 V. The error at 1.04 V fell
to 10.2 mV (sweep bench, ss_cold). The price is gm/ID at the top: the lowest
loop gain at tt fell from 43.5 to 40.8 dB at 1.0 V (gain bench), and the
error at VDD - 0.1 V moved from -1.6 to -3.4 mV at tt and from -5.7 to
-7.8 mV at ff_hot (sweep bench), where the uncascoded output device sets it.

29 Handover too fast for the pair overlap
=========================================

The switch reference follows the PMOS tail's headroom, and in the fade the
PMOS gate moves about three times faster than the input, so the switch moved
the tail from 10 % to 90 % within 40 to 50 mV of Vin. Both pairs then carried
at least 10 % of the tail over only 70 mV at tt and 75 mV at ff_hot (input
bench). A second weak-inversion pair, against a tap at 0.70 VDD, now adds
0.5 uA to the fade's pull on the switch reference as the input passes
VDD - 0.36 V, after the clamp and with the NMOS pair already on. The overlap
is now 110 mV at tt, 120 mV at ss_cold and 135 mV at ff_hot, and the PMOS
tail has 0.28, 0.22 and 0.33 V across it where 90 % of the tail has moved
(input bench, nominal, schematic).

30 Return sources slow to let go
================================

After a step to VDD - 0.1 V the fade turns the shift off, but the return
master dr is charged only by its own diode, whose current and conductance
fall together. In a transient at ss_cold the return sources still pushed
30 nA into inp and inn 6 us after the step, and the error crept from 13.2
to 10.7 mV over the next 12 us. The settle bench reads 9.7 us at ss_cold
against the 10 us bound. Return sources of 32/8 (and 16/8 sinks) cut that
to 9.1 us, but the worst of 20 mismatch samples then drew 23.0 nA from the
node (inp_current bench, tt), so the larger sizes were kept. A sink of the
fade current at dg gave 9.5 us only, because dr, not dg, is the slow node,
and it narrowed the pair overlap at tt to 105 mV, so it was not kept either.

31 Generator supply switch leaking when off
===========================================

With en low the whole macro drew 1.7 nA at tt, against 1.3 uA with the
first-cut input stage, but the 40/0.5 pfet_01v8_lvt switch that feeds the
generator leaked 192 nA at ff_hot with Vsg = 0 (operating point,
schematic). At L = 0.5 um its drain-induced barrier lowering dominates. The
switch is now 80/1 and drops 4 to 13 mV when on. With en low the macro now
draws 0.6 nA at tt, 0.14 nA at ss_cold and 63 nA at ff_hot, 39 nA of it in
this switch.

32 Mux resistance peak from body effect
=======================================

With each channel's PMOS in an n-well on vdd, the on-resistance peaked at
203 kOhm at 0.69 V at ss_cold (mux_ron bench), where the PMOS carries most of
the channel current and sits 0.45 V below its well. Neither wider channels nor
the series gates of the plan met 80 kOhm within the 1 nA leakage limit. Each
channel's PMOS now has a well of its own, switched to the bus while the channel
is closed and to vdd while it is open. The peak fell to 76.4 kOhm at ss_cold,
and the leakage at ff_hot stayed at 0.71 nA (leak bench). The mux and decoder
note, section 2, holds the three attempts.

33 Benches slowed by cold operating points
==========================================

Every operating point of the macro from a cold start fails its first 100
Newton iterations and is finished by dynamic gmin stepping, about 420
iterations at tt. No single device causes it. The closed loop starts with
every device off, and the first attempt wanders. Nodesets on the OTA summing
nodes and the output brought it to 33 iterations at tt but not at the other
corners. The cost was multiplied by signoff's HSPICE compatibility mode
(ngbehavior=hsa in the .spiceinit that it writes), in which ngspice solves
every point of a .dc sweep as a fresh operating point instead of starting
from the point before. The trim bench's output-error sweep of about 100
points took 17 s of its 20 s at tt. The output-error sweeps of the trim and
sweep benches, and the sweeps of the input and inp_current benches, are now
slow transient ramps. A first rate of 0.05 V/ms was too fast, because the
fade and the return sources settle slowly: a ramp up and a ramp down of the
input bench differed by 0.35 mV near VDD - 0.15 V at tt. At 5 mV/ms they
differ by at most 0.034 mV at every corner and crossing, and the worst error
of the ramp matches the .dc sweep within 0.01 mV at tt. The gain bench runs both Tian
injections in one AC analysis, in quadrature at 1 mHz, so it needs one
operating point for each common mode instead of two. The results matched the
old benches within 0.02 mV and 0.1 dB at tt, ss_cold and ff_hot.

34 Resistor arrays too close
============================

The first input-stage layout placed the resistor arrays of one row 1.0 um
apart. Each array draws its own rpm box 0.2 um beyond its poly, so the boxes
of two arrays were 0.6 um apart, and KLayout reported 6 violations of rpm.2
(0.84 um). The arrays of a row now lie 1.3 um apart, which leaves 0.9 um
between their rpm boxes.

35 Wiring on the folding nodes
==============================

The first input-stage layout had the pair rows in the middle of the device
rows and every port at the foot of its bus, so the buses of dpa, dpb, dna
and dnb ran the whole height of the block. Each carried 53 to 73 fF of
wiring, and the extracted netlist gave a phase margin of 73.4 degrees at tt
and 70.3 degrees at ss_cold, against 76.9 and 75.2 degrees for the
schematic (loop bench, nominal). The loop deck was then run in ngspice at
ss_cold over 0.6 to 0.85 V into 20 pF, on copies of the extracted netlist
with some wiring capacitors removed, as listed below.

=====================================  ==============
Extracted netlist                      Margin (deg)
=====================================  ==============
as extracted                           70.3
without wiring on gp and gn            70.3
without wiring on dna and dnb          72.8
without wiring on dpa, dpb, dna, dnb   74.7
without any wiring capacitor           75.3
=====================================  ==============

The folding nodes are the OTA's mirror poles, so their wiring costs margin,
while the gates gp and gn are held by their 2.3 pF bypass MIMs and the
resistor heads cost nothing. The pair rows now lie at the top of the block,
and the ports of the folding nodes are at the head of their buses there.
The folding nodes then carried 25 to 41 fF, and the margin rose to
74.9 degrees at tt and 72.7 degrees at ss_cold. Their tracks still lay side
by side in the pair rows (16 fF between dna and dnb). Each folding-node
track now lies between two quiet tracks, which gives 75.4 degrees at tt and
73.4 degrees at ss_cold (loop bench, nominal, extracted).

36 PMOS pair out of headroom with the NMOS slow and hot
=======================================================

At process fs, 1.32 V and 70 C (NMOS slow, PMOS fast) the output error at
code 32 was -25.3 mV at Vin = 0.1 V and -4.9 mV at 0.15 V (input bench,
nominal, schematic). The PMOS pair's tail and gm were normal, and the output
stack carried 94 % of B times its summing diode, which would account for
about 2 mV only. The loss was in the PMOS pair itself. Its common source sat at
0.533 V, but the 16/8 diode MNB needed 0.489 V at dnb, so the device of the
pair on inn had 0.044 V across it, with a gds of 32 uS against a gm of
24 uS. MNB and its copy MNBC are now 24/6, twice the W/L at a little more
area. dnb fell to 0.451 V, and the error at 0.1 V is +1.7 mV in the same
run. The untrimmed offset at mid-range rose by about 1 mV (largest error
7.0 mV at 0.79 V against 6.0 mV), which the trim takes up. The offset over
temperature at ff_hot moved from 1.00 to 1.21 mV with the 27 C code (trim
bench, nominal, schematic). The OTA layout
keeps its outline, because the 24 um islands fit the row of the 40 um
NMOS-pair loads.

37 NMOS boost loop out of gain with the PMOS fast
=================================================

At process fs, 1.14 V and 0 C the NMOS boost loop had 9 to 11 dB of gain
across the range and -3.5 dB at Vin = 0.1 V, where the cascodes have 15 mV
across them, so it had no unity crossing there (boost bench, nominal,
schematic). At ff, 1.14 V and 70 C it had about 15 dB and -2.8 dB, and at
fs, 1.32 V and 70 C -5.7 dB at 0.1 V. At tt it had 24 dB and 10 dB. The
room of the boost amplifier's output was the difference of two thresholds.
The cascode gate must sit a cascode Vgs above xn, while the output, on the
drain of the input device MBB2, could rise only to the pair's Vsg above yn
less its Vdsat. At fs and 0 C, 0.3 V, bnt was 0.727 V and bno 0.545 V, so
MBB2 had 0.18 V against a Vdsat of 0.21 V, and its gds (0.46 uS) was a
quarter of its gm. At 1.14 V the well on vdd adds less Vsg.

The attempts below kept the amplifier and were made in the schematic at fs,
1.14 V and 0 C.

=============================================  ============  =============
Change                                         Gain, 0.3 V   Gain, 0.1 V
=============================================  ============  =============
none                                           9.3 dB        -3.5 dB
MBB1 and MBB2 at 1/8                           10.7 dB       -1.9 dB
MBB1 and MBB2 at 0.5/4                         14.1 dB       -0.4 dB
MBB1 and MBB2 at 4/4                           7.9 dB        -5.8 dB
MBB1 and MBB2 as pfet_01v8                     31.3 dB       18.2 dB
cascodes MNC1 to MNC3 at 24/1                  12.3 dB       -3.9 dB
cascodes MNC1 to MNC3 at 12/0.5                8.4 dB        -3.0 dB
=============================================  ============  =============

The pfet_01v8 pair (well on vdd) has a Vsg near 1.0 V, so bnt rose to
1.10 V and left the tail 0.04 V at 1.14 V. The narrow and long inputs gain
only the part of their overdrive that Vdsat does not take.

The pair now works into two 2/1 NMOS diodes near 0.5 V, and no input device
sits on bno. Two copies of the yn side's diode sink from bno against one
bias unit (MBU2), so bno can rise to VDD less one Vdsat. A first version
built bno from an NMOS mirror of the yn side and an NMOS and PMOS mirror of
the xn side. Its mirrors' drains differ by up to 0.5 V, which put xn from
3.7 mV below yn at ss_cold to 21 mV above it at ff_hot, and at ff_hot and
0.1 V the cascodes then had 1.2 mV across them and the loop gain fell to
-15 dB. With the bias unit, xn sits between 7.3 mV below yn (fs, 1.32 V,
70 C) and 2.1 mV above it (ss_cold) at 0.1 V, and at most 9.2 mV above it
at 0.3 V (ss_cold), where the cascodes have 0.18 V (operating points,
schematic). The table below gives the
NMOS loop from the boost bench (nominal, schematic) after the change.

==================  ============  ===============  ============  ===========
Corner              Margin        Gain at 0.1 V    Unity gain    Stack
==================  ============  ===============  ============  ===========
tt                  74.4 deg      10.3 dB          3.39 MHz      99.5 %
ss_cold             72.6 deg      3.8 dB           3.29 MHz      97.9 %
ff_hot              76.4 deg      10.5 dB          2.97 MHz      99.1 %
fs, 1.14 V, 0 C     75.5 deg      10.7 dB          3.08 MHz      99.4 %
ff, 1.14 V, 70 C    76.2 deg      8.5 dB           2.82 MHz      99.2 %
fs, 1.32 V, 70 C    78.5 deg      8.3 dB           2.48 MHz      98.8 %
==================  ============  ===============  ============  ===========

The amplifier draws 0.5 uA more, and the supply current at ff_hot rose
from 30.51 uA to 31.01 uA (supply bench, nominal), above the 30 uA bound
before and after. The OTA layout grew from 10358 um2 to 10452 um2.

38 Control logic ports on delay cells
=====================================

The flow's port buffering chose clkdlybuf4s50_1, a delay cell, for all 22
ports of the control logic. At the slow corner (ss, 1.28 V, -40 C) each
output buffer then took 5.3 ns and drove its 30 fF load with a 1.9 ns edge,
on wires that run to the decoder and the trim DAC. The ports are now buffered
with buf_2 through the flow's port-buffer arguments, which gives 1.1 ns and a
0.96 ns edge at the same corner. The input delay cells had also covered part
of the hold budget, so hold repair added one more buffer and the worst hold
slack at the fast corner fell from 0.37 ns to 0.21 ns (flow script, routed and
extracted, before the pin edges were set).

39 Timing script crash on violation counts
==========================================

OpenSTA stopped with a segmentation fault when the timing script asked for
its slew and capacitance violation counts straight after reading the
parasitics. The counts need an updated timing graph, so the script now reads
them after the path reports, which update it.

40 Control-logic latches flipped by integration error
=====================================================

The first transient of the synthesised control logic as kit standard cells
(63 cells, 1 MHz clock with 5 ns edges, 1.14 V, tt) gave a different
sequence for each maximum time step. With a 20 ns step buf_en rose one cycle
after reset with en still low, and with 2 ns and 5 ns steps mux_en rose early
or the gap lasted one cycle. The supply current alternated in sign from one
time point to the next, which is trapezoidal ringing. The kit's cell netlists
carry no drain and source areas, so many latch nodes hold only gate
capacitance, and at the default reltol of 1e-3 the step control let a latch
resolve on integration error at a clock edge. Gear integration and a tighter
trtol did not remove it.

With reltol = 1e-4, which the func bench already used, the same logic gave
the intended sequence at tt for every step tried (buf_en at 4.5 us, mux_en
four cycles later, a two-cycle gap with mux_sel in its middle). At ff_hot
(1.32 V, 70 C) it did not: the first whole-macro run failed because buf_en
and mux_en rose on falling clock edges, and a later select went through with
a one-cycle gap. A falling edge opens the master latch while the slave
closes, and a step that spans both lets the new input race through. With
trtol = 1 as well (or reltol = 1e-5) the logic alone gave the intended
sequence at ff_hot, and gear integration at reltol = 1e-4 did not. The func
bench runs at reltol = 1e-4 and trtol = 1, and it measures the time at which
mux_en closes each channel within half a cycle of the intended edge, so a
wrong sequence fails the run instead of giving an error figure. signoff
replaces the kit-cell copies in build/ctrl/telvane_ctrl.spice by the kit's
own netlists, so junction areas added to those copies would not reach a
signoff run.

41 Icarus aborts on a seed held in an automatic task
====================================================

The first logic testbench kept the seed of its random runs in a local
variable of an automatic task. vvp (Icarus Verilog 13) aborted in free() on
the first call of $random, before printing anything, inside the write by
which $random returns the new seed to that variable. The seed is
now a static variable of the module, and each random run sets it before its
first draw.

42 Drawn blocks hidden behind a listed top cell
===============================================

The trim bench is a command bench, and its cell was the top cell, listed in
signoff/telvane.toml with its schematic so that signoff would supply it. A
listed parent hides the layouts of its children, so every deck that
instantiated the top (trim, dac, settle, supply, noise, sweep, func,
inp_current, powerdown and startup) ran the input stage, the OTA and the trim
DAC as schematics, and only the benches built on the probed copies of the top
(gain, loop, boost, input, fade) ran them extracted. signoff says so in the
last line of each `signoff sim` ("Schematic of telvane_analog, ..."). The
trim bench now lists the seven leaf blocks as its cells and includes the
wiring of cells/telvane_analog.spice itself, and the top is no longer listed.
At tt, nominal, the settle bench then gave 7.44 us against 6.80 us before,
and the trim bench an output error of 2.43 mV (`signoff sim`, extracted input
stage, OTA and DAC).

43 Loop factor from a large step on the held output
===================================================

The model bench first took the OTA's conductance seen from the output
(G_out, with inn and out moved together and inp held) from a 10 mV step on
the held output, against G from a 1 mV step on inp. The factor G/G_out then
came out between 1.003 and 1.034 at ss_cold, and with it the predicted error
at 0.3 V moved from 0.702 to 0.723 mV against 0.700 mV from the sweep bench.
With a 1 mV step on the output as well, the largest difference over the
whole range between the open-loop prediction and the sweep bench fell from
0.140 to 0.025 mV at ff_hot (no factor against the factor). Both steps are
now 1 mV. The cause of the 10 mV result was not isolated beyond the step
size.

44 End losses fitted as a slope
===============================

The first fit of the open-loop offset let the decay of the two end-loss terms
run up to 200 mV. At tt the fit then used the top-end term as a broad slope
and put the NMOS-pair offset at -0.41 mV with a slope of 9.3 mV/V and a loss
of -2.4 mV at VDD - 0.1 V, where the offset stays near -1.9 mV above the
handover. The decay is now bounded to 10 to 60 mV, a few thermal voltages
to the width of the last 100 mV. The NMOS-pair offset became -1.82 mV, and
the largest difference between model and sweep bench over the range fell from
0.31 to 0.16 mV at tt and from 0.26 to 0.14 mV at ss_cold.

45 DAC units counted against the full range
===========================================

The model first took the unit current as the difference of codes 0 and 63
over 126 units. With one bit drawn with 33 units instead of 32, the extra
unit was then spread over every bit: bit 5 read 32.47 units and every other
bit read 1.6 % low (model bench, tt). The unit is now the DAC reference
current over the 104 units of the reference diode, which the DAC bench
feeds with the current that the input stage delivers at 0.3 V. Bit 5 then
reads 32.92 units with the extra unit and 31.92 without it.

46 Output error of one sample above the handover
================================================

With the drawn blocks extracted in the trim bench, sample 8 gave an output
error of 125.7 mV at ff_hot (code 55) and 15.4 mV at tt (code 41). At ff_hot
the error stays below 4.2 mV up to 0.95 V and rises to 9.6 mV at 1.00 V, 66
mV at 1.05 V and 110 mV at 1.20 V (trim bench's sweep in the run named
below). Sample 8 was not seen while the trim
bench ran the blocks as schematics, because extraction changes the order of
the devices and with it every draw.

The cause first given here was wrong. That account read dpa, dacref and dnb
from repeats of the run folder that ran outside signoff's start-up file, and
such a repeat draws another sample from the same seed (3.24 mV untrimmed
instead of 6.52 mV for this sample). It put the failure in an unfinished
tail handover and in the summing-diode bleeds, and proposed to finish the
handover against mismatch or to keep a standing current in the summing
diodes above the bleeds. Both mends are withdrawn, and the exploratory run
with 0.125 uA sinks and sources tells nothing about them either.

The NMOS cascodes' boost loop opens the output branch. The trim bench now
prints each boost loop's offset at 0.3 V, the holds and the output devices'
smallest drain voltage over its sweep (design note 53). Its run at ff_hot on
20 samples (`signoff sim signoff/telvane.toml trim --corner ff_hot`, drawn
blocks extracted, commit c201a3b) gave for sample 8 at code 55 xn - yn =
-58.3 mV at 0.3 V, yn as low as 0.028 V and xn down to 0 V, so the offset of
the loop exceeds its hold and the NMOS output devices leave saturation. The
20 samples gave a sigma of 24.2 mV for xn - yn (-58.3 to +49.6 mV) against
6.8 mV for xp - ya. Sample 5 is the next worst: xn - yn = -46.4 mV, xn down
to 0.016 V and 15.1 mV of output error. The review's repeat of the same run
folder under the start-up file, with zero-volt sources in the tails, found
the handover complete (3.90 uA in the PMOS tail and switch and 4.22 uA in
the NMOS tail at 1.20 V), so dpa near VDD and dacref at 0.27 V follow from
the pairs being driven apart after the loop opens. The row stays in
signoff/pending until the boost loops and their hold references are
redesigned to the boost-loop budget of the architecture (section 4.3).

47 Two benches broken by the extracted blocks and a file name
=============================================================

The first whole run with the drawn blocks extracted everywhere (design note
42) voided two benches. The startup bench read the boost amplifiers' inputs
by their names inside the OTA core (xdut.xota.xcore.xp), which the extracted
OTA does not have, so every run gave no value. It now compares the pad
alone with its operating point, which is the row's figure (0.006 mV at
ff_hot afterwards, `signoff sim`). The noise bench wrote its curves with
`wrdata noise_$level.txt`, and ngspice took "level.txt" as the name of a
variable, so the stretch row was not measured. The files are now written as
noise_0.3 and noise_0.6, and the next run gave 230 nV/rtHz at tt.

48 Benches slowed by the default sparse solver
==============================================

CI took 11,747 s of user plus system time on b2b196e, above the 9,000 s that
lets it finish within 120 minutes on a 2-core machine. Most of it went to cold
operating points (design note 33) and to the func bench's transient. One cold
operating point of the dac bench's deck at tt took 605 Newton iterations (100
failed, the rest dynamic gmin stepping), and with ngspice's KLU solver each
iteration took about half the time of the default sparse solver. Every deck
now sets `.options klu`, and so do the trim bench's decks, except the noise
deck, because KLU breaks .noise in this ngspice, and the model bench's decks,
which were left as they were (48 s at tt).

Each bench was run with `signoff sim signoff/telvane.toml BENCH --corner tt`
on b2b196e and on the changed tree, on the 8-core development machine with
other runs beside it, and timed with /usr/bin/time (user plus system
seconds). Every figure printed was the same to the digits shown, except two
that moved in the sixth digit (trim_fade 0.0912547 to 0.0912548 mV,
powerdown_current 1.146972 to 1.146953 nA).

=========  =======  ======  ===============================================
Bench      Before   After   Figures at tt, both runs
=========  =======  ======  ===============================================
func       1034     642     function_typical 1.5247 mV, each channel alike
dac        1215     633     trim_step 0.36473 mV (10 samples)
gain       296      104     output branch and loop gain 57.0455 dB at 0.94 V
loop       238      96      phase margin 71.5436 deg, probe lifted 58.4589
settle     89       29      settling 7.43718 us
startup    54       22      startup error 0.006 mV
sweep      32       17      untrimmed error 2.3641 mV
powerdown  43       24      powerdown current 1.147 nA
supply     24       18      supply current 25.125 uA
input      16       15      overlap 112.5 mV, hysteresis 0.014122 mV
fade       11       10      trim_fade 0.0912548 mV
mux_ron    4        4       26.931 kOhm
leak       1        1       0.016924 nA
=========  =======  ======  ===============================================

The trim and boost benches changed in other ways as well (design notes 49
and 50).

49 Selected-node current read from the trim bench's sweep
=========================================================

The inp_current bench ramped the selected node from 0.1 V to VDD - 0.1 V on
the same 20 samples at each corner as the trim bench's output-error ramp, at
the same 5 mV/ms, and so repeated the whole sweep only to read one current.
The trim bench's ramp now passes through a zero-volt sense source in series
with the 10 kOhm source resistance, and the bench prints iin_max_na, the
largest \|current\| up to the last sweep point, from the same ramp. The
inp_current bench is gone, and the row selected_input_current reads the trim
bench. Its text changes from "code 32" to "each sample with the code that its
trim found", because the trim bench sweeps each sample at its own code.

The first merged bench kept the trim bench's other seven nodes at 0.15 to
1.0 V, where the inp_current bench had held them at 0 V through 10 kOhm. The
whole run of .ci/run then gave 23.0 nA at ff_hot sample 19 against the
24.1 nA of the old bench, and 19.473 against 19.528 nA at tt. Sample 19's
ramp deck at tt, run again under signoff's start-up file with the seven
nodes at 0 V, gave 19.528 nA, so the off channels, which draw more from the
bus when the deselected nodes sit low, made the difference, not the code or
the reltol (1e-5 here, 1e-6 in the old bench). The trim bench now holds the
other nodes at 0 V, as the old bench did. At tt on 20 samples (`signoff
sim`) the current then matched the old bench on every sample within 0.1 pA,
at codes from 29 to 48, so the code does not move it either. The other trim
figures moved by at most 5 uV (offset_trimmed at most 0.1522 to 0.1517 mV,
offset over temperature at most 0.7462 to 0.7409 mV, untrimmed sigma 1.617
mV both, output error 0.7626 to 15.375 mV before and 0.7614 to 15.374 mV
after). At ff_hot the 20 samples gave 24.099 nA at sample 19 with 3 samples over
20 nA, as the old bench did (24.1 nA). In the whole run of .ci/run on
85c5d3e against that on b2b196e, offset_trimmed moved from 0.139 to 0.140 mV
at ff_hot and the offset over temperature from 0.746, 1.10 and 2.99 mV to
0.741, 1.09 and 2.98 mV at tt, ss_cold and ff_hot; every other row gave the
same figure.

CPU time at tt for 20 samples, with KLU (design note 48): trim 809 s and
inp_current 498 s before, trim 494 s after.

The trim and model benches now run ngspice in their run folder, not in the
project root (design note 51).

50 Boost bench's output-stack sweeps
====================================

The output_stack_current row reads the stack current and the two devices'
Vds at 0.1 V and 0.2 V from each rail, but the bench swept 21 points in 10
mV steps over the last 200 mV at each end, 42 in all. Every point of a .dc
sweep is a cold operating point under signoff's start-up file (design note
33), so the 38 points not read cost as much as 38 operating points. Each
sweep now runs the two points read. The Tian injection still runs at every
common-mode point. At tt the bench took 630 s before and 227 s after this
change and KLU (design note 48), and every figure printed was the same
(stack current 99.5374 %, output branch gain 79.1917 dB, boost phase margins
83.288 and 74.52 deg, unity-gain frequencies 2.0271 and 3.3936 MHz).

51 A simulator file in the project root
=======================================

The repository held bsim4v5.out, committed with 0749494, in which ngspice's
BSIM 4.5 model check warned that Eta0 of a decoder device
(xdut.xdecode.xsn2) was negative. ngspice writes that file into its working
folder. signoff runs each deck in its run folder, but the trim and model
benches, which run ngspice from Python, started it in the project root, so a
model warning in either landed there. Which run wrote the file was not
found: the whole run of .ci/run on b9748f4 wrote no bsim4v5.out, in the root
or in a run folder. Both benches now change into their run folder before
they start ngspice, the file is removed, and .gitignore keeps it out.

52 Order of the runs
====================

The first whole run of .ci/run after design notes 48 to 51 (commit b9748f4,
fresh clone, empty HOME, 8-core development machine) exited 0 with 7,101 s
of user plus system time and 1,368 s of wall time. The first file of each
run folder showed the order in which signoff started the runs: the 60 trim
runs first, then gain, loop, settle, supply, leak, dac and func, which is the
order in which the rows name their benches, the locked rows first. The order
of the [[bench]] entries did not set it. The func runs, the longest (about
650 s each), therefore started after 5.5 minutes, when the trim runs had
freed the cores. On 2 cores, by the sum of the earlier runs' seconds, they
would start about 1,500 s into a run of about 3,000 s. The only order the
project sets is that of its own rows, which follow the locked rows, so the
boost rows now lead them, because the boost bench's runs (about 210 s each)
are the longest that those rows start.

Against the allotments of the architecture's simulation-time budget, the
whole run on 85c5d3e spent 1,983 s on func (1,300 allotted), 641 s on dac
(600) and 757 s on the drawn-block configurations (700), and less than
allotted on trim (1,454 s of 3,300), boost (625 s of 700) and the gain,
loop, settle and startup benches (798 s of 1,100). The budget allows
allotments to move between benches while the total holds, and the total was
7,041 s of the 9,000 s.

53 Boost-loop figures from the trim bench's sweep
=================================================

The boost loops had rows only for their stability and for the output stack
at nominal, so the offset that opened the NMOS branch on sample 8 (design
note 46) showed only as output error. The trim bench's ramp now also reads
the output devices' drains (xn, xp), the held drains of the summing diodes
(yn, ya) and the OTA output, and prints, for each sample at the code that
its trim found: each loop's offset at 0.3 V (boost_n_offset_mv, xn - yn, and
boost_p_offset_mv, xp - ya), the lowest hold over the sweep (hold_n_min_v,
yn, and hold_p_min_v, VDD - ya), and drain_min_v, the lowest of xn while the
output is 0.2 V or more above ground and of VDD - xp while it is 0.2 V or
more below VDD. The nets are read by the names that the extracted OTA keeps
(xcore_xn and the like, from the labels of its core), or inside xcore when
the OTA is a schematic. A netlist whose OTA lacks one of them fails the run
before ngspice starts, and pytest covers that case. Three project rows hold
the figures: the sigma of each loop's offset at most 6 mV and the drain
margin at least 0.05 V, on 20 samples at every corner, after the boost-loop
budget of the architecture (section 4.3). CI gains no run.

On the present OTA the three rows miss (`signoff sim signoff/telvane.toml
trim --corner C`, 20 samples, drawn blocks extracted, commit c201a3b):

==========  ===============  ===============  ===============  ===============
Corner      xn - yn sigma    xp - ya sigma    Lowest drain     Lowest hold yn
==========  ===============  ===============  ===============  ===============
tt          24.5 mV          7.19 mV          0.010 V (s8)     0.064 V
ss_cold     26.6 mV          7.56 mV          0.029 V (s8)     0.079 V
ff_hot      24.2 mV          6.84 mV          0.000 V (s8)     0.028 V
==========  ===============  ===============  ===============  ===============

Samples 8 and 5 fall below 0.05 V at every corner. The sigmas match those
that the review read from operating points at code 32 (24.5, 26.6 and 24.2
mV, and 7.2, 7.6 and 6.8 mV). The rows are listed in signoff/pending until
the boost amplifiers and their hold references are redesigned.

54 Boost amplifiers and hold references for the boost-loop budget
=================================================================

The NMOS boost amplifier passed only its yn side's current to bno, through
two copies of a 2/1 lvt diode against a separate bias unit (MBU2). The
diodes' mismatch was multiplied by two and by their gm/ID over the pair's,
and MBU2 against the tail added to it, so xn - yn had a sigma of 24 to 27
mV (design note 53). The PMOS amplifier was already an NMOS pair into a PMOS
mirror, but its 1/2 lvt loads ran at gm/ID 11 with 7.7 mV of threshold sigma
each. Both hold references were small diodes (MPX and MNX, 2/1) on a fixed
0.25 uA, so each carried its own mismatch and the hold fell as the summing
diode's current rose near the top of the range.

The NMOS amplifier now sends both input currents to bno at unity gain. A
16/2 PMOS pair works into two 6/3 lvt diodes. The yn side's diode is copied
to sink from bno, and the xn side's is copied through a 2/4 PMOS mirror
(MBM1, MBM2) that sources into bno. The xn side's path passes three mirror
poles near 10 MHz, so the tail is two bias units (1 uA) and a 16 x 16 um MIM
on bno holds the loop near 1.8 MHz. The PMOS amplifier keeps its structure
with 2/4 inputs and 12/2 loads in weak inversion, whose low Vsg leaves the
inputs their Vds with the NMOS fast and the PMOS slow. MNX (4/8) is fed by
MNY, a 4/6 copy of MNA's current, through a 2/16 PMOS mirror, and MPX
(24/8) by MPH, a 5/4.5 copy of MPA's current, through a 2/16 NMOS mirror,
so both holds follow their diodes' current. The sizes and their reasons are
beside the devices in the OTA's netlist. The OTA layout was redrawn with the
new devices in the same rows (Telvane layout, section 5), DRC and LVS clean.

Figures with the drawn blocks extracted (`signoff sim signoff/telvane.toml
trim --corner C`, 20 samples, on the merged netlist before the commit):

==========  ==============  ==============  ===========  ===========  ==============
Corner      xn - yn         xp - ya         Lowest       Lowest       Output error,
            mean, sigma     mean, sigma     drain        hold yn      worst sample
==========  ==============  ==============  ===========  ===========  ==============
tt          -0.3, 4.58 mV   +1.6, 3.82 mV   0.070 V      0.074 V      5.45 mV
ss_cold     -2.3, 4.72 mV   +1.1, 3.96 mV   0.056 V      0.062 V      5.80 mV
ff_hot      +2.8, 4.51 mV   +1.9, 3.87 mV   0.080 V      0.088 V      8.03 mV
==========  ==============  ==============  ===========  ===========  ==============

Every one of the 60 samples, sample 8 included, now meets the 12 mV output
error, and the offset over temperature at ff_hot fell from 2.98 to 1.34 mV.
On the boost bench (OTA core schematic) the NMOS loop gave 70.4, 69.5 and
68.0 degrees at tt, ss_cold and ff_hot with its unity gain at 1.75 to 1.83
MHz, and the PMOS loop 73.0, 69.9 and 73.8 degrees at 2.19 to 2.33 MHz. At
the fs crossing (slow NMOS, fast PMOS, 1.14 V, 0 C) the loops gave 75.1 and
73.0 degrees, the NMOS pair 0.10 V across it with its mirror poles at 9.4
to 12.2 MHz, and the PMOS amplifier's inputs 0.39 V of Vds with its mirror
pole at 6.3 MHz (operating points from the run folders). The supply current
at tt rose from 25.1 to 26.2 uA.

Two targets of the boost-loop budget are still missed and are listed in
signoff/pending. The holds are PTAT: sized so that yn stays below about
0.10 V at ff_hot, where a higher hold leaves the NMOS cascodes no room at
0.1 V output and the loop no unity crossing, yn falls to 0.062 V at
ss_cold. MNX at 2.5/8 and 3/8 gave 0.086 and 0.080 V at ss_cold but no
crossing at ff_hot, and 4/8 is the design. A hold flat over temperature
was not tried. The lowest holds also vary with a sigma of 1.9 to 2.9 mV
against the 2 mV target, because the copy devices (MNY against MNA, MPH
against MPA) and MPAC's own 1.9 mV add to the references' share. At the sf
crossing (fast NMOS, slow PMOS, 1.14 V, 0 C) the PMOS loop still has no
unity crossing near the top of the range, and the stack there fell from
94.9 to 87.9 % because the hold no longer falls at the top; at 1.32 V and
70 C with the same skew the stack gives 94.8 %. Both are listed open (corner
notes, section 3).

The whole run of .ci/run on 07e72ad moved other rows as well (against the run
on 85c5d3e). The main loop's phase margin fell from 71.5, 70.5 and 70.9 to
68.3, 65.3 and 68.2 degrees, the probe-lifted margin from 58.5, 56.8 and
56.7 to 54.1, 50.0 and 54.1 degrees (45 required), the settling at ss_cold
rose from 7.45 to 8.04 us, the supply current at tt from 25.1 to 26.2 uA and
the power-down current from 1.15 to 2.22 nA (20 nA allowed), while the
output error, the gain at ff_hot (53.3 to 53.8 dB) and function at ff_hot
(4.34 to 4.07 mV) improved. The copy devices MPH and MNY hang their gates on
dpa and dna, which are mirror poles of the main loop, and the boost loops
now cross near 1.8 and 2.3 MHz instead of 2 to 4 MHz; either may have taken
the margin. The probe-lifted margin at ss_cold keeps 5 degrees above its
limit. Design note 75 separates the two causes.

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

60 Decoder leakage on vmax
==========================

With the decoder moved to vmax, its 13 off pfet_01v8 of 0.42/0.15 um drew
23.5 nA from vmax at ff_hot in range 1 (leak bench, vmax from a bench
source), 1.8 nA each with 1.89 V across them. The well switch carries that
current, and each millivolt it drops raises the leakage of every deselected
node. Every decoder PMOS is now 0.42/0.35, which leaks 4.5 pA, and the
decoder and mux together draw 0.2 nA from vmax. The slowest gate drive at
ss_cold reaches 90 % of vmax 77 ns after en, well inside the mux_en gap.

61 Leak bench on the whole analog cell
======================================

The leak bench was first moved onto telvane_analog, so that vmax carried
its whole load and the bus the real buffer input. Each of its six operating
points took about 1,300 Newton iterations (45 s at tt), and one dc sweep
through the cases took longer, since its points fell back to transient
operating points. At ss_cold in range 1 and with vdd18 at 0 V several
points fell back to a transient operating point, and the deselected node
currents read 9 to 15 nA against a few picoamps, different on each of the
seven identical channels. The bench now holds the supply block, the 13
level shifters, the decoder, the mux and the pad without the buffer, and a
run takes 3 to 5 s. At tt and ff_hot it gives the same figures to three
digits as the whole cell (0.770 nA at ff_hot in range 1).

62 Open-well fault outside the mux cell
=======================================

The mux has no vdd pin, so an open channel's well cannot be put on vdd
inside cells/telvane_mux.spice. A net named vdd there is local to the
subcircuit, and the wells would float on the node and bus junctions. The
planted fault therefore wires the mux's rail pin to vdd in telvane_analog,
as it was before the second range. Run on the whole analog cell at ff_hot in
range 1, it gave 233 nA against 0.770 nA without it, and 37.8 nA at tt in
range 0. Because the leak bench no longer holds the analog cell (design note
61), the fault is not listed in signoff/telvane.toml.

65 Supply current from vdd18 over its target
=============================================

With the buffer on vdd18 the current from that rail peaks at 36.2 uA at tt,
against 30 uA (supply bench, range 1, drawn blocks extracted), and 31.7 uA
at ss_cold and 41.7 uA at ff_hot. The same figures came from the buffer of
the first range run whole at 1.8 V before the second range was wired, with
its vdd at 1.80, 1.71 and 1.89 V. The peak sits just above the handover, at
1.55 V, where range 0 peaks at 26.3 uA near 0.95 V. Operating points of the
schematic at those two inputs split the rise of 8.8 uA as follows.

==============================================  ==========  ==========
Branch                                          Range 0     Range 1
==============================================  ==========  ==========
Generator supply (MEN), all of it               7.47 uA     12.52 uA
Clamp-reference followers (RR1 and RR2)         1.85 uA     3.71 uA
Fade (MPFD, MPFC, MPFS)                         0.57 uA     2.21 uA
Reference mirror and its copies (MPR, MPO)      2.73 uA     4.53 uA
OTA summing diodes (MPA, MPB, MPBC)             4.12 uA     5.45 uA
OTA output devices (MPO1 to MPO3)               1.22 uA     2.70 uA
==============================================  ==========  ==========

Most of the rise is the generator, whose taps and follower resistors are
fixed fractions of VDD, so its currents grow with the rail as the
architecture foresaw (design review M13). The rest is the output stack and
summing diodes, which carry more with 0.6 V more of Vds. A generator that
drew its range-0 current in range 1 would still leave about 31 uA, so the
input stage needs range-dependent taps or generator resistors, and the
output stack must also give back about 1 uA. This is a change to the drawn
input stage and OTA and is not made here.

66 Bias line pb higher in range 1
=================================

One pb unit (a 2/8 pfet_01v8_lvt at 0.5 V of Vsd, placed in the oppoint
bench) carries 0.5029 uA in range 1 against 0.4933 uA in range 0 at tt, a
change of 1.94 % against the 1 % that design review R21 asks for (1.52 % at
ff_hot). The change is the same at codes 0, 32 and 63, and the power-down
switch and the trim inverters add nothing, since their gates now come from
level shifters on vmax. The cause is the NMOS copy that feeds the pb diode
(MNC1 and MNC2, 2/8 nfet_01v8 on nb). Its drain is the pb line, which sits
one PMOS Vsg below vbuf, so its Vds rises from 0.45 V to 1.04 V in range 1,
while the ibias diode it copies sits at 0.66 V, and channel-length
modulation adds 1.9 % to the whole pb line. A cascode on that copy, or a
copy of its Vds on the ibias diode, would hold the line within the 1 %. This
is a change to the bias block and is not made here.

67 Error step across the handover at 1.8 V
==========================================

The untrimmed error at code 32 changes sign where the tail moves to the NMOS
pair, and at 1.8 V that step is three times as large as at 1.2 V. On the
input bench at tt the error runs from +3.3 mV at 0.3 V to -7.5 mV above the
handover at 1.8 V (range 1, handover at 1.48 V), against +1.4 mV and
-2.3 mV at 1.2 V (range 0, handover at 0.91 V). The trim zeroes the error at
0.3 V, so a part trimmed in range 1 starts about 11 mV below its node above
the handover, before any mismatch, against the 12 mV of output_error_r18.
The step has not yet been traced to a device. The trim of range 1 on its
samples will show whether the row holds.

68 Recovery from a wrong range measured against the node
========================================================

The first wrong_range bench timed the recovery as the last exit of the pad
from 1 mV around the node selected afterwards (0.3 V). At ff_hot it printed
7.9 us, yet the pad ended 3.45 mV from the node, which is the part's own
offset at code 32 and not a trace of the wrong range. The last exit it found
was the pad passing through the band on its way to that offset. The bench
now takes the pad's settled value for the node from an operating point in
the final state (each source's dc value is its final level) and times the
recovery against that value, and prints the offset apart.

69 Settling in range 0 moved by the channel gate drive
======================================================

With the benches on the new ports, the settling bench in range 0 at tt gave
6.95 us against the 7.43 us recorded before the second range. That is a move
of 0.48 us, where the architecture allows a tenth of the 2.57 us margin
(0.26 us). With vdd18 at 0 V the same deck gives 7.42 us, so the whole move
comes from vmax: with vdd18 present the decoder drives the channel gates to
1.8 V instead of 1.2 V and the channel's resistance falls, as the
architecture says it will for the on-resistance. The step that moves is the
last, from 0.7 V back up to VDD - 0.1 V (7.42 to 6.81 us), and the worst is
now the step from 0.3 V to VDD - 0.1 V. The deck is left as it is, since the
move is in the row's favour and belongs to the mux, not to the bench.

70 Range-1 operating points with the first supply block
=======================================================

With the first cut of telvane_supply, every cold operating point in range 1
failed dynamic gmin stepping, true gmin stepping and source stepping and fell
back to a transient operating point, about 25 s of CPU each at tt. The
range-1 trim bench at tt had not finished its trim after 30 minutes. The run
folder's deck, repeated under signoff's start-up file with two operating
points, took 54 s. With the supply block replaced by resistors from vdd18 to
vbuf and vmax and the kit level shifters kept, the same two points converged
by dynamic gmin stepping in 9.5 s, so the supply block itself held the
solver. Nodesets on vbuf and vmax let true gmin stepping converge (27 s);
nodesets on the hold latch as well made it worse (72 s). The supply block of
design notes 57 and 58 (own level shifter, logic PMOS at L = 0.35 um, vmax
decoupled to vdd18, fingered switches) converges by dynamic gmin stepping in
8.4 s for the same two points, and the range-1 trim bench at tt ran in 113 s
of CPU. No single device of the first cut was shown to be the cause.

71 Open-well fault and the channel-select wiring
================================================

The mux cell has no vdd pin, so an open channel's well cannot be put on vdd
inside it (design note 62), and the leak bench, which carried its own copy of
the rails, shifters, decoder and mux, could not see a slip in the analog
cell's wiring. The rails, the thirteen level shifters, the decoder and the
mux are now one wiring cell, telvane_select, which both telvane_analog and
the leak bench instantiate. The planted fault tests/faults/mux_open_well_on_vdd.patch
wires that cell's mux to vdd instead of vmax. At ff_hot in range 0, with the
deselected nodes at VDD18, the leak bench gave 233 nA with the fault and
0.770 nA without it (`signoff sim signoff/telvane.toml leak --corner ff_hot`,
schematic, the fault applied by hand to a copy of the project).

72 Whole-macro bench in both ranges
===================================

The func bench selects eight nodes in turn through the logic, three in range
0 (0.1 V, VDD/2 and VDD - 0.1 V), four in range 1 (0.3 V, VDD18 - 0.1 V,
VDD18/2 and 0.2 V) and one more in range 0 (0.35 V), so it changes range both
ways through the break of the logic. A channel closes 6.5 us after the range
pin moves, and the error is read 10 us after each channel closes. The run is
128.5 us, against 116 us before. At tt it gave 7.16 mV, set by the node at
VDD18 - 0.1 V, where the untrimmed error of range 1 is largest (design note
67), and took 1,580 s of CPU with the machine loaded (`signoff sim
signoff/telvane.toml func --corner tt`, drawn blocks extracted).

The bench first also read the pad 20 us after each change of range for the
range_change row. At code 32 that reading holds the untrimmed offset of the
range at the node (3.46 mV at 0.3 V in range 1 at tt), so the row could not
show settling, and the func bench cannot search a trim code. range_change now
has its own bench (benches/range_change.sp), which drives the analog cell
through the logic's sequence from sources and compares the pad 20 us after
each change of range with its settled value 55 us after it: 0.013 mV and
0.022 mV at tt, 150 s of CPU.

The first 40 us of the func deck (power-up and two channels in range 0) were
run on the release and on the second range, each from its run folder with
the machine loaded the same way. The second range took 37,020 Newton
iterations at 9,945 time points in 522 s of CPU, against 34,531 at 9,291 in
398 s. The rails and level shifters thus cost about a fifth more time a
point and a few per cent more points. A step limit of 100 ns instead of 20 ns
was tried on the release: with the machine loaded it had used 654 s of CPU
when signoff stopped it at 30 minutes, against about 560 s for the whole run
with the default limit, so it was dropped.

73 CPU time of the operating points and ramps
=============================================

The rails and the thirteen level shifters sit in every bench of the macro,
and the range-1 rows add their own runs, so the CPU time of CI rose. At tt
the trim bench's nominal run took 60 s of CPU on the release and 77 s with
the second range (both with the machine loaded in the same way). Its
operating points are cold in signoff's HSPICE compatibility mode, and the
first plain Newton pass of each never converged before dynamic gmin stepping
took over, so the deck now skips it (option noopiter). Its output-error
ramp now runs at 10 mV/ms with a 200 us step limit, against 5 mV/ms and
100 us. The figures of the nominal run at tt are below (`signoff sim
signoff/telvane.toml trim --corner tt --samples 0`, drawn blocks extracted).

==================  ==========  ==========  ==========  ==========
Figure              5 mV/ms     10 mV/ms    20 mV/ms    10 mV/ms,
                                                        noopiter
==================  ==========  ==========  ==========  ==========
error_max_mv        2.3858      2.3847      2.3599      2.3847
iin_max_na          9.4473      9.4448      9.6891      9.4448
boost_n_offset_mv   0.7532      0.7534      0.7535      0.7534
offset_trimmed_mv   0.0443      0.0443      0.0443      0.0443
CPU, s              76.6        58.4        43.1        40.2
==================  ==========  ==========  ==========  ==========

At 20 mV/ms the error and the node current move by 25 uV and 0.24 nA, which
is the ramp's lag, so 10 mV/ms was kept.

75 Phase margin taken by the hold-reference copies
==================================================

The boost-amplifier redesign of design note 54 lowered the main loop's phase
margin at ss_cold from 70.5 to 65.3 degrees and the probe-lifted margin from
56.8 to 50.0 degrees. Two causes were open: the copy devices MPH and MNY,
whose gates hang on the mirror poles dpa and dna, and the boost loops'
lower crossing. Each was tried once in a copy of the loop bench's run folder
(`signoff sim signoff/telvane.toml loop --corner ss_cold`, drawn blocks
extracted, commit 75d55cb), repeated under signoff's start-up file.

===========================================  ===========  ===========  =========
Run, ss_cold, loop bench                      20 pF        Lifted       Worst Vin
===========================================  ===========  ===========  =========
as drawn                                      65.30 deg    50.01 deg    0.75 V
MPH and MNY gates on copies of dpa and dna    67.87 deg    53.49 deg    0.75 V
boost-loop MIMs on bng and bpg at half area   65.32 deg    49.76 deg    0.75 V
===========================================  ===========  ===========  =========

The copies were fed by ideal unity-gain sources in the scratch netlist, so
the bias and the holds stayed as drawn and only the gate capacitance left
dpa and dna. MNY (4/6) adds half again to the gate area on dna (MNA and
three MNO, 48 um2), and MPH (5/4.5) a quarter to that on dpa. Together they
take 2.6 of the 5.2 degrees lost into 20 pF and 3.5 of the 6.8 degrees lost
with the probe lifted. Halving the boost MIMs moved the PMOS boost loop's
crossing at 0.75 V from 1.89 to 2.42 MHz (Tian injection at bpg in the same
folder) and left the main loop's margin within 0.3 degrees, so the boost
loops' crossing does not take the margin. The same injection at bng gave no
crossing for the NMOS loop in the extracted netlist, so its move was not
measured. The remaining 2.6 and 3.3 degrees were not traced. The
candidates not yet run are the larger boost-amplifier input gates on the
cascode sources (MBB2, 16/2, on xn, and MBA2 on xp) and the redrawn
wiring, which couples 3.4 fF from bng into dna.

Taking the copies' gate area off dpa and dna would restore about half of
the loss. Halving MPH and MNY would return roughly half of their share, but
it raises the holds' copy error by about 1.4 times, where the hold sigma
already misses its 2 mV target (design note 54). A larger C_out lowers the
crossing instead, at the cost of settling, which is 8.04 us at ss_cold
against the 10 us limit. Either is a change to the drawn OTA. The
probe-lifted margin keeps 5 degrees above its 45 degree limit as drawn.

76 Output error above the handover
==================================

Above the handover the trim no longer acts, and the trim bench gives at
VDD - 0.2 V a mean of -1.5, +0.5 and -3.9 mV and a sigma of 2.2 to 2.4 mV at
tt, ss_cold and ff_hot, against the 1.5 mV sigma that the architecture
budgets for the NMOS pair and its loads (section 4.3). The error was split at
tt on the trim bench's 20 samples (`signoff sim signoff/telvane.toml trim
--corner tt -j 1`, drawn blocks extracted, commit 75d55cb). Each sample's
run folder was simulated again under signoff's start-up file at Vin = 1.0 V
with the code that its trim found, once as drawn and once with the
threshold shifts of one group of devices set back to their nominal values
by `alter` (resistor segments by their resistance), which keeps every other
draw. The repeat read every sample's trim residual to the bench's printed
digits (0.1 uV) and sample 1's error at 1.0 V within 2 uV of the bench's
ramp.

The groups add up linearly: on every sample the sum of the group terms
lies within 0.035 mV of the run with every group nominal. The table gives
the spread of each group's term over the 20 samples.

======================================================  ===========  ==========
Group, tt, Vin = 1.0 V, 20 samples                      Sigma, mV    Mean, mV
======================================================  ===========  ==========
all mismatch                                            2.30         -1.51
NMOS pair                                               0.55         +0.07
MPB, the NMOS pair's diode on the inn side              1.18         +0.09
MPBC, MPB's copy into dna                               1.22         +0.42
MPA (MPAC 0.01)                                         0.58         +0.16
MPO1 to MPO3                                            0.31         -0.07
MNA, MNAC, MNO1 to MNO3                                 0.57         +0.14
bleeds                                                  0.40         -0.08
boost amplifiers, hold references, copies, cascodes     0.23         -0.02
return sources, sinks and their resistors               0.06         -0.03
rest: PMOS pair, tails, switch, generator, fade, DAC    0.53         +0.01
======================================================  ===========  ==========

The NMOS pair and its loads take 1.81 mV sigma, and the MPB to MPBC mirror
alone 1.74 mV of it. That mirror carries the NMOS pair's inn side into dna
and is not trimmed anywhere, because it lies in the NMOS pair's path only.
MPB was widened to 40/2 for headroom (OTA netlist), which puts it in weak
inversion, so its threshold mismatch (1.2 mV sigma for pfet_01v8_lvt at
80 um2) reaches the input almost one for one instead of the half that the
architecture assumed for loads at gm/ID 12. The mirrors shared by both
paths (MPA with MPO, MNA with MNO) are nulled by the trim at 0.3 V and come
back as the DAC fades, 0.6 to 0.7 mV sigma in all. The boost loops take
0.23 mV, well inside their 2.0 mV at 3 sigma, and the return sources
0.06 mV. The trim code moves the error at 1.0 V by at most 0.16 mV, and the
current drawn from the node at 1.0 V (7.8 nA mean, 2.9 nA sigma) is
included in the return-source and rest terms. Bringing the pair and its
loads to the budget's 1.5 mV needs the MPB to MPBC mirror at 1.40 mV, about
1.6 times its area at the same current density. The shared mirrors, bleeds,
boost loops and the rest add about 1.1 mV that no line of the budget above
the handover holds. Range 1 has the same budget and the same devices.

77 Offset between the two pairs' paths
======================================

The mean of the error above the handover is systematic. With every device
nominal at code 32 (operating points in a copy of the trim bench's deck on
the extracted netlist, with mismatch switched off and the headers of the
trim, loop and sweep runs above for tt, ss_cold and ff_hot), the error steps
at the handover and is nearly flat on either side of it.

=========  ==============  ===================  ====================  ===========
Corner     At 0.3 V        At VDD - 0.2 V       Step at the handover  Change
                                                                      beside it
=========  ==============  ===================  ====================  ===========
tt         +1.37 mV        -2.21 mV             -3.58 mV              0.36 mV
ss_cold    +0.73 mV        -0.14 mV             -0.87 mV              0.40 mV
ff_hot     +3.41 mV        -4.55 mV             -7.96 mV              0.52 mV
=========  ==============  ===================  ====================  ===========

The trim nulls the PMOS pair's path at 0.3 V and fades, so above the
handover the error is the nominal value in the second column plus the
mismatch terms of design note 76 (at tt the 20 samples' mean is -1.51 mV
against the nominal -2.21 mV). The last column is the largest change of
the error from 0.3 to 0.5 V and from VDD - 0.25 to VDD - 0.1 V, so finite
gain and CMRR take at most 0.4 mV (0.5 mV at ff_hot, with the end loss at
VDD - 0.1 V), and the step between the paths sets the mean. Which devices
set the step was not run.

78 Selected-node current at the fast-N, slow-P cold crossing
============================================================

At the fastn_cold crossing (sf, 1.14 V, 0 C, res and cap high) the trim
bench reads up to 63.7 nA from the selected node, and more than 20 nA on all
40 samples, against 24.1 nA at ff_hot. A nominal ramp at code 32, with
zero-volt sources in the extracted input stage in series with each return
source and each shift sink (`signoff sim tools/crossings.toml sweep --corner
fastn_cold --samples 0`, its run folder copied and repeated under the
start-up file), puts the peak at the top of the range: 37.4 nA at 1.04 V
(VDD - 0.1 V), rising from 12.2 nA at 0.95 V and 18.2 nA at 1.00 V.

The fade stops half way there. The sinks carry 760 nA at the clamp and
fall as the fade starts, but below 0.96 V their current levels off near
370 nA (368 nA at 1.04 V) and dg stays at 0.56 V, so the fade has taken all
it can. The return source on inp, which needs 0.1 V across its device, has
0.100 V at 0.99 V and 0.055 V at 1.04 V, leaves saturation and supplies
330 nA against the sink's 368 nA, and the node supplies the difference. The
return source on inn loads the output with the same 35 nA. Below 0.95 V
the node sees -5 to +10 nA. The same ramp at ff_hot (`signoff sim
signoff/telvane.toml sweep --corner ff_hot`, copied the same way) brings the
sinks to 0.2 nA by 1.20 V and peaks at 9.6 nA at 1.08 V, inside the fade,
so the 24.1 nA there comes from mismatch of a single sample, while at
fastn_cold the residual shift at the top is systematic and mismatch only
moves it. For the selected_input_current row, the fastn_cold current is an
incomplete fade at VDD - 0.1 V with the slow PMOS return source starved.
The fade must take the whole reference away at that crossing, or begin
earlier, before the row can hold there.

79 Mismatch draws of the second range
=====================================

signoff draws each device's mismatch in netlist order from a fixed seed, so
a device added ahead of another moves that device's draw. telvane_select,
with the supply block and the thirteen level shifters, sits ahead of the
buffer's blocks, so every sample of the sampled rows is now another draw of
the same statistics, and a sample number names a different part than
before. In the run of .ci/run on 6c81492 (drawn blocks extracted),
selected_input_current gave at most 17.8 nA over the 60 samples (16.7,
16.1 and 17.8 nA at tt, ss_cold and ff_hot), against 24.1 nA and 3 of 60
samples over 20 nA on the draws before the second range. signoff judges the
row met on the present draws, so it left signoff/pending. The earlier draws
show that the row has little margin at ff_hot, and the fastn_cold crossing
(design note 78) stays listed. The other sampled rows moved in the same
way: boost_n_offset_sigma 5.04 mV against 4.72 mV at ss_cold, output
drain margin 54.4 mV against 56.4 mV, and offset_over_temperature 1.35 mV
with 11 of 60 samples outside against 1.34 mV and 9. These are not compared
against the architecture's tenth-of-margin target for range 0, which holds
for nominal runs.

80 Rows of range 0 with vdd18 present
=====================================

The architecture asks that each row of range 0 stay within a tenth of its
margin of its value before the second range, with vdd18 present. The
nominal rows of two runs of .ci/run on this machine, 75d55cb (before the
second range) and 6c81492 (drawn blocks extracted in both), were compared
row by row at each corner. The rows that moved by more than a tenth of
their margin are below.

=======================  =========  ===========  ===========  ============
Row                      Corner     75d55cb      6c81492      Tenth of
                                                              margin
=======================  =========  ===========  ===========  ============
startup                  ss_cold    0.057 mV     0.276 mV     0.094 mV
model_agreement          ss_cold    0.094 mV     0.246 mV     0.091 mV
model_agreement          ff_hot     0.344 mV     0.422 mV     0.066 mV
output_stack_current     ss_cold    97.73 %      97.28 %      0.27 %
settling                 tt         7.43 us      6.95 us      0.26 us
=======================  =========  ===========  ===========  ============

The settling move is in the row's favour and comes from the channel gates
driven to vmax (design note 69). The other three were not traced, and the
item is listed in signoff/pending. Every other nominal row moved by less
than a tenth of its margin: open-loop gain at most 0.30 dB, phase margin at
most 0.25 degrees (0.61 degrees with the probe lifted, against a margin of
9 degrees), supply current 0.02 uA, noise, the boost-loop rows, mux
on-resistance, trim fade, power-down current, pair overlap, hysteresis and
tail headroom. deselected_leakage moved from 0.712 to 0.758 nA at ff_hot,
which the architecture excepts, since its bench now holds nodes at VDD18.
function is not compared, since its bench now selects nodes of both
ranges, nor are the sampled rows, whose draws moved (design note 79).

81 CPU time of CI with the second range
=======================================

The architecture holds CI with the second range to at most 1.2 times the
CPU seconds of 75d55cb's CI on the same machine. Both were timed on this
project's development machine (8 cores, AMD EPYC, 24 GiB) with
`env HOME= CI=true /usr/bin/time -v bash .ci/run` on a fresh clone.
75d55cb ran with nothing beside it, so `signoff lock` was N/A, since its
locked copy predates vdd18; for its last ten minutes or so, when it ran
three to five jobs, up to five single-thread ngspice runs of the trials
below ran beside it on cores it left idle. 14f7004 ran with the shared
folder beside it and nothing else on the machine.

==========================  ============  ============
Figure                      75d55cb       14f7004
==========================  ============  ============
user + system time, s       8,732         15,581
wall time, s                1,634         2,224
bench seconds, telvane      7,638         14,253
bench seconds, drawn        938           903
blocks' configurations
==========================  ============  ============

The ratio is 1.78, against 1.2 (10,478 s). On 2 cores the same work needs
at least 7,790 s, 130 minutes, with perfect packing, above the 120 minutes
that CI must end in there. The bench seconds split as follows.

===============================================  ============  ============
Bench                                            75d55cb, s    14f7004, s
===============================================  ============  ============
func, 3 corners                                  2,333         3,301
trim, range 0, 60 runs                           2,068         1,606
trim_r18, range 1, 30 runs                       --            1,360
boost                                            837           1,288
dac, range 0 (10 samples) and range 1 (5)        976           858 + 775
gain, range 0 and range 1                        369           541 + 940
loop, range 0 and range 1                        364           527 + 846
settle, range 0 and range 1                      163           190 + 197
model, range 0 and range 1                       149           159 + 221
startup                                          113           89
wrong_range, range_change                        --            641
powerdown, oppoint, powerup, rails, shifter      44            304
the rest (input, fade, noise, supply, leak,      222           395
mux_ron, logic, flow, trim_vdd18_off)
===============================================  ============  ============

The table's range splits come from the run folders' times and add up to
within 15 s of the bench totals; the rest of 14f7004 is 395 s. The range-1
runs and the new benches add about 5,200 s, against the architecture's
estimate of about 2,400 s: trim_r18 took the 1,350 s estimated, but the
range-1 dac runs took 775 s against 360 s, and gain, loop and settle 1,983
s against about 340 s, since the range-1 sweeps of gain and loop hold 141
and 33 points against 81 and 21, and each point costs more. The rest is
the runs of range 0 made slower by the rails and thirteen level shifters in
every bench of the macro: func by 41 %, boost by 54 % and gain and loop by
about 45 %, while trim became faster with the ramp of design note 73. In
the gain bench at tt, nine operating points of the same deck took 9,442
Newton iterations against 8,664 on 75d55cb, and the matrix load 9.0 s
against 6.7 s, so the points cost about 30 % more each, nearly all of it in
the dynamic gmin stepping that each cold operating point goes through.

Three ways to cheaper operating points were tried on copies of CI's run
folders, under signoff's start-up file, and none was kept. Nodesets on
vbuf and vmax, with and without the first Newton pass, left the gain deck's
nine points as slow as before (18.5 to 22.4 s). Nodesets on all 1,028
nodes of the macro from an operating point at 0.3 V cut the iterations to
6,199, with five of the nine points still in gmin stepping and the same
gain to the printed digit, but need a second pass of the deck to write
them. A gmin factor of 100 instead of 10 took the whole range-1 gain run at
tt from 260 to 239 s and the loop run from 172 to 169 s, but the dac run
from 99 to 116 s. A transient operating point (100 ns steps for 10 us) was
slower than gmin stepping. No bench was cut, since each run serves a row
of the specification or of the second range at the sample counts of the
architecture, and a coarser sweep would weaken its row. The CPU budget is
listed open in signoff/pending.

82 One operating point for each input in the loop bench, and two cuts
=====================================================================

Design note 81 left CI at 1.78 times the CPU time of 75d55cb. The loop
bench took four cold operating points at each input, one for each of
Tian's two injections into each load, and the boost bench four, one for
each injection into each boost loop, although every one of them solves the
same circuit. ngspice's ac analysis always solves its own operating point,
and under signoff's start-up file every point of a .dc sweep is cold too: a
copy of the dac deck that stepped the code as one swept source read the
same offsets to the printed digit and took 35,095 iterations for 64 codes
(`signoff sim signoff/telvane.toml dac --corner tt --samples 2`, drawn
blocks extracted), as many as 64 separate operating points. Solver options
were tried on 8 codes of that run folder under the start-up file: a plain
Newton pass of up to 500 iterations before gmin stepping (itl1 = 500) never
converged and doubled the iterations; source stepping (gminsteps = 0)
failed and fell to a transient operating point; a gmin step limit of 20
iterations (itl2 = 20) cut them by 13 % on those 8 points and was not tried
further. None was kept.

ngspice's S-parameter analysis (sp) solves one operating point and then the
admittance matrix Y of the circuit at every port and frequency. The loop
deck now cuts the loop by a series port, looks in at the inverting input
by a shunt port and at the pad by a third. Tian's two injections are then
the two-port's responses to a series 1 V with the shunt port open and a
shunt 1 A with the series port shorted, and the loads (20 pF and 2 pF) go
onto the pad's port before it is left open. The equations are in the deck's
header. The series port's 1 Ohm reference closes the loop at DC, where it
carries only gate current; the shunt ports' 1 TOhm references, held at the
input voltage, draw under a picoampere. Three things failed on the way. A
loop closed at DC by a 1e12 H inductor made every operating point fail
dynamic gmin stepping and fall to true gmin stepping (2,450 against 593
iterations for the same point). `meas sp` crashed ngspice with a
segmentation fault, so the deck finds the 0 dB crossing and the phase there
by the same linear interpolation in frequency that `meas ac` uses. And a
`.save` list that names only a few vectors leaves out the port matrices, so
the deck saves everything.

The new loop deck was run at tt beside the old one (`signoff sim
signoff/telvane.toml loop --corner tt`, both ranges, drawn blocks
extracted, commit 37865dd with the new deck copied in):

==============================================  ============  ============
Figure, tt                                      old deck      new deck
==============================================  ============  ============
phase_margin, range 0 and range 1               68.530,       68.530,
                                                70.841 deg    70.841 deg
probe-lifted margin, range 0 and range 1        54.468,       54.468,
                                                57.744 deg    57.744 deg
largest difference over the 42 points and       --            1e-4 deg
both loads of range 0
Newton iterations, range 0 and range 1          35,558,       19,387,
                                                46,402        24,869
CPU of the same run folders side by side        241, 345 s    141, 152 s
==============================================  ============  ============

In the run of .ci/run on 957ba23 the loop rows read the figures of the run
of 14f7004 at all three corners in both ranges, to the datasheet's digits,
and so did the input stage's own configuration, which runs the same deck
(73.5 deg at tt).

The boost bench was changed the same way, with four ports, and at tt its
42 boost-loop points agreed with the old deck within 2e-4 dB, 1e-4 degree
and 1e-5 of the unity-gain frequency. It was not kept. In the run of
957ba23 at ss_cold the ports' extra nodes sent two operating points that
gmin stepping had solved before to ngspice's transient fallback, which
signoff warns may leave a node unsettled: the branch-gain point at 0.94 V
read 77.3 dB against 79.3 dB in the run of 14f7004, and the output stack
at VDD - 0.1 V 97.50 % against 97.28 %. The branch-gain points are ac runs
that the ports did not need to change, so the deck went back to its
injection sources, at the cost of its 84 boost-loop operating points.

The range-1 trim bench no longer runs range 0's trim before its own, which
gave the datasheet's offset in range 1 with range 0's code (from the run of
14f7004, datasheet section 6), nor the offset over temperature, which no
row of range 1 reads. In an instrumented copy at tt (two samples, wall
seconds on a loaded machine) these took 16 and 9 to 14 s of a run of about
90 s.

The func bench gives way first, as the architecture plans (simulation time
of the second range). Its run now selects the next channel as soon as the
last one has been read, 10 us after the logic closed it, and no longer
reads the pad a second time 20 us after each change of range, which no row
used; it still selects the eight nodes in turn, near both ends of each range
and at mid-rail, and changes channel and range through their gaps, in
121.6 us against 128.5 us. Its step control was loosened from trtol = 1 to 3
after the runs below (`signoff sim signoff/telvane.toml func`, new schedule,
commit 37865dd with the deck copied in; iterations and time points from
ngspice's own count, which does not depend on the machine's load).

=============  ========  ===========  ===========  =============================
Run            trtol     Iterations   Time points  error_max_mv, tt / ss_cold /
                                                   ff_hot
=============  ========  ===========  ===========  =============================
ss_cold        1         113,180      30,042       -- / 5.020 / --
tt, ss_cold,   2         95,165 to    23,761 to    7.147 / 5.020 / 10.010
ff_hot                   97,530       24,499
tt, ss_cold,   3         85,426 to    20,979 to    7.149 / 5.019 / 10.012
ff_hot                   87,870       21,833
=============  ========  ===========  ===========  =============================

In every run each channel closed within 8 ns of its intended clock edge, so
no latch raced; the bench fails a run whose channel closes more than half a
cycle off. The figures moved by 2 uV at most. trtol = 3 takes a quarter off
the iterations at ss_cold, where the run of 14f7004 took 1,111 s, the
longest single run of CI.

Both commits' CI were then timed on this project's 8-core machine, one
after the other on the same day with nothing else running (`env HOME=
CI=true /usr/bin/time -v bash .ci/run` on fresh clones, the README has the
seconds of each bench). 75d55cb took 13,505 s of user plus system time and
5206fc3 took 23,031 s, a ratio of 1.71 against the 1.2 allowed, and the
func runs of 5206fc3 took 1,232 to 1,289 s each and the boost run at
ss_cold 1,115 s, against 900 s. On an earlier, faster day of the same
machine 75d55cb had taken 8,732 s and 14f7004 15,581 s (design note 81). The budget stays open in
signoff/pending.
