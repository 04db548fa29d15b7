# Telvane

Telvane is the analog test port of a SKY130 optical-link transceiver. The hard
macro connects one of eight internal nodes (bias, photodiode monitor or
regulator sense) to a probe pad through a transmission-gate mux and a
rail-to-rail unity-gain buffer, from the 1.2 V core rail (1.14 to 1.32 V,
0 to 70 C) on less than 30 uA.

The buffer is a symmetric OTA with complementary input pairs and a mirror
gain of B = 3, whose output branch drives the pad through 500 Ohm. At 1.14 V a
plain complementary pair leaves a dead zone at mid-rail, so each PMOS-pair gate
is fed through a 400 kOhm res_high_po resistor carrying a shift current that
grows with input common mode. This is the dynamic common-mode level shift of
*Design of an ultra-low supply voltage rail-to-rail CMOS operational
amplifier* (section 1). The shift current comes from a generator whose slope
and clamp are set by resistor ratios and by the PMOS tail share, and the same
current is sourced back into both inputs, so the selected node carries almost
no DC load. The shift, its sinks and the return sources fade with the input
common mode near the top of the range, and a current switch that follows the
PMOS pair's headroom hands the single tail to the NMOS pair (near 0.91 V at
tt). Each output device is cascoded, and each cascode is held by a small
boost amplifier, after *Design of a gain-boosted high-speed operational
transconductance amplifier* (section 2). A 6-bit binary current DAC, whose
reference is a copy of the PMOS tail share, trims the offset at 0.3 V. The
production trim is Python code in `telvane/`.

## 1 Block diagram

```
 node0..7 ──(10 kΩ)──┐
                     │ telvane_mux, 8 lvt transmission gates, switched wells
 en, sel2..0 ─ telvane_decode ─┴──────────── bus ──► inp
                                                     │
   telvane_input: NMOS pair, PMOS pair behind R_ls ±, shift generator
                  with fade, sinks and return sources, current switch
                                                     │ dpa dpb dna dnb
 trim5..0 ─ telvane_trimdac ──► telvane_ota (held summing diodes, bleeds,
                                   boosted cascodes, B = 3)
                                   │ out ──► inn (feedback)
                                   ├─ 15 pF MIM
                                   └─ telvane_pad (clamps, 500 Ω) ──► pad (20 pF probe)
 ibias (1 µA) ─ telvane_bias ─ nb, pb lines and power-down
```

## 2 Views

Each block is one SPICE subcircuit in `cells/`, and every bench is a plain
ngspice deck in `benches/`. The table below lists where each view lives.

| View | Location |
|---|---|
| Block schematics (hand-written SPICE) | `cells/telvane_*.spice`, analog part `cells/telvane_analog.spice`, top `cells/telvane.spice` |
| Control logic (SystemVerilog) | `rtl/telvane_ctrl.sv`, note in `doc/logic.rst` |
| Control logic as kit cells for ngspice (generated) | `build/ctrl/telvane_ctrl.spice` from Yosys and `tools/ctrl_spice.py` (`make netlists`) |
| Control logic testbench and reset test (Icarus) | `benches/telvane_ctrl_tb.sv`, `benches/telvane_ctrl_reset_tb.sv`, run by `benches/logic_bench.py` |
| OpenROAD flow of the control logic | `flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`, note in `doc/flow.rst` |
| Trim DAC netlist (generated) | `cells/telvane_trimdac.spice` from `tools/gen_trimdac.py` |
| Benches | `benches/*.sp`, trim bench `benches/trim_bench.py` |
| Production trim and ngspice binding | `telvane/trim.py`, `telvane/ngspice.py` |
| Tests | `tests/test_*.py`, decks in `tests/cases/`, planted faults in `tests/faults/` |
| Estimated wire loads of undrawn blocks | `cells/wires/telvane_*.spice`, one include a block |
| Sign-off configuration | `signoff/telvane.toml` with the locked `signoff/telvane.limits.toml` |
| Open items | `signoff/pending` |
| Device tables | `tools/gmid_tables.py` (`make tables`), note in `doc/gmid_tables.rst` |
| Notes | `doc/design_notes.rst`, `doc/design_review.rst`, `doc/mux.rst`, `doc/corners.rst` |
| Corner crossings | `tools/crossings.toml` (`make crossings`), results in `doc/corners.rst` |
| Time of each bench in a run | `tools/bench_times.py` |
| Core layout script (gdstk) | `tools/draw_core.py` (`make layout`, GDS in `build/gds/`), note in `doc/layout.rst` |
| Trim DAC layout checks and trim step | `signoff/telvane_trimdac.toml` with the locked `signoff/telvane_trimdac.limits.toml` |
| OTA layout checks and settling | `signoff/telvane_ota.toml` with the locked `signoff/telvane_ota.limits.toml` |
| Input-stage layout checks and loop margin | `signoff/telvane_input.toml` with the locked `signoff/telvane_input.limits.toml` |

