============================
Telvane design review
============================

The plan was reviewed before any circuit work by reviewers who had only the
specification, the plan and the locked limits, and again later by reading the
plan against the specification. Each finding below names its failing case,
its severity, the fix taken in the plan or the circuit, and the test or run
that covers it with its result or status. Figures come from the schematic
(first cut) at the corners named, from the run named in the last column.
Runs listed as planned in sections 1 and 2 were made later on the repaired
design, and section 5 gives their results. Sections 1 to 3 keep the figures of
the first cut.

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
M3     Decoder may close two channels at a mux_en      telvane_ctrl drops mux_en for two cycles and
       edge                                            loads mux_sel on the middle edge. The logic bench
                                                       checks it on every select change of 31,490 cycles
                                                       (RTL and netlist, 0 failures), the planted
                                                       one-cycle gap gave 20956 failures, and the func
                                                       bench closes each channel at the intended edge at
                                                       every corner. Reset still moves mux_sel together
                                                       with mux_en (doc/logic.rst, section 3.3).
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

4 Review of the revised plan
============================

The plan was revised after the first cut was measured (gain-boosted output
cascodes, a current switch that follows the PMOS pair's headroom, a shift
faded by the input common mode) and reviewed again by reading it against the
specification. The findings and the runs that cover them are listed below.
Figures are from the schematic, from a spec run of `signoff run
signoff/telvane.toml --only spec` made once the repaired input stage and the
boosted OTA were merged, before the OTA repair of design notes 36 and 37 and
before the drawn blocks were simulated extracted, unless a row names another
run. The README gives the figures of the last full run.

=====  ==============================================  ========  ===============================================  ===============================================
No.    Failing case                                    Severity  Fix                                              Test or run, result
=====  ==============================================  ========  ===============================================  ===============================================
R11    Shift held at its clamp until a late            serious   Shift, sinks and return sources faded by the     input bench, DC sweep up and down at every
       handover starves the return sources near                  input common mode against a 0.84 VDD tap; the    corner: return-source Vsd at least 0.139 V
       VDD - 0.3 V, so the output is loaded and the              switch reference is pulled by the same fade      wherever the shift exceeds 10 mV (ss_cold).
       node supplies the shortfall                                                                                gain bench at VDD - 0.2 V: 56.6 dB (tt),
                                                                                                                  58.9 dB (ss_cold), 52.9 dB (ff_hot, at 1.08 V).
                                                                                                                  inp_current bench, 20 samples: see section 5.
R12    Output stack delivering 80 % of B x I_diode     serious   Boosted cascodes on both output devices, the     boost bench: stack current at least 97.9 % of
       at 0.1 V from a rail leaves 8.5 to 11 mV of               summing diodes' drains held at the output        B x I_diode at 0.1 V from each rail (ss_cold),
       error                                                     devices' drain voltage                           99.7 % (tt). Output error, 20 samples: 8.25 mV
                                                                                                                  worst (ff_hot).
R13    Fade driven by the switched current snaps and   serious   Deleted; the fade and the switch reference are   input bench: largest difference between the up
       leaves 0.9 uA in sinks and returns                        driven by the input common mode only             and down sweeps 6e-8 mV (ss_cold), against 1 mV.
=====  ==============================================  ========  ===============================================  ===============================================

The minor findings of that review and their outcomes are listed below.

=====  ==============================================  ===============================================
No.    Finding                                         Outcome
=====  ==============================================  ===============================================
M7     A weak-inversion switch cannot hand over 90 %   Switch reference pulled by the fade and an
       of the tail within 0.1 V of input               assist pair against a 0.70 VDD tap; input bench:
                                                       PMOS tail Vsd at 90 % moved is 0.219 V (ss_cold),
                                                       0.282 V (tt), 0.328 V (ff_hot), against 0.10 V.
M8     Output devices copying moderate-inversion       Summing diodes held at the output devices'
       loads are in triode at the hold voltage         drain voltage (design note 15). trim bench,
                                                       offset over temperature: 1.43 mV worst of 60
                                                       samples (stretch row, listed as missed).
M9     A trim job is about 110 operating points        The output-error sweep runs as one slow
                                                       transient ramp, because signoff's HSPICE
                                                       compatibility mode solves every .dc point
                                                       from a cold operating point (design note 33).
=====  ==============================================  ===============================================

5 Corner runs of the first review
=================================

The runs that the first review planned at the corners were made on the
repaired design. Each row names its bench and corner, and every figure is
from the schematic.

