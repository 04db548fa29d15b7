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
nominal devices, after the OTA repair of design notes 36 and 37. The mux is
judged by mux_ron and leak, the input stage by input, the OTA by boost, the
trim DAC by dac and the whole buffer by sweep. The table below gives the main
figure of each run.

==================  ==========  ========  =========  =======  ===========  ===========  =========
Crossing            mux_ron,    leak, nA  input      input    boost, P/N   boost stack  dac step,
                    kOhm                  error, mV  overlap  margin, deg  current, %   mV
==================  ==========  ========  =========  =======  ===========  ===========  =========
ss_cold_reslow      76.4        0.005     0.76       110      75.8 / 69.7  97.9         0.277
ff_hot_lowvdd       21.1        0.70      3.83       141      83.4 / 76.3  99.2         0.305
ff_hot_reshigh      14.5        0.71      4.27       130      85.7 / 76.8  99.1         0.301
fastp_cold          29.2        0.032     2.01       131      83.3 / 75.8  99.4         0.270
fastp_hot           15.1        2.07      7.01       156      84.9 / 78.7  98.8         0.304
fastn_cold          80.5        0.008     2.83       178      0 / 0        94.9         0.275
fastn_hot           19.8        0.21      4.66       110      83.4 / 74.5  98.4         0.297
==================  ==========  ========  =========  =======  ===========  ===========  =========

The limits that apply are 80 kOhm (project row), 1 nA at the fast corner,
12 mV of output error after trim, 100 mV of pair overlap, 60 degrees of boost
loop margin, 95 % of stack current and 0.5 mV of trim step. The input
bench's hysteresis stayed at or under 0.034 mV at every crossing, and the
PMOS tail kept at least 0.17 V when 90 % of the tail had moved. The sweep
bench gave the same output error as the input bench at every crossing. The
dac runs at ff_hot_lowvdd, ff_hot_reshigh, fastp_cold, fastn_hot and
ss_cold_reslow were made before the OTA repair, the others after it.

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

* fastn_cold, boost loops and stack. With the NMOS fast and the PMOS slow
  at 1.14 V and 0 C, the loop gain of the PMOS boost loop falls to -5.2 dB
  and that of the NMOS boost loop to -2.2 dB at the ends of the range, so
  the bench finds no unity crossing and counts 0 degrees. The stack carries
  94.9 % of B x I_diode with the buffer at VDD - 0.1 V, against 95 %. The
  buffer's output error at code 32 stays within 2.83 mV over the range there
  (input bench). Not mended.
* fastp_hot, leakage. 2.07 nA against the 1 nA that the specification sets
  at the fast corner, in the PMOS channels at Vsg = 0 (mux and decoder note,
  section 5).
* fastn_cold, mux resistance. 80.5 kOhm at 0.72 V against the 80 kOhm
  target.
* fastp_hot, trim range. Code 0 moves the output 15.0 mV and code 63
  -3.9 mV, so the range is centred 5.6 mV off the input at that skew, and a
  sample whose own offset is below about -3.9 mV cannot be trimmed there.
