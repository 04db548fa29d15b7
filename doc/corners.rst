==============================
Telvane corners and crossings
==============================

Every row of the sign-off configuration is run at tt (1.20 V, 27 C), ss_cold
(ss, 1.14 V, 0 C, res and cap high) and ff_hot (ff, 1.32 V, 70 C, res and cap
low). The crossings below take the shortest bench of each block once, outside
CI, at the corners that the specification's ranges allow between those. In
the kit's parameter sets fs makes the NMOS slow and the PMOS fast and sf the
reverse, so the skewed crossings are named by the device that is fast. All
figures come from the schematic, with the drawn blocks as schematics too,
because `signoff sim` simulates schematics.

1 Crossings
===========

The crossings are defined in tools/crossings.toml and run by `make
crossings`, which writes one line a run to build/crossings/summary.txt. The
corners are listed below.

==================  =======  ======  =====  =========  =============================
Crossing            Process  VDD, V  T, C   Res, cap   Case
==================  =======  ======  =====  =========  =============================
ss_cold_reslow      ss       1.14    0      low        slow and cold, passives low
ff_hot_lowvdd       ff       1.14    70     low        fast and hot at low supply
ff_hot_reshigh      ff       1.32    70     high       passives against transistors
fastp_cold          fs       1.14    0      high       fast PMOS, slow NMOS, cold
fastp_hot           fs       1.32    70     low        fast PMOS, slow NMOS, hot
fastn_cold          sf       1.14    0      high       fast NMOS, slow PMOS, cold
fastn_hot           sf       1.32    70     low        fast NMOS, slow PMOS, hot
==================  =======  ======  =====  =========  =============================

The shortest bench of each block was run at every crossing at code 32 with
nominal devices, last on the boost amplifiers and hold references of design
note 54 (commit 7596032). The mux is
judged by mux_ron and leak, the input stage by input, the OTA by boost, the
trim DAC by dac and the whole buffer by sweep. The table below gives the main
figure of each run.

==================  ==========  ========  =========  =======  ===========  ===========  =========
Crossing            mux_ron,    leak, nA  input      input    boost, P/N   boost stack  dac step,
                    kOhm                  error, mV  overlap  margin, deg  current, %   mV
==================  ==========  ========  =========  =======  ===========  ===========  =========
ss_cold_reslow      76.4        0.005     0.75       110      64.7 / 60.1  97.8         0.277
ff_hot_lowvdd       21.1        0.70      3.58       141      73.0 / 68.4  98.3         0.304
ff_hot_reshigh      14.5        0.71      4.72       130      76.5 / 72.7  98.1         0.300
fastp_cold          29.2        0.032     1.94       131      73.0 / 75.1  99.1         0.270
fastp_hot           15.1        2.07      6.56       156      74.2 / 73.7  97.9         0.304
fastn_cold          80.5        0.008     3.84       178      0 / 60.5     87.9         0.275
fastn_hot           19.8        0.21      5.47       110      73.5 / 67.8  94.8         0.297
==================  ==========  ========  =========  =======  ===========  ===========  =========

The limits that apply are 80 kOhm (project row), 1 nA at the fast corner,
12 mV of output error after trim, 100 mV of pair overlap, 60 degrees of boost
loop margin, 95 % of stack current and 0.5 mV of trim step. The input
bench's hysteresis stayed at or under 0.034 mV at every crossing, and the
PMOS tail kept at least 0.17 V when 90 % of the tail had moved. The sweep
bench gave the same output error as the input bench within 0.25 mV at every
crossing. Before the redesign of design note 54 the boost loops gave 69.7 to
85.7 degrees at every crossing but fastn_cold (0 and 0 degrees) and the
stack at least 98.4 % there but 94.9 % at fastn_cold.

2 Mended at the crossings
=========================

The first run of the crossings found two faults of the OTA, both at the
skew with the NMOS slow and the PMOS fast, and both were mended in the
schematic and the layout (design notes 36 and 37).

* fastp_hot, output error. The error at code 32 was -25.3 mV at Vin = 0.1 V,
  because the PMOS pair's load diodes left the pair 0.044 V of drain
  headroom. With the loads at 24/6 the error there is +1.5 mV, and the worst
  over the range is 7.0 mV.
* NMOS boost loop. At fastp_cold, fastp_hot and ff_hot_lowvdd its loop gain
  fell below one at 0.1 V (for example -3.5 dB at fastp_cold), where the
  amplifier's output sat on the drain of its input device. With the
  amplifier rebuilt the margin is at least 75.8 degrees at every crossing.

3 Misses at the crossings
=========================

The misses that remain are listed below and in signoff/pending.

* fastn_cold, PMOS boost loop and stack. With the NMOS fast and the PMOS
  slow at 1.14 V and 0 C, the loop gain of the PMOS boost loop falls to
  -3.0 dB near the top of the range, so the bench finds no unity crossing
  and counts 0 degrees. Its input device MBA2 is in triode there, because
  bpo cannot fall below the pair's tail while the PMOS cascodes need more
  Vsg than the pair's Vgs less its Vdsat. The stack carries 87.9 % of
  B x I_diode at VDD - 0.1 V, against 95 %, lower than the 94.9 % before
  design note 54 because the hold VDD - ya no longer falls at the top of
  the range. The NMOS boost loop, which had no crossing there before, now
  keeps 60.5 degrees. The buffer's output error at code 32 stays within
  3.84 mV over the range there (input bench). Not mended.