## 3 Signal interface

The ports of the top cell are listed below in netlist order.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | core | 1.2 V rail and ground |
| node0 .. node7 | analog in | core | internal nodes, source impedance up to 10 kOhm |
| pad | analog out | core | probe pad, 20 pF with the probe, about 2 pF without |
| ibias | analog in | core | 1 uA sourced into the macro |
| en | digital in | core | buffer and mux enable, active high |
| sel2 .. sel0 | digital in | core | channel select, sel2 most significant |
| trim5 .. trim0 | digital in | core | trim code, 32 is mid-code; a higher code lowers Vpad |
| clk | digital in | core | 1 MHz control clock |
| rst_n | digital in | core | asynchronous reset, active low; opens every channel, powers the buffer down and sets the trim code to 32 |

en, sel and trim are registered on the rising edge of clk by the control
logic `telvane_ctrl`. After en rises the buffer is enabled first and the
selected channel closes four cycles later, and a new select opens the channel
for two cycles and changes the decoder's select only in the middle of that
gap (`doc/logic.rst`).

## 4 Results

The tables below give the figures of one full run of `.ci/run` on a fresh
clone of commit 2cb5a8a, whose reports are `build/signoff/NAME/report.json`.
A second run on commit 786ca08, which changed only documents and one helper
of the layout script (same GDS), gave the same figures in 1130 s.
In signoff/telvane.toml the trim DAC, the OTA and the input stage are
simulated from their extracted layouts and the other blocks from their
schematics with estimated wire loads (signoff prints such a mix as "on the
schematic"). The boost bench and the input and fade benches use the
schematic cores of the OTA and the input stage (section 5). Sample rows give
the worst sample at each corner. Limits are the specification's, except the
rows marked project.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output error, worst of 20 samples (trim.error_max_mv) | at most 12 mV | 5.41 | 3.22 | 10.98 | met |
| Open-loop gain, 0.2 V to VDD - 0.2 V (gain.gain_min_db) | at least 50 dB | 57.0 | 58.9 | 53.3 | met |
| Phase margin into 20 pF (loop.pm_min_deg) | at least 60 deg | 71.5 | 70.5 | 70.9 | met |
| Settling of a 400 mV step (settle.settle_max_us) | at most 10 us | 6.80 | 6.92 | 6.85 | met |
| Offset after trim, worst of 20 samples (trim.offset_trimmed_mv) | at most 0.4 mV | 0.127 | 0.138 | 0.132 | met |
| Supply current (supply.idd_max_ua) | at most 30 uA | 25.3 | | | met |
| Deselected-node leakage (leak.ileak_max_na) | at most 1 nA | 0.017 | 0.005 | 0.712 | met |
| Trim step, worst of 10 samples at tt (dac.step_max_mv) | at most 0.5 mV | 0.362 | | | met |
| Whole macro at typical (func.error_max_mv) | at most 12 mV | 1.80 | | | met |
| Whole macro at every corner (func.error_max_mv) | at most 12 mV | 1.80 | 0.80 | 4.33 | met |
| Model agreement (model.agreement_max_mv) | at most 1 mV | | | | model not built |
| Logic bench, reset, flow slack and violations | 0 | | | | logic not built |
| Untrimmed offset sigma, stretch (trim.offset_untrimmed_mv) | reported | 2.25 | 2.25 | 2.28 | reported |
| Offset at 0 C and 70 C, stretch (trim.offset_temp_max_mv) | at most 1 mV | 0.94 | 0.84 | 1.67 | missed at ff_hot |
| Input noise at 10 kHz, stretch (noise.en_10k_nv) | at most 300 nV/rtHz | 228 | 235 | 150 | met |
| Phase margin, probe lifted, project (loop.pm_lifted_min_deg) | at least 45 deg | 58.5 | 56.8 | 56.7 | met |
| Mux on-resistance peak, project (mux_ron.ron_max_kohm) | at most 80 kOhm | 26.9 | 76.4 | 14.5 | met |
| Trim fade with +4 mV on the PMOS pair, project (fade.fade_change_max_mv) | at most 0.5 mV | 0.091 | 0.003 | 0.047 | met |
| Supply current with en low, project (powerdown.idd_off_na) | at most 20 nA | 1.06 | | | met |
| Current drawn from the selected node, worst of 20 samples, project (inp_current.iin_max_na) | at most 20 nA | 19.3 | 18.4 | 22.0 | missed at ff_hot |
| Pair overlap, project (input.overlap_min_mv) | at least 100 mV | 112 | 117 | 136 | met |
| Up and down sweeps, project (input.hysteresis_max_mv) | at most 1 mV | 0.014 | 0.022 | 0.008 | met |
| PMOS tail Vsd at 90 % handed over, project (input.tail_vsd_handover_v) | at least 0.10 V | 0.281 | 0.219 | 0.328 | met |
| Boost loop margins P / N, project (boost) | at least 60 deg | 83.3 / 74.5 | 80.6 / 72.6 | 84.3 / 76.5 | met |
| Boost loop unity gain P / N, project (boost) | at least 1.25 MHz | 2.03 / 3.39 | 2.12 / 3.28 | 1.82 / 2.97 | met |
| Output stack current at 0.1 V from a rail, project (boost.stack_min_pct) | at least 95 % | 99.5 | 97.9 | 99.1 | met |
| Output branch gain, project (boost.branch_gain_min_db) | at least 56 dB | 79.2 | 80.8 | 69.7 | met |
| Start-up from 0 V, project (startup.startup_error_mv) | at most 1 mV | 0.005 | 0.012 | 0.002 | met |

The drawn blocks' own configurations gave the figures below, each on the
block's extracted netlist with the other blocks as schematics.

| Block and figure | Limit | tt | ss_cold | ff_hot | Area, wiring |
|---|---|---|---|---|---|
| Input stage, phase margin into 20 pF (loop.pm_min_deg) | at least 60 deg | 75.5 | 73.4 | 75.0 | 68324 um2, 3275 fF |
| OTA, settling (settle.settle_max_us) | at most 10 us | 6.84 | 6.94 | 6.90 | 10452 um2, 1339 fF |
| Trim DAC, trim step, worst of 10 samples at tt (dac.step_max_mv) | at most 0.5 mV | 0.335 | | | 18626 um2, 1246 fF |

Every drawn block has zero DRC errors in KLayout and Magic and an LVS match.
Both planted faults were caught in that run. Rows that signoff runs at tt
only were also run by hand at the other corners: the trim step is 0.326 mV
(ss_cold) and 0.354 mV (ff_hot) on the schematic and 0.313 mV and 0.383 mV
on the extracted DAC, worst of 10 samples (`doc/corners.rst` and
`doc/layout.rst`).

The output error at code 32 from the sweep bench is plotted below for the
three corners (schematic, `tools/plot_error.py`). The steps near 0.9 V (tt)
and 1.05 V (ff_hot) are the handover from the PMOS pair to the NMOS pair,
whose untrimmed offsets differ.

![Output error at code 32](doc/img/error_mid_code.png)

## 5 Status

The status of each view is given below.

| View | Status |
|---|---|
| Schematic of every block | repaired input stage and boosted output branch; every specification row met at tt, ss_cold and ff_hot |
| Estimated wire loads | bias, decoder, mux and pad (`cells/wires/`); the drawn blocks have none |
| Corners and mismatch | every locked row at tt, ss_cold and ff_hot with its samples; rows whose samples signoff takes at tt only were run at the other corners by hand (`doc/corners.rst`) |
| Crossings | run once with `make crossings`, results and misses in `doc/corners.rst` |
| Layout, DRC, LVS, extraction | trim DAC, OTA and input stage drawn by `tools/draw_core.py`, DRC clean in KLayout and Magic, LVS match, each block's row met at every corner on its extracted netlist (`doc/layout.rst`) |
| Extracted simulation in `signoff/telvane.toml` | the three drawn blocks are simulated extracted in every bench, except that the boost bench opens the boost loops inside the OTA's schematic core and the input and fade benches read and alter the input stage's devices by name on its schematic core, which extraction renumbers |
| Planted faults | one mux channel's PMOS body left on vdd (caught by the mux resistance row); one contact left out of the DAC layout (caught by LVS) |
| Model | not built |
| Control logic and flow | not built |
| Datasheet | not written |

## 6 Running

The project needs the machine's `signoff` command with the Magic, netgen and
KLayout that it runs, ngspice 45, GNU make and Python 3 with the packages in
`requirements.txt`. `signoff` is the project's
sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | simulates the whole macro at typical and prints each node against the pad |
| `make test` | runs pytest and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the input stage, OTA and trim DAC into `build/gds/` (plain `make` too) |
| `make crossings` | runs each block's shortest bench once at the corner crossings (outside CI) |
| `make tables` | regenerates the gm/ID tables and plots under `build/tables/` |
| `bash .ci/run` | installs the Python packages, runs `make test` and prints `signoff/pending` |

One full run of `.ci/run` on a fresh clone with an empty HOME took 1197 s of
wall time on this project's 8-core development machine (SIGNOFF OPEN for
signoff/telvane.toml, SIGNOFF PASS for the three drawn blocks, exit 0). The
seconds that each bench took in that run are listed below
(`tools/bench_times.py`, the time from each run folder's first file to its
last, one ngspice thread a run with 8 runs at once on 8 cores).