=====  ===================================================  ===============================================
No.    Run                                                  Result
=====  ===================================================  ===============================================
R1     input bench (ramps up and down, 5 mV samples) at     Pair overlap 120 mV at ss_cold, 110 mV at
       ss_cold, at ss_cold with res low and at both         ss_cold with res low, 131 and 155 mV at the
       skews (corners and crossings note, section 1)        fast-PMOS skew, 178 and 110 mV at the
                                                            fast-NMOS skew, against 100 mV. The slope
                                                            extremes (0.9 and 1.0) were not run as
                                                            separate copies.
R3     boost bench at ff_hot: last 200 mV at each end       Main output devices at 86 mV (bottom) and
                                                            66 to 81 mV (top) with the buffer 0.1 V from a
                                                            rail, stack current 99.1 % of B x I_diode.
                                                            Gain 52.9 dB at ff_hot (gain bench, lowest
                                                            from 0.2 V to VDD - 0.2 V). The gain at 0.1 V
                                                            from a rail was not run.
R4     operating point of the PMOS pair at Vin = 0.1 V      Vsd 0.195 and 0.278 V at ff_hot, 0.256 and
       and 0.2 V (input bench deck at 0 C and 70 C,         0.339 V at ff and 0 C, 0.265 and 0.348 V at tt;
       ff, and tt)                                          device gm 33.6 to 37.6 uS. At the fast-PMOS
                                                            skew, 70 C, the pair runs out of headroom at
                                                            0.1 V (corners and crossings note, section 2).
R5     trim bench, 20 samples at each corner; loop and      Untrimmed sigma 2.34 to 2.36 mV, above the
       settle benches at ss_cold                            1.76 mV that puts the +/-8.8 mV range at
                                                            5 sigma; every one of the 60 samples trimmed to
                                                            0.149 mV or less. Phase margin 72.3 deg and
                                                            settling 6.90 us at ss_cold. AC from inn to the
                                                            PMOS gate was not run.
R6     inp_current bench, 20 samples at ss_cold and         18.4 nA at ss_cold and 21.9 nA at ff_hot
       ff_hot, 0.1 V to VDD - 0.1 V                         (one sample near 1.1 V), against 20 nA; listed
                                                            as pending.
R10    planted copies with slope 0.7 and a narrow PMOS      Not run.
=====  ===================================================  ===============================================

6 Review of the drawn core
==========================

The landed design with its input stage, OTA and trim DAC drawn was reviewed
from a fresh clone's CI run, and the plan was revised (Telvane architecture,
sections 4.3, 4.8 and 4.10). The rows below are those findings that have
been worked on, each with the run that covers it.

=====  ==============================================  ========  ===============================================  ===============================================
No.    Failing case                                    Severity  Fix                                              Test or run, result
=====  ==============================================  ========  ===============================================  ===============================================
R14    Sample 8 at ff_hot, code 55: the NMOS boost     serious   Boost-loop budget (architecture, section 4.3)    trim bench, 20 samples a corner, extracted
       loop's offset (xn 58 mV below yn at 0.3 V)                and the redesign of R19                          (design notes 46, 53 and 54): before, xn - yn
       exceeds yn above 1.03 V, xn reaches 0 V and                                                                = -58.3 mV and 125.7 mV on sample 8 at ff_hot;
       the output rises to VDD (125.7 mV, 15.4 mV                                                                 after the redesign every one of the 60 samples
       at tt)                                                                                                     meets 12 mV (8.03 mV worst, ff_hot).
R15    One CI run used 11,747 s of user plus system    serious   CI budgeted at 9,000 CPU seconds. Benches        .ci/run on a fresh clone of 85c5d3e with an
       time, at least 98 minutes on 2 cores before               solved with KLU, the selected-node current       empty HOME, /usr/bin/time on the 8-core
       the parts that run alone, against the 120                 read from the trim bench's sweep, the boost      development machine: exit 0, 7,041 s of user
       minutes after which a submission does not                 bench's output stack at the two points read      plus system time, 1,386 s wall; every row,
       land                                                      (design notes 48 to 50)                          corner, sample count and fault kept.
R16    A loop-offset sigma of 6 mV alone does not      serious   Hold at least 0.08 V wherever its branch         output_drain_margin row (design notes 53 and
       hold the output error when the hold falls to              carries current, its reference biased by a       54): 0.000 V before; 0.070, 0.056 and 0.080 V
       0.03 V                                                    copy of the diode's current; offset sigma at     at tt, ss_cold and ff_hot after, met. Hold
                                                                 most 6 mV and nominal at most 5 mV               0.062 V at ss_cold, below the 0.08 V target,
                                                                                                                  listed open.
R17    A 30 mV row on the loop offset at 0.3 V would   serious   Sigma rows at 6 mV and a margin row on the       sigma rows and margin row on 20 samples at
       pass the failing sample and miss the top of               smallest output-device drain voltage over the    each corner (design notes 53 and 54): xn - yn
       the range                                                 trim sweep on every sample                       4.51 to 4.72 mV, xp - ya 3.82 to 3.96 mV
                                                                                                                  sigma after the redesign, met.
