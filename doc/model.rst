==========================
Telvane buffer model
==========================

The buffer model in telvane/model.py gives the output error against input
common mode, the offset against trim code and the input noise at 10 kHz. It
is a sum of named terms whose parameters come from block benches that the
model bench runs at the same corner. The same bench then simulates the
buffer as built at five inputs and prints the largest difference as
model.agreement_max_mv, which the specification bounds at 1 mV at tt,
ss_cold and ff_hot with nominal devices. Records too long for sign-off
(every trim code at three temperatures, mismatch draws) are taken from the
model by make targets.

1 Equations
===========

The buffer balances where the OTA output current is zero. With the loop
opened at inp and the output held at the input level, that current divided
by the transconductance from inp is the offset of the two pair paths, and
the closed loop adds the drop of the input current and the loop gain. The
model writes it as below, with every table interpolated against Vin.

.. code-block:: text

   e(Vin) = A/(1 + A) [ w_p (V_os,p - dS) + (1 - w_p) V_os,n + V_dac + V_end
                        - I_in (R_s + R_on) ]

   w_p     = x_p (gm/ID)_p / (x_p (gm/ID)_p + x_n (gm/ID)_n)
   V_os,p  = V_p + k_p (Vin - 0.3 V)
   V_os,n  = V_n + k_n (Vin - (VDD - 0.2 V))
   dS      = S_p - S_n
   V_end   = L_lo exp(-(Vin - 0.1 V)/lambda) + L_hi exp(-(VDD - 0.1 V - Vin)/lambda)
   A/(1+A) = G / G_out
   V_dac   = LSB/2 (D(code) - D(32)),   D = 1 + sum_k (1 - 2 b_k) n_k
   LSB     = 2 I_u B_p / G,             I_u(Vin) = I_u i_ref(Vin) / i_ref(0.3 V)
   e_n     = sqrt(e_pairs^2 + e_Rls^2 + e_sinks^2 + e_rest^2)

x_p and x_n are the currents of the two pairs over the PMOS tail, so w_p is
the PMOS pair's share of the input gm. A set trim bit b_k moves its n_k units
from dna to dnb, and the mid-code unit always sinks from dna, so D is zero
at code 32. The DAC unit current follows the reference, which copies the
PMOS tail share, so the correction fades above the handover. R_s is the
10 kOhm node source. The offset against trim code is e at 0.3 V against
code. The noise is the worse of 0.3 V and 0.6 V.

2 Parameters
============

Each parameter comes from one block bench, written and run by
benches/model_bench.py in the corner's process, supply and temperature. The
table below lists the benches.

====================  ==========================================  ==========================================
Bench                 What it runs                                Parameters
====================  ==========================================  ==========================================
input stage and OTA   bias, input stage (schematic core, by       x_p, x_n, (gm/ID)_p, (gm/ID)_n, S_p,
                      name), OTA and DAC at code 32. inp and the  S_n, I_in, i_ref, G, G_out, B_p = G/gm_p
                      held output ramp together at 5 mV/ms from   at 0.3 V, and V_p, V_n, k_p, k_n, L_lo,
                      0.1 V to VDD - 0.1 V, three times: as is,   L_hi, lambda fitted to the open-loop
                      1 mV more on inp, 1 mV more on the output   offset (OTA current over G)
mux channel           decoder and mux, channel 0, +/-20 nA into   R_on against Vin, 10 mV steps
                      the bus, DC sweep of the node
trim DAC              DAC alone, its reference fed with i_ref at  I_u = i_ref(0.3 V)/104, n_k of each bit
                      0.3 V, dna and dnb held at their voltages
                      at 0.3 V, code 0 and each bit alone
noise                 bias, input stage, OTA, DAC and pad,        e_pairs (four pair devices), e_Rls (four
                      10 kOhm source, .noise at 0.3 V and 0.6 V   R_ls halves), e_sinks (both sinks and
                                                                  their degeneration), e_rest
====================  ==========================================  ==========================================

The pair offsets and their slopes are fitted by least squares only where one
pair holds at least 95 % of the input gm, so the handover is left to the
measured gm shares. The end-loss decay lambda is bounded to 10 to 60 mV
(design note 44). The fitted parameters at nominal are listed below (model
bench at commit 09824a6, `make model-params`, schematic).

=====================  ========  ========  ========
Parameter              tt        ss_cold   ff_hot
=====================  ========  ========  ========
V_p, mV                1.478     0.623     3.657
V_n, mV                -1.821    0.251     -4.057
k_p, mV/V              0.07      -0.06     1.17
k_n, mV/V              3.36      2.86      4.24
L_lo, mV               -0.214    -0.212    -0.340
L_hi, mV               -0.440    -0.552    -0.630
lambda, mV             60.0      60.0      45.6
A/(1+A), range         0.967 to  0.977 to  0.946 to
                       1.016     1.015     1.012