* fastn_hot, stack. 94.8 % of B x I_diode against 95 % (1.32 V, 70 C),
  found on the same run. Not mended.
* fastp_hot, leakage. 2.07 nA against the 1 nA that the specification sets
  at the fast corner, in the PMOS channels at Vsg = 0 (mux and decoder note,
  section 5).
* fastn_cold, mux resistance. 80.5 kOhm at 0.72 V against the 80 kOhm
  target.
* fastp_hot, trim range. Code 0 moves the output 14.6 mV and code 63
  -4.3 mV (15.0 and -3.9 mV before design note 54), so the range is still
  centred about 5 mV off the input at that skew, and a sample whose own
  offset is below about -4.3 mV cannot be trimmed there. Not mended.

4 Gain on mismatch samples
==========================

The gain row is judged at nominal. `make gain-samples` runs the gain bench
on 20 mismatch samples at ss_cold and ff_hot, outside CI, with the drawn
blocks extracted, and prints for each sample the loop gain at 0.2 V and at
VDD - 0.2 V and the lowest over the range (tools/gain_samples.py). It was
run on commit 7596032, with the boost amplifiers of design note 54. The
results are listed below, with the specification's 50 dB and the design
target of 56 dB.

========  ===================  ===================  ===================
Corner    At 0.2 V, lowest     At VDD - 0.2 V,      Lowest over the
          of 20 samples        lowest of 20         range, lowest of 20
========  ===================  ===================  ===================
ss_cold   82.7 dB              59.8 dB              42.8 dB (s19)
ff_hot    89.3 dB              48.6 dB (s19)        46.4 dB (s19)
========  ===================  ===================  ===================

At both ends of the range the gain stays above 56 dB on every sample at
ss_cold, so the NMOS cascode keeps its saturation at 0.2 V there (the case
of the review's finding M11). At ff_hot the top of the range falls below
56 dB on 3 samples and below 50 dB on 2 (samples 19 and 1, 48.6 and 50.0
dB). Over the whole range 5 of the 40 samples fall below 50 dB: samples 1
and 19 at ss_cold, 47.0 and 42.8 dB near 0.69 V where the pairs hand over,
and samples 1, 12 and 19 at ff_hot, 46.4 to 49.1 dB near 1.1 V. The lowest
over the range is below 56 dB on 6 samples at ss_cold and 14 at ff_hot.
These misses are listed in signoff/pending. The same run was not made on
the OTA before design note 54, so it tells nothing of what the redesign
changed.

5 Crossings of the second range
===============================

The crossings now carry vdd18 at the far end of its range from vdd: 1.71 V
against 1.32 V, where the rails are closest, and 1.89 V against 1.14 V,
where they are furthest apart (tools/crossings.toml). The blocks of the
second range were run there once, outside CI, with nominal devices, on the
schematic (`signoff sim tools/crossings.toml BENCH --corner CORNER
--samples 0`, leak also with `--at range=1`), on commit 025e567. The main
figure of each run is listed below. The buffer's benches (input, boost, dac,
sweep) were not run again at the crossings with the second range, so
sections 1 and 3 keep their figures.

==================  ==========  ======  ========  ==========  ==========  ========  ========
Crossing            mux_ron,    leak,   leak,     switch      switch      vmax      shifter
                    kOhm        nA      range 1   drop r0,    drop r1,    short,    delay,
                                        nA        mV          mV          mV        ns
==================  ==========  ======  ========  ==========  ==========  ========  ========
ss_cold_reslow      76.4        0.008   0.008     3.19        1.92        0.005     15.1
ff_hot_lowvdd       21.1        0.757   0.757     1.04        1.73        0.016     5.2
ff_hot_reshigh      14.5        0.744   0.744     0.56        1.93        0.083     5.2
fastp_cold          29.2        0.037   0.037     1.35        1.67        0.003     6.8
fastp_hot           15.1        2.15    2.15      0.56        1.95        0.179     4.5
fastn_cold          80.5        0.012   0.012     4.31        1.92        0.008     25.7
fastn_hot           19.8        0.228   0.228     0.74        2.25        0.320     10.3
==================  ==========  ======  ========  ==========  ==========  ========  ========

The targets are those of the Telvane architecture, section 9.1: a drop of
at most 3 mV across the closed vdd switch and 5 mV across the vdd18 switch,
vmax at most 5 mV below the higher rail when hot and 20 mV when cold, and a
shifter delay of at most 100 ns. The shifters' static current stayed at or
under 0.28 nA and the leakage between the rails at or under 2.5 nA at every
crossing. Two new misses are listed in signoff/pending: the vdd switch drops
3.19 mV at ss_cold_reslow and 4.31 mV at fastn_cold, both at 1.14 V with the
slow PMOS, against 3 mV. fastp_hot leaks 2.15 nA in either range, as before
the second range (2.07 nA, section 3), with vmax 0.18 mV below vdd18.