R18    The hold references carry their own mismatch    serious   Each hold reference's own sigma at most 2 mV     hold_n_min_v and hold_p_min_v on the same
       (MPX 2/1 at 0.25 uA, 8 to 15 mV of VDD - ya)                                                               samples (design note 54): references biased
                                                                                                                  by copies of the diode currents; lowest holds
                                                                                                                  vary by 1.9 to 2.9 mV sigma against 2 mV,
                                                                                                                  listed open.
R19    The NMOS boost amplifier multiplies its 2/1     serious   A boost amplifier whose two input currents       NMOS amplifier redesigned (design note 54):
       mirror's mismatch by about 5, and its output              both reach its output, input-pair Vsd and        boost rows met at every corner and at the fs
       source works against its tail                             mirror pole checked at the fs skew               crossing, pair 0.10 V and mirror poles 9 to
                                                                                                                  12 MHz there. PMOS loop still without a unity
                                                                                                                  crossing at the sf crossing, listed open.
R20    Folding inp_current into trim alone leaves      serious   Allotments for each bench summing to 9,000 s;    Same run: func 1,983 s (allotment 1,300),
       about 14,000 s, and the func runs (about 24               no run near its time limit. The boost rows       trim 1,454 s (3,300), boost 625 s (700), dac
       minutes each on 8 cores) sit near signoff's               lead the project's rows, so the boost runs       641 s (600), gain, loop, settle and startup
       30-minute limit for one run                               start early (design note 52)                     798 s (1,100). Longest run func at ff_hot,
                                                                                                                  678 s of the 1,800 s limit.
=====  ==============================================  ========  ===============================================  ===============================================

The minor findings of that review and their outcomes are listed below.

=====  ==============================================  ===============================================
No.    Finding                                         Outcome
=====  ==============================================  ===============================================
M10    The first cause given for sample 8 (the tail    Design note 46 corrected from a run of the trim
       handover and the bleeds) was wrong, and a run   bench under signoff (design note 53); its
       folder repeated without signoff's start-up      bleed and standing-current mends withdrawn.
       file draws another sample
M11    With xn 53 mV above yn (sample 16) the NMOS     `make gain-samples` runs the gain bench on 20
       cascode leaves saturation near the bottom of    samples at ss_cold and ff_hot and prints the
       the output range, which the gain row does not   gain at 0.2 V and VDD - 0.2 V of each sample;
       sample                                          at both ends every sample above 56 dB at
                                                       ss_cold; at ff_hot 48.6 and 50.0 dB at
                                                       VDD - 0.2 V on two samples, listed open
                                                       (corner notes, section 4).
=====  ==============================================  ===============================================

7 Review of the second range
============================

The plan of the second range (Telvane architecture, section 9) was reviewed
before its blocks were built, and the plan was fixed. The rows below give each
finding with the run that covers it. Figures are from the schematic of the
new blocks, with the input stage, OTA and trim DAC extracted, from the
benches named, at tt, ss_cold and ff_hot unless the row says otherwise.

=====  ==============================================  ========  ===============================================  ===============================================
No.    Failing case                                    Severity  Fix                                              Test or run, result
=====  ==============================================  ========  ===============================================  ===============================================
R21    buf_en and trim5 .. trim0 reach blocks on vbuf  serious   buf_en, the trim bits, mux_en, mux_sel and both  oppoint bench, range 1 at codes 0, 32 and 63:
       at the vdd level; in range 1 the bias block's             switch requests pass through level shifters to   the current from vdd is under 3 nA and the
       power-down PMOS passes 1.02 uA into pb at                 vmax (telvane_select); the shifter is the        power-down switch and trim inverters add
       ff_hot and every inverter with a high input               project's own 8-device cell (design note 58)     nothing, but one pb unit is 1.94 % above range
       conducts                                                                                                   0 at tt (2.27 % at ss_cold, 1.52 % at ff_hot)
                                                                                                                  against 1 %, from the Vds of the copy that
                                                                                                                  feeds the pb diode (design note 66); row
                                                                                                                  bias_line_range_1, listed open.
                                                                                                                  powerdown_current_18 (code 63): 3.0 nA from
                                                                                                                  vdd18 at tt; supply_current_r18: 36.2 uA, listed
                                                                                                                  open.