B_p                    2.863     2.765     2.771
handover (x_n = 0.5)   0.879 V   0.760 V   1.006 V
largest I_in, nA       9.89      10.92     9.20
largest R_on, kOhm     26.9      76.4      14.5
I_u, nA                4.761     4.469     4.838
n_5 (bit 5), units     31.92     31.47     32.02
LSB at 0.3 V, mV       0.2814    0.2705    0.2970
DAC left at the top    3.8 %     4.4 %     4.2 %
=====================  ========  ========  ========

A/(1+A) departs from one by more than the loop gain alone allows (about
57 dB, gain bench) near the handover and the ends. G_out is taken with inn
and out moved together, so it also holds the common-mode response of inn,
and the term is kept as measured (design note 43).

3 Agreement with transistors
============================

The model bench simulates telvane_analog at code 32, node 0 driven through
10 kOhm and the other nodes at fixed levels, by one operating point at each
of five inputs: 0.1 V, 0.3 V, the handover less 0.1 V, midway between the
last two, and VDD - 0.1 V, the only one above the handover. It prints
agreement_max_mv, the largest \|model - transistors\| of the five, and
trim_agreement_max_mv, the same at 0.3 V for codes 0 and 63. The model takes
nothing from these operating points.

The schematic figures below come from `signoff sim signoff/telvane.toml model
--corner CORNER` at commit 09824a6, when the bench's listed top cell hid the
drawn blocks' layouts (design note 42). The extracted figures come from the
same script run on the netlists that `signoff extract` wrote for the drawn
input stage, OTA and DAC at commit 890a640, and the whole CI run named in
the datasheet gave the same three figures. In both extracted runs the input
stage and OTA bench still uses the input stage's schematic core, whose
devices it reads by name.

===========================  ===========  ===========  ===========  ========
Figure                       tt           ss_cold      ff_hot       Limit
===========================  ===========  ===========  ===========  ========
agreement_max_mv, schematic  0.125        0.115        0.294        1
agreement_max_mv, extracted  0.141        0.104        0.347        1
trim_agreement_max_mv,       0.020        0.123        0.046
schematic
CPU s a corner, schematic    19           17           17
===========================  ===========  ===========  ===========  ========

The five points of the schematic runs are listed below, transistors against
model.

=========  =================  =================  =================
Point      tt, mV             ss_cold, mV        ff_hot, mV
=========  =================  =================  =================
0.1 V      +1.309 / +1.249    +0.496 / +0.422    +3.143 / +3.129
0.3 V      +1.452 / +1.466    +0.703 / +0.672    +3.688 / +3.671
middle     +1.425 / +1.409    +0.591 / +0.613    +4.022 / +3.964
           (0.54 V)           (0.48 V)           (0.60 V)
below      +0.979 / +1.120    +0.460 / +0.575    +3.232 / +3.525
handover   (0.78 V)           (0.66 V)           (0.91 V)
VDD-0.1 V  -1.937 / -1.912    -0.082 / -0.014    -4.178 / -4.221
=========  =================  =================  =================

The worst point is always the one below the handover, where the tail has
started to move and w_p weights two offsets that are fitted away from it.
Over the whole range the model stays within 0.16 mV (tt), 0.14 mV (ss_cold)
and 0.42 mV (ff_hot) of the sweep bench, the largest differences lying
inside the handover. The plot below shows both at code 32 (`make
model-plots`, schematic).

.. image:: img/model_error.png

4 Offset against trim code
==========================

`make model-codes` runs the model bench at tt, 1.2 V and 0, 27 and 70 C
(`--at temp=`) and writes the offset at 0.3 V for all 64 codes to
build/model/codes.txt. The summary of the run at commit 890a640 is given
below. Every step lies within 0.5 mV, and no code fails.

=======  ==========  ===================  ==================  ==================
T, C     LSB, mV     Largest step, mV     Code 0, mV          Code 63, mV
=======  ==========  ===================  ==================  ==================
0        0.2688      0.2681 (0 to 1)      +9.722              -7.125
27       0.2814      0.2811 (52 to 53)    +10.444             -7.242
70       0.2981      0.2986 (0 to 1)      +11.631             -7.168
=======  ==========  ===================  ==================  ==================

.. image:: img/model_codes.png

5 Mismatch
==========

