============================
Telvane design review
============================

The plan was reviewed before any circuit work by reviewers who had only the
specification, the plan and the locked limits, and again later by reading the
plan against the specification. Each finding below names its failing case,
its severity, the fix taken in the plan or the circuit, and the test or run
that covers it with its result or status. Figures come from the schematic
(first cut) at the corners named, from the run named in the last column.
Runs listed as planned belong to closing the corners and have not been run.

1 Serious findings
==================

The table below holds the findings that could break a binding row.

=====  ==============================================  ========  ===============================================  ===============================================
No.    Failing case                                    Severity  Fix                                              Test or run, result
=====  ==============================================  ========  ===============================================  ===============================================
R1     Handover at ss_cold with slope 0.7 or res       serious   Shift generator by resistor ratio (R_ls/R_gen    Planned: input-stage DC sweep 0.5 to 0.9 V in
       low leaves no overlap of the pairs                        = 0.95), clamp at the tail share, turn-on from   5 mV steps at ss_cold, res high and low, both
                                                                 a PMOS replica (Mf); switch on two NMOS gate     skews and slope extremes. At ss_cold the first
                                                                 drops (Mx, dt)                                   cut shows a dead zone from 0.75 to 0.9 V
                                                                                                                  (output error -45 mV, buffer DC sweep), so the
                                                                                                                  finding holds and output_error is pending.
R2     Trim carried past the handover gives up to      serious   DAC reference is I_T/8 less the switched share   fade bench (+4 mV on one PMOS-pair device,
       10 mV above it                                            (XMPD, XMXD), so the correction fades with the   retrim, error at VDD - 0.25, - 0.17, - 0.1 V):
                                                                 PMOS pair                                        0.06 mV at tt, 0.40 mV at ss_cold, 0 at ff_hot.
R3     Output devices at 0.1 V from a rail and         serious   Bleed of three quarters of the summing-diode     Planned: last 200 mV at each end at ff_hot.
       finite gain at ff_hot exceed the budget                   current; long output devices                     gain bench: see section 3 for the figures.
R4     PMOS pair in triode at Vin = 0.1 V, ff_hot      serious   PMOS-pair n-well on vdd, lvt diode loads         Planned: operating point at 0.1 and 0.2 V at
                                                                                                                  ff_hot, ff 0 C and tt. trim bench output error
                                                                                                                  at ff_hot over 20 samples: 9.1 mV worst.
R5     PMOS pair too small for the trim range          serious   Pair 52/2 (104 um2), 2.3 pF MIM over each R_ls   trim bench: untrimmed sigma 2.2 mV at tt over
                                                                                                                  20 samples; every sample trimmed to 0.28 mV or
                                                                                                                  less at all corners. Planned: AC from inn to
                                                                                                                  the PMOS gate.
R6     Undegenerated return sources mismatch the       serious   Sinks, returns and their masters carry 200 kOhm  Planned: 20-sample sweep of the inp current at
       sinks by 116 nA at 3 sigma                                of res_high_po; one generator current            ss_cold and ff_hot. Buffer DC sweep at tt: at
                                                                                                                  most 16.6 nA drawn from 0.1 to 1.1 V.
R7     Mux resistance peaks above mid-rail at          serious   Wide lvt NMOS, long lvt PMOS, sized at the peak  mux_ron bench, 10 mV steps: 38.8 kOhm at 0.75 V
       ss_cold                                                                                                    (tt), 203 kOhm at 0.69 V (ss_cold), 16.2 kOhm
                                                                                                                  at 0.89 V (ff_hot). The 80 kOhm target is missed
                                                                                                                  at ss_cold and is pending.
R8     Probe lifted, the loop rings                    serious   15 pF MIM at the OTA output inside the 500 Ohm   loop bench at 2 pF: 46.1 deg at tt; project row
                                                                 resistor                                         probe_lifted_phase_margin (45 deg), pending at
                                                                                                                  the other corners.
R9     Trim search accepts bad readings                serious   Bits on the sign of Vpad - Vin + LSB/2; window,  pytest tests/test_trim.py: 61 passed; the noisy
                                                                 rails and overload checks; verifying reading     case (0.07 mV rms) is a listed miss, 8 of
                                                                                                                  10,000 trims raise. Trim bench at reltol 1e-5.
R10    Bench grids step over the worst points          serious   Gain every 10 mV, loop every 50 mV, settle       Benches built with those grids. Planned: the
                                                                 across the handover to the mux peak, all 64      planted copies with slope 0.7 and a narrow PMOS.
                                                                 DAC codes, noise at 0.3 and 0.6 V
=====  ==============================================  ========  ===============================================  ===============================================

2 Minor findings
================

The minor findings and their outcomes are listed below.

=====  ==============================================  ===============================================
No.    Finding                                         Outcome
=====  ==============================================  ===============================================
M1     Tail mirror to the NMOS pair not budgeted       supply bench: 15.2 uA highest at tt, against 30 uA.
M2     Trim jobs are ten operating points each         One ngspice process a trim job; 60 jobs took part
                                                       of a 7 minute signoff run on 8 cores.
M3     Decoder may close two channels at a mux_en      Not built yet: the control logic is pending.
       edge
M4     Leakage at the fast-PMOS skew, 70 C             Run once outside CI from the leak deck: 2.07 nA, a
                                                       listed miss (mux and decoder note, section 3).
M5     fs and sf name the opposite skews               Skews are chosen by their parameters in every
                                                       hand run; fs makes the PMOS fast.
M6     Sinks add noise through R_ls                    noise bench at 0.3 and 0.6 V: 237 nV/rtHz at tt,
                                                       261 nV/rtHz at ss_cold, against 300.
=====  ==============================================  ===============================================

3 Second review of the plan
===========================

The cases below were found by reading the plan. Each was run in the shortest
bench that shows it.

=====  ==============================================  ===============================================  ===============================================
No.    Case                                            Fix                                              Run and status
=====  ==============================================  ===============================================  ===============================================
S1     Return sources collapse near VDD - 0.1 V while  Shift faded by a quarter-size replica of the     Buffer DC sweep: 16.6 nA drawn at 1.1 V at tt,
       the sinks still draw                            switch (XMFD, XMDFD), so sinks and returns fall  but 132 nA at 1.04 V at ss_cold, where the fade
                                                       together once the tail has moved                 is late. Still open and listed.
S2     Uncascoded output branch below 50 dB at 0.2 V   Bleed of 1.5 of the 2 uA in each summing diode   gain bench: 41.2 dB at 1.0 V (VDD - 0.2 V) at
       from a rail                                     (three units each side); output devices at       tt, 31.1 dB at ss_cold, 35.6 dB at ff_hot.
                                                       L = 4 and 8 um                                   Still open, listed under open_loop_gain.
S3     Leak bench never puts a deselected node at a    Leak bench covers nodes at 0 V and VDD with the  leak bench: 0.71 nA at ff_hot, the rail case.
       rail                                            bus at the opposite end; PMOS 7/6                Fixed.
S4     Trim polarity undefined                         A higher code lowers Vpad, stated in the port    pytest: residuals over 2001 offsets lie in
                                                       table; the search keeps a bit while              (-LSB/2, LSB/2] with mean under LSB/20. Fixed.
                                                       Vpad - Vin + LSB/2 > 0
=====  ==============================================  ===============================================  ===============================================
