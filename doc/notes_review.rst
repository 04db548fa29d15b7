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