`make model-mismatch` draws 200 samples at each corner (seed 20) from the
nominal parameters and trims each with the production search on the model
at 0.3 V, with the corner's own parameters rather than those at 1.2 V and
27 C. The one-sigma mismatch is taken from the kit's matching figures as
the architecture gives them: 1.7 mV for the PMOS pair and its loads
(section 4.4, of which 1.5 mV is the pair at 10.9 mV um over 104 um2 a
device), 1.5 mV for the NMOS pair and its loads (section 4.3), 0.08 % for
R_ls and 0.15 % for the sinks, scaled by the shift (section 4.3), and 1.8 %
a DAC unit (section 4.4). The run at commit 890a640 gave the figures below.

===========  =============  =============  ==================  ============  ========
Corner       Worst error,   Draws over     Untrimmed sigma,    Worst trim    Trim
             mV             12 mV          mV                  residual, mV  failures
===========  =============  =============  ==================  ============  ========
tt           6.73           0              1.61                0.165         0
ss_cold      4.39           0              1.71                0.140         0
ff_hot       8.63           0              1.67                0.171         0
===========  =============  =============  ==================  ============  ========

With the drawn blocks simulated as schematics, the trim bench's 20
transistor samples gave an untrimmed sigma of 2.25 to 2.28 mV and a worst
output error of 10.98 mV at ff_hot, so the sigmas above were low by about a
quarter. With the drawn blocks extracted (design note 42) the same bench
gives 1.62 to 1.89 mV, so the record is not optimistic on the sigma itself.
It is optimistic on the worst case, because it leaves out the mismatch of
the OTA's output mirrors, bleeds and return sources and the current switch.
One extracted sample (design note 46) opens the loop above the handover with
an output error of 125.7 mV at ff_hot, a failure that the model has no term
for. `make model-mismatch` repeated on the extracted parameters (model bench
with the drawn blocks extracted, except the input stage's schematic core)
gave the same figures to the last digit shown, because C-only extraction
leaves the operating points unchanged.

6 Noise
=======

The input-referred density at 10 kHz by group, from the model bench at
commit 09824a6 (schematic), is listed below at 0.3 V and 0.6 V. The totals
match the noise bench (228, 235 and 150 nV/rtHz).

==============  ===============  ===============  ===============
Group, nV/rtHz  tt               ss_cold          ff_hot
==============  ===============  ===============  ===============
pairs           30.7 / 31.3      29.6 / 30.0      33.1 / 34.3
R_ls            114.9 / 110.6    115.6 / 105.9    115.5 / 114.9
sinks           0.3 / 178.2      143.0 / 190.5    2.5 / 10.9
rest            81.0 / 83.2      80.8 / 82.9      87.9 / 89.9
total           227.8            235.1            150.3
==============  ===============  ===============  ===============

The sinks make noise only where the shift runs (above 0.4 V at tt, from
0.25 V at ss_cold and not before 0.65 V at ff_hot).

7 Planted fault
===============

tests/faults/dac_bit5_extra_unit.patch gives bit 5 of the DAC a 33rd unit,
in tools/gen_trimdac.py, in the netlist that it writes and in
tools/draw_core.py, where the corner dummy of the unit ring becomes a bit-5
unit. It is listed in signoff/telvane_trimdac.toml against that configuration's
row dac_trim_step, with `make netlists layout` as its build, because that
configuration simulates the DAC extracted with the other blocks as
schematics. On a patched clone the drawn DAC passed DRC and LVS, and the
figures below were measured at tt.

=========================================  ===========  ===========
Figure                                     Clean        Fault
=========================================  ===========  ===========
dac.step_max_mv, worst of 10 samples,      0.3347       0.5784
telvane_trimdac.toml (extracted DAC)
model dac_bit5_units (schematic)           31.920       32.916
model vos_p_mv (schematic)                 1.478        1.337
model agreement_max_mv (schematic)         0.125        0.123
=========================================  ===========  ===========

The fault run of that configuration (`signoff run
signoff/telvane_trimdac.toml --only faults` on a clean clone of commit
bf94827) caught it: dac_trim_step read 0.57838 mV at tt sample 6, with 9 of
the 10 samples over 0.5 mV, while the clean copy passed. The model follows
the fault, because its DAC parameters come from the faulted DAC, and still
agrees with the transistors.

8 Running
=========

The commands below run the model and its records.

========================================================  =====================================
Command                                                   Result
========================================================  =====================================
signoff sim signoff/telvane.toml model --corner tt        figures, and model_params.json in
                                                          the run folder
make model-codes                                          build/model/codes.txt
make model-mismatch                                       build/model/mismatch.txt
make model-plots                                          doc/img/model_error.png and
                                                          doc/img/model_codes.png
python3 -m pytest tests/test_model.py                     model tests
========================================================  =====================================
