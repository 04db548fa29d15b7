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