R22    With vdd18 up and vdd at 0 V the kit shifter    serious   Power-on hold on vmax sensing vdd and rst_n;     powerup bench, both rail orders, 1 us and 1 ms
       comes up high, so mux_en and a switch request             both switch drives decoded from one register     ramps, latches forced: channel gates at most
       read 1 and two switches may close                         (doc/logic.rst, section 3.4); own shifter held   0.068 V, switch gates within 40 mV of vmax,
                                                                 low while vdd is absent; vmax decoupled to       node current 0.65 / 0.39 / 2.06 nA at tt /
                                                                 vdd18 (design notes 56 to 59)                    ss_cold / ff_hot against 1 nA; the ff_hot miss
                                                                                                                  is listed open with three attempts (design note
                                                                                                                  59). Icarus from all 256 starting states of the
                                                                                                                  range, state, supply and enable registers: no
                                                                                                                  cycle with both switches closed (doc/logic.rst,
                                                                                                                  section 4.2).
R23    A node at VDD18 selected in range 0 forward-    serious   A node of the 1.8 V domain is selected in range  wrong_range bench: node current, inp - vbuf and
       biases the return source on inp and draws 3.9             1 (datasheet, section 5); rows bound a wrong     the recovery to a node at 0.3 V at tt, ss_cold,
       to 6.7 uA                                                 range at 10 uA with recovery within 20 us        ff_hot and at ff, 1.14 V, 1.89 V, 70 C (rows
                                                                                                                  wrong_range_current,
                                                                                                                  wrong_range_current_low_vdd,
                                                                                                                  wrong_range_recovery); recovery is timed
                                                                                                                  against the pad's settled value, not the node,
                                                                                                                  because the untrimmed offset at code 32 exceeds
                                                                                                                  1 mV (design note 68).
R24    vmax 20 mV below the higher rail gives an off   serious   vmax within 5 mV of the higher rail at ff_hot;   leak bench with vmax from the drawn well
       PMOS 20 mV of Vsg and 1.2 nA of leakage at                decoder PMOS at L = 0.35 um (design note 60);    switch, both polarities and both ranges: 0.770
       ff_hot                                                    supply-block logic at L = 0.35 um; channel       nA at ff_hot with vmax 0.76 mV below vdd18
                                                                 sizes kept                                       (rows deselected_leakage,
                                                                                                                  deselected_leakage_r18,
                                                                                                                  deselected_leakage_vdd18_off); rails bench vmax
                                                                                                                  shortfall 0.03 mV; mux_ron with vdd18 at 0 V
                                                                                                                  76.4 kOhm at ss_cold.
=====  ==============================================  ========  ===============================================  ===============================================

R25, the CPU time of CI with the second range, was covered by .ci/run on
fresh clones under /usr/bin/time on the same 8-core machine, with every
row, corner, sample count and fault. On one day 75d55cb took 8,732 s of
user plus system time and 14f7004 15,581 s, a ratio of 1.78 against the 1.2
of the fix (design note 81). The func bench then gave way, with a shorter
run at a looser step control, the loop bench came down to one operating
point for each input and the range-1 trim runs lost the figures that no row
reads (design note 82). On a later, slower day of the same machine, timed
one after the other, 75d55cb took 13,505 s and 5206fc3 23,031 s, a ratio of
1.71, at least 192 minutes on 2 cores, with func's runs at 1,232 to 1,289 s
and boost's at ss_cold 1,115 s against 900 s. The range-1 trim rows run on
10 samples a corner in their own bench entry and trim_step_r18 on 5, as
the fix says. The bench seconds are in README section 6, and the budget is
listed open in signoff/pending.

The minor findings of that review and their outcomes are listed below.

=====  ==============================================  ===============================================
No.    Finding                                         Outcome
=====  ==============================================  ===============================================
M12    The fade and clamp taps are fractions of VDD,   input bench at 1.8 V, tt: the fade cuts the
       so at 1.8 V the fade cuts the shift near 0.5 V  shift at 0.54 V (Vin 1.42 V) before the 0.67 V
                                                       clamp; handover at 1.48 V, overlap 108 mV, tail
                                                       Vsd 0.39 V. The taps were not given a setting
                                                       for each range (a change to the drawn input
                                                       stage).
M13    The generator's currents grow with VDD, so      supply bench, range 1: 36.2 uA at tt against 30
       supply_current_r18 has little room              uA, 5.0 uA of the rise in the generator and 2.8
                                                       uA in the OTA's summing diodes and output
                                                       devices (design note 65); row
                                                       supply_current_r18 listed open.
M14    The leak bench puts the whole rail across a     leak bench with deselected nodes at the higher
       channel                                         rail (top) and the bus at the opposite end of
                                                       the range.
M15    deselected_leakage moves by construction        excepted; 0.770 nA at ff_hot against 0.712 nA
       against range 0                                 before.
M16    A minimum-length supply switch leaks 0.23 to    switch at L = 0.18 um (design note 55): rails
       0.35 uA between the rails                       bench 1.83 nA at ff_hot against 10 nA, drop
                                                       2.51 mV (range 0) and 2.21 mV (range 1) at
                                                       ss_cold.
=====  ==============================================  ===============================================
