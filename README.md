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

The datasheet, `doc/datasheet.rst`, gives every figure with its limit, the
corners, the netlist and the run that made it. The table below is typed out
from the same run by `tools/datasheet_tables.py`. In signoff/telvane.toml
the input stage, OTA and trim DAC are simulated from their extracted layouts
(netlist "layout") and the bias, decoder, mux and pad from their schematics
with estimated wire loads, except that the boost bench opens the boost loops
inside the OTA's schematic core and the input and fade benches, and the
model's input-stage bench, read the input stage's devices by name on its
schematic core. The func bench runs the control logic as kit standard cells.
Limits are the specification's, except the rows that are the project's own
(listed in signoff/telvane.toml).

<!-- results: generated by tools/datasheet_tables.py -->
<!-- end of generated results -->

Every drawn block has zero DRC errors in KLayout and Magic and an LVS match.
The four planted faults (a mux channel's PMOS body left on vdd, a contact
left out of the DAC layout, a one-cycle mux_en gap in the control logic and
a 33rd unit on the DAC's top bit) are [[fault]] entries and were caught in
that run.

The output error at code 32 from the sweep bench is plotted below for the
three corners (`tools/plot_error.py`). The steps near the handover are where
the NMOS pair, whose offset is not trimmed, takes over.

![Output error at code 32](doc/img/error_mid_code.png)

## 5 Status

The status of each view is given below.

| View | Status |
|---|---|
| Schematic of every block | every specification row met at tt, ss_cold and ff_hot, except the listed rows of signoff/pending |
| Estimated wire loads | bias, decoder, mux, pad and the top's control wiring (`cells/wires/`); the control logic's nets in its generated netlist |
| Layout, DRC, LVS, extraction | input stage, OTA and trim DAC drawn by `tools/draw_core.py`, extracted in every bench except those named in section 4; bias, decoder, mux and pad not drawn |
| Control logic | RTL, Icarus testbench and reset test, routed by the stock OpenROAD flow, and run as kit cells in the func bench at every corner |
| Model | `telvane/model.py` with its agreement bench, pytest tests and long records from `make model-codes` and `make model-mismatch` (`doc/model.rst`) |
| Planted faults | four, each caught by its row or check |
| Datasheet | `doc/datasheet.rst` with plots in `doc/img/` |

## 6 Running

The project needs the machine's `signoff` command with the Magic, netgen and
KLayout that it runs, ngspice 45, Icarus Verilog, Yosys with read_slang,
OpenROAD with OpenSTA and the kit's stock OpenROAD flow under `$FLOW_HOME`,
GNU make and Python 3 with the packages in `requirements.txt`. `signoff` is the project's
sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | simulates the whole macro at typical and prints each node against the pad |
| `make test` | runs pytest and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the input stage, OTA and trim DAC into `build/gds/` (plain `make` too) |
| `make crossings` | runs each block's shortest bench once at the corner crossings (outside CI) |
| `make tables` | regenerates the gm/ID tables and plots under `build/tables/` |
| `make netlists` | generates the trim DAC netlist and the control logic as kit cells (`build/ctrl/`) |
| `make model-codes`, `make model-mismatch` | long records from the Python model (`tools/model.mk`), printed for `doc/model.rst` |
| `make datasheet-plots` | runs the loop, settle, dac and noise benches and plots their curves into `doc/img/` |
| `python3 tools/datasheet_tables.py RUN` | types out the datasheet's and this README's result tables from a whole run |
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