| Bench | Runs | Seconds | Configuration |
|---|---|---|---|
| boost | 3 | 1648 | telvane |
| trim | 60 | 956 | telvane |
| gain | 3 | 823 | telvane |
| loop | 3 | 680 | telvane |
| inp_current | 60 | 409 | telvane |
| dac | 10 | 318 | telvane |
| settle | 3 | 46 | telvane |
| func | 3 | 44 | telvane |
| input | 3 | 44 | telvane |
| startup | 3 | 32 | telvane |
| fade | 3 | 25 | telvane |
| powerdown, supply, noise, mux_ron, leak | 11 | 32 | telvane |
| loop | 3 | 373 | telvane_input |
| settle | 3 | 32 | telvane_ota |
| dac | 10 | 401 | telvane_trimdac |

The trim bench's output-error sweep and the gain bench were rewritten to
halve their CPU time (design note 33). On the first-cut schematic at tt,
nominal, a trim job took 26.8 s of CPU under `signoff sim` before and 6.6 s
after, and the gain bench 29.0 s before and 16.5 s after (`/usr/bin/time`,
this machine, each figure including about 4 s of signoff's own set-up). The
ramp was later slowed from 0.05 to 0.005 V/ms with a ten times longer step,
and a trim job on the repaired schematic then took 13.0 s with three other
simulations running. The extracted OTA and input stage make every operating point
slower, which is why the gain, loop and boost benches take longer in the
full run than on the schematic.
