==============================
Telvane corners and crossings
==============================

Every row of the sign-off configuration is run at tt (1.20 V, 27 C), ss_cold
(ss, 1.14 V, 0 C, res and cap high) and ff_hot (ff, 1.32 V, 70 C, res and cap
low). The crossings below take the shortest bench of each block once, outside
CI, at the corners that the specification's ranges allow between those. In
the kit's parameter sets fs makes the NMOS slow and the PMOS fast and sf the
reverse, so the skewed crossings are named by the device that is fast. All
figures come from the schematic, with the trim DAC and the OTA as schematics
too, because `signoff sim` simulates schematics.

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
nominal devices. The mux is judged by mux_ron and leak, the input stage by
input, the OTA by boost, the trim DAC by dac and the whole buffer by sweep.
The table below gives the main figure of each run.

==================  ==========  ========  =========  =======  ===========  ===========  =========
Crossing            mux_ron,    leak, nA  input      input    boost, P/N   boost stack  dac step,
                    kOhm                  error, mV  overlap  margin, deg  current, %   mV
==================  ==========  ========  =========  =======  ===========  ===========  =========
ss_cold_reslow      76.4        0.005     0.72       110      75.4 / 66.7  97.9         0.277
ff_hot_lowvdd       21.1        0.70      3.01       141      83.2 / 0     98.7         0.305
ff_hot_reshigh      14.5        0.71      4.43       130      85.6 / 80.2  99.1         0.301
fastp_cold          29.2        0.032     6.64       131      83.2 / 0     98.8         0.270
fastp_hot           15.1        2.07      25.3       155      84.7 / 0     93.9         0.305
fastn_cold          80.5        0.008     2.59       178      0 / 64.9     99.9         0.275
fastn_hot           19.8        0.21      4.70       110      83.3 / 75.2  99.7         0.297
==================  ==========  ========  =========  =======  ===========  ===========  =========

The limits that apply are 80 kOhm (project row), 1 nA at the fast corner,
12 mV of output error after trim, 100 mV of pair overlap, 60 degrees of boost
loop margin, 95 % of stack current and 0.5 mV of trim step. The input
bench's hysteresis stayed at or under 0.033 mV at every crossing, and the
PMOS tail kept at least 0.17 V when 90 % of the tail had moved. The sweep
bench gave the same output error as the input bench at every crossing.

2 Misses at the crossings
=========================

The misses are listed below with their cause.

* fastp_hot, output error. The error at code 32 is -25.3 mV at Vin = 0.1 V
  and -4.9 mV at 0.15 V, from 1.3 mV at 0.2 V upward (input bench). The
  PMOS pair loses its drain headroom at the bottom of the range when the NMOS
  diode loads are slow and the pair fast, the case of design review finding
  R4 at a skew.
* fastp_hot, stack current. The NMOS side of the output stack carries
  93.9 % of B x I_diode with the buffer at 0.1 V (boost bench), against 95 %.
* Boost loop margins of 0. At fastp_cold, fastp_hot and ff_hot_lowvdd the
  NMOS boost loop, and at fastn_cold the PMOS boost loop, has a loop gain
  below one at the end of the range (for example -3.5 dB at fastp_cold),
  where its amplifier drives the cascode gate to the rail as the plan
  intends. The bench counts a loop with no unity crossing as zero margin.
  The stack current there stays at 98.7 % or more except at fastp_hot.
* fastp_hot, leakage. 2.07 nA against the 1 nA that the specification sets
  at the fast corner, in the PMOS channels at Vsg = 0 (mux and decoder note,
  section 5).
* fastn_cold, mux resistance. 80.5 kOhm at 0.72 V against the 80 kOhm
  target.
* fastp_hot, trim range. Code 0 moves the output 13.5 mV and code 63
  -5.5 mV, so the range is centred 4 mV off the input at that skew, and a
  sample whose own offset exceeds about -5.5 mV cannot be trimmed there.
