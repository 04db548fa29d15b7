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

A second range serves the transceiver's 1.8 V domain. The same buffer runs
from a rail vbuf that a supply switch takes from vdd in range 0 or from
vdd18 (1.71 to 1.89 V) in range 1, where it buffers nodes from 0.1 V to
VDD18 - 0.1 V. A well switch gives vmax, the higher of the two rails, to
the decoder, the level shifters of every control line that leaves the vdd
domain, the wells of the open channels and the pad's upper clamp, so every
channel blocks a node anywhere from 0 V to VDD18 in either range once vmax
has settled. For a few microseconds after a supply switch closes (en
rising, a change of range), vmax sits below vdd18, and a deselected node
near VDD18 can then supply far more than the 1 nA of deselected_leakage,
which is a static figure. The control logic sequences a change of range, a
power-on hold keeps every switch open while the rails come up in either
order, and each range has its own trim code.

## 1 Block diagram

```
 vdd ───┬──────────────────── telvane_supply ──────────────────────────┐
 vdd18 ─┘  supply switch: vdd or vdd18 ──► vbuf (buffer rail)           │
           well switch: higher rail ──► vmax, power-on hold            │
 en, range, sel2..0, trim5..0, clk, rst_n                               │
   └─ telvane_ctrl (on vdd) ── 13 x telvane_levelshift (vdd ► vmax) ────┤
 node0..7 ──(10 kΩ)──┐                                                  │
                     │ telvane_mux, 8 lvt transmission gates, wells on vmax
        telvane_decode (on vmax) ─┴──────────── bus ──► inp
                                                     │
   telvane_input (on vbuf): NMOS pair, PMOS pair behind R_ls ±, shift
                  generator with fade, sinks and return sources, current switch
                                                     │ dpa dpb dna dnb
 trim code ─ telvane_trimdac ──► telvane_ota (on vbuf: held summing diodes,
                                   bleeds, boosted cascodes, B = 3)
                                   │ out ──► inn (feedback)
                                   ├─ 15 pF MIM
                                   └─ telvane_pad (clamps on vmax and vbuf, 500 Ω) ──► pad (20 pF probe)
 ibias (1 µA) ─ telvane_bias (on vbuf) ─ nb, pb lines and power-down
```

The rails, level shifters, decoder and mux form one wiring cell,
`cells/telvane_select.spice`; the buffer's blocks and the pad are wired in
`cells/telvane_analog.spice`, and the top `cells/telvane.spice` adds the
control logic.

## 2 Views

Each block is one SPICE subcircuit in `cells/`, and every bench is a plain
ngspice deck in `benches/`. The table below lists where each view lives.

| View | Location |
|---|---|
| Block schematics (hand-written SPICE) | `cells/telvane_*.spice`, rails and channel select `cells/telvane_select.spice`, analog part `cells/telvane_analog.spice`, top `cells/telvane.spice` |
| Supply and well switches, power-on hold, level shifter | `cells/telvane_supply.spice`, `cells/telvane_levelshift.spice`, benches `benches/rails.sp`, `benches/powerup.sp`, `benches/levelshift.sp` (skew corners in `tools/skews.toml`) |
| Control logic (SystemVerilog) | `rtl/telvane_ctrl.sv`, note in `doc/logic.rst` |
| Control logic as kit cells for ngspice (generated) | `build/ctrl/telvane_ctrl.spice` from Yosys and `tools/ctrl_spice.py` (`make netlists`) |
| Control logic testbench, register-state test and reset test (Icarus) | `benches/telvane_ctrl_tb.sv`, `benches/telvane_ctrl_states_tb.sv`, `benches/telvane_ctrl_reset_tb.sv`, run by `benches/logic_bench.py` |
| OpenROAD flow of the control logic | `flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`, note in `doc/flow.rst` |
| Python model and its agreement bench | `telvane/model.py`, `benches/model_bench.py`, records in `tools/model_records.py` (`tools/model.mk`), note in `doc/model.rst` |
| Datasheet | `doc/datasheet.rst`, tables typed out by `tools/datasheet_tables.py`, plots by `tools/plot_datasheet.py` and `tools/plot_error.py` |
| Trim DAC netlist (generated) | `cells/telvane_trimdac.spice` from `tools/gen_trimdac.py` |
| Benches | `benches/*.sp` (each takes the range as the deck parameter `range`), trim bench `benches/trim_bench.py` (`--range 1`, `--domain-off`) |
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
| vdd18 | supply | 1.8 V | 1.8 V rail of the transceiver's 1.8 V domain (1.71 to 1.89 V); the buffer runs from it in range 1; may be held at 0 V when range 1 is not used |
| node0 .. node7 | analog in | core | internal nodes, source impedance up to 10 kOhm |
| pad | analog out | core | probe pad, 20 pF with the probe, about 2 pF without |
| ibias | analog in | core | 1 uA sourced into the macro |
| en | digital in | core | buffer and mux enable, active high |
| range | digital in | core | 0 for the 1.2 V range (0.1 V to VDD - 0.1 V), 1 for the 1.8 V range (0.1 V to VDD18 - 0.1 V); a node of the 1.8 V domain must be selected in range 1 |
| sel2 .. sel0 | digital in | core | channel select, sel2 most significant |
| trim5 .. trim0 | digital in | core | trim code, 32 is mid-code; a higher code lowers Vpad; the code found for the selected range |
| clk | digital in | core | 1 MHz control clock |
| rst_n | digital in | core | asynchronous reset, active low; opens every channel and both supply switches, powers the buffer down, sets range 0 and the trim code to 32 |

en, range, sel and trim are registered on the rising edge of clk by the
control logic `telvane_ctrl`. After en rises the buffer is enabled first and
the selected channel closes four cycles later, and a new select opens the
channel for two cycles and changes the decoder's select only in the middle of
that gap. A change of range opens the channel, powers the buffer down and
opens the closed supply switch; one cycle later the other switch closes and
the buffer is enabled, and the channel closes four cycles after that
(`doc/logic.rst`). A node above VDD selected in range 0 draws up to 10 uA
from the node (design review R23), so nodes of the 1.8 V domain are selected
in range 1.

## 4 Results

The datasheet, `doc/datasheet.rst`, gives every figure with its limit, the
corners, the netlist and the run that made it. The table below is typed out
from the same run by `tools/datasheet_tables.py`. In signoff/telvane.toml
the input stage, OTA and trim DAC are simulated from their extracted layouts
(netlist "layout") and the bias, decoder, mux, pad, supply block and level
shifters from their schematics with estimated wire loads, except that the boost bench opens the boost loops
inside the OTA's schematic core and the input and fade benches, and the
model's input-stage bench, read the input stage's devices by name on its
schematic core. The leak, mux_ron, rails, levelshift and powerup benches hold
no buffer, so their rows are marked schematic. The func bench runs the
control logic as kit standard cells.
Limits are the specification's, except the rows that are the project's own
(listed in signoff/telvane.toml).

<!-- results: generated by tools/datasheet_tables.py -->

Figures of the run of .ci/run on commit 14f7004 (`tools/datasheet_tables.py`, the same as doc/datasheet.rst section 4).

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| output_error: \|Vpad - Vin\| from 0.1 V to VDD - 0.1 V, node driven through 10 kOhm, each sample with the code that its trim at 1.2 V and 27 C found (20 samples, worst) | at most 12 mV | 5.66 | 7.21 | 8.11 | extracted | met |
| open_loop_gain: open-loop gain, lowest from 0.2 V to VDD - 0.2 V | at least 50 dB | 57.1 | 58.5 | 53.8 | extracted | met |
| phase_margin: loop phase margin into 20 pF at the pad, lowest over common mode | at least 60 deg | 68.5 | 65.4 | 68.4 | extracted | met |
| settling: 400 mV step through a mux channel to within 1 mV of its final value into 20 pF, rising and falling | at most 10 us | 6.95 | 7.91 | 7.38 | extracted | met |
| offset_trimmed: \|offset\| after the 6-step search, 0.3 V through a mux channel at 1.2 V and 27 C, each sample at each process corner (20 samples, worst) | at most 0.4 mV | 0.130 | 0.141 | 0.127 | extracted | met |
| supply_current: current from vdd, enabled, highest over input common mode | at most 30 uA | 26.2 |  |  | extracted | met |
| deselected_leakage: \|current\| drawn from each deselected node, bus and node at opposite ends of the range; binding case 70 C, fast corner | at most 1 nA | 0.0207 | 0.0076 | 0.758 | schematic | met |
| trim_step: largest input-referred step between adjacent trim codes, mid-code and major transitions (10 samples, worst) | at most 0.5 mV | 0.351 |  |  | extracted | met |
| function_typical: whole macro, eight nodes at distinct voltages selected in turn by the logic, worst \|Vpad - Vnode\| 10 us after the logic closes each channel | at most 12 mV | 7.16 |  |  | extracted | met |
| function: whole macro, as above, at every corner | at most 12 mV | 7.16 | 5.03 | 10.0 | extracted | met |
| model_agreement: model against transistors on output error at five common-mode points, parameters from block benches at the same corner | at most 1 mV | 0.154 | 0.246 | 0.421 | model, extr. | met |
| logic_bench: self-checking bench of the control logic against its reference model | at most 0 | 0 |  |  | Icarus | met |
| logic_reset: outputs still unknown after reset in Icarus | at most 0 | 0 |  |  | Icarus | met |
| flow_setup_slack: worst setup slack of the routed logic over its slow and fast corners | at least 0 ns | 492 |  |  | routed | met |
| flow_hold_slack: worst hold slack of the routed logic over its slow and fast corners | at least 0 ns | 0.301 |  |  | routed | met |
| flow_violations: detailed-routing violations of the routed logic | at most 0 | 0 |  |  | routed | met |
| offset_untrimmed_sigma: sigma of the offset at mid-code, reported (20 samples, sigma) | stretch | 1.98 | 1.99 | 1.97 | extracted | reported |
| offset_over_temperature: \|offset\| at 0 C and 70 C, 1.2 V, with the code found at 27 C (20 samples, worst) | at most 1 mV, stretch | 0.772 | 0.652 | 1.35 | extracted | missed |
| input_noise: input-referred noise at 10 kHz, estimated from .noise | at most 300 nV/rtHz, stretch | 229 | 230 | 152 | extracted | met |
| boost_p_phase_margin: phase margin of the PMOS cascodes' boost loop by Tian injection, lowest from 0.1 V to VDD - 0.1 V | at least 60 deg | 73.0 | 69.7 | 73.8 | OTA core sch. | met |
| boost_n_phase_margin: phase margin of the NMOS cascodes' boost loop by Tian injection, lowest from 0.1 V to VDD - 0.1 V | at least 60 deg | 70.4 | 69.2 | 68.0 | OTA core sch. | met |
| boost_p_unity_gain: unity-gain frequency of the PMOS cascodes' boost loop, lowest from 0.2 V to VDD - 0.2 V, above the main loop's highest (1.24 MHz, probe lifted, tt and ff_hot) | at least 1.25 MHz | 2.28 | 2.33 | 2.18 | OTA core sch. | met |
| boost_n_unity_gain: unity-gain frequency of the NMOS cascodes' boost loop, lowest from 0.2 V to VDD - 0.2 V, above the main loop's highest (1.24 MHz, probe lifted, tt and ff_hot) | at least 1.25 MHz | 1.75 | 1.61 | 1.83 | OTA core sch. | met |
| output_stack_current: current of the output stack near each rail against B times its summing diode, buffer at 0.1 V and VDD - 0.1 V | at least 95 % | 98.6 | 97.3 | 98.1 | OTA core sch. | met |
| output_branch_gain: low-frequency gain from the inverting input to the OTA output alone, without the input stage's load on inn, lowest from 0.2 V to VDD - 0.2 V | at least 56 dB | 79.0 | 79.3 | 72.5 | OTA core sch. | met |
| boost_n_offset_sigma: sigma of the NMOS cascodes' boost-loop offset, xn - yn at 0.3 V on the trim bench's sweep, each sample at the code that its trim found (20 samples, sigma) | at most 6 mV | 5.00 | 5.04 | 4.96 | extracted | met |
| boost_p_offset_sigma: sigma of the PMOS cascodes' boost-loop offset, xp - ya at 0.3 V on the trim bench's sweep, each sample at the code that its trim found (20 samples, sigma) | at most 6 mV | 3.38 | 3.40 | 3.41 | extracted | met |
| output_drain_margin: smallest output-device drain voltage, xn and VDD - xp, over the trim bench's sweep while the output is 0.2 V or more from that rail (20 samples, worst) | at least 0.05 V | 0.0675 | 0.0544 | 0.0826 | extracted | met |
| startup: pad 95 us after supply, ibias and input ramp up from every node at 0 V, against the operating point, at 0.3 V and VDD - 0.15 V | at most 1 mV | 0.0080 | 0.276 | 0.0080 | extracted | met |
| probe_lifted_phase_margin: loop phase margin with the probe lifted (about 2 pF at the pad), lowest over common mode | at least 45 deg | 54.5 | 50.3 | 54.7 | extracted | met |
| mux_on_resistance: channel on-resistance, highest from 0.1 V to VDD - 0.1 V | at most 80 kOhm | 26.9 | 76.4 | 14.5 | schematic | met |
| trim_fade: change of output error at three points above the handover when one PMOS-pair device moves by 4 mV and the part is trimmed again | at most 0.5 mV | 0.0927 | 0.0021 | 0.0452 | input core sch. | met |
| bias_line_range_1: change of one pb bias unit's current from range 0 to range 1, largest of codes 0, 32 and 63 | at most 1 % | 1.94 | 2.27 | 1.52 | extracted | pending |
| powerdown_current: current from vdd 380 us after en falls, input at 0.6 V | at most 20 nA | 2.12 |  |  | extracted | met |
| pair_overlap: width of Vin over which both pairs carry at least 10 % of the PMOS tail, smaller of the up and down sweeps, code 32 | at least 100 mV | 112 | 118 | 135 | input core sch. | met |
| sweep_hysteresis: largest difference of Vpad - Vin between DC sweeps up and down at the same Vin, 0.1 V to VDD - 0.1 V | at most 1 mV | 0.0146 | 0.0286 | 0.0078 | input core sch. | met |
| handover_tail_headroom: PMOS tail Vsd where the current switch first holds 90 % of the tail | at least 0.1 V | 0.281 | 0.218 | 0.328 | input core sch. | met |
| selected_input_current: largest current drawn from the selected node, 0.1 V to VDD - 0.1 V, each sample with the code that its trim found (20 samples, worst) | at most 20 nA | 16.7 | 16.1 | 17.8 | extracted | met |
| output_error_r18: range 1: \|Vpad - Vin\| from 0.1 V to VDD18 - 0.1 V, node through 10 kOhm, each sample with the code that its range-1 trim found (10 samples, worst) | at most 12 mV | 11.0 | 9.08 | 14.9 | extracted | pending |
| offset_trimmed_r18: range 1: \|offset\| after the 6-step search, 0.3 V through a mux channel at 1.80 V and 27 C (10 samples, worst) | at most 0.4 mV | 0.127 | 0.117 | 0.138 | extracted | met |
| open_loop_gain_r18: range 1: open-loop gain, lowest from 0.2 V to VDD18 - 0.2 V | at least 50 dB | 58.5 | 60.4 | 53.7 | extracted | met |
| phase_margin_r18: range 1: loop phase margin into 20 pF at the pad, lowest over common mode | at least 60 deg | 70.8 | 71.8 | 69.5 | extracted | met |
| probe_lifted_phase_margin_r18: range 1: loop phase margin with the probe lifted, lowest over common mode | at least 45 deg | 57.7 | 59.5 | 55.9 | extracted | met |
| settling_r18: range 1: 400 mV step through a mux channel to within 1 mV into 20 pF, rising and falling | at most 10 us | 9.83 | 9.28 | 9.05 | extracted | met |
| supply_current_r18: range 1: current from vdd18, enabled, highest over input common mode | at most 30 uA | 36.2 |  |  | extracted | pending |
| trim_step_r18: range 1: largest input-referred step between adjacent trim codes (5 samples, worst) | at most 0.5 mV | 0.304 |  |  | extracted | met |
| model_agreement_r18: range 1: model against transistors on output error at five common-mode points, parameters from block benches in range 1 | at most 1 mV | 0.395 | 0.321 | 0.300 | model, extr. | met |
| range_change: pad 20 us after the range pin changes against its settled value, range 0 to 1 and 1 to 0, node at 0.3 V, the logic's sequence from the bench | at most 1 mV | 0.0221 | 0.0637 | 0.0042 | extracted | met |
| wrong_range_current: current drawn from a node at VDD18 selected in range 0, behind 10 kOhm | at most 10 uA | 3.92 | 3.49 | 4.02 | extracted | met |
| wrong_range_current_low_vdd: as wrong_range_current, ff, vdd 1.14 V, vdd18 1.89 V, 70 C | at most 10 uA |  |  | 6.51 | extracted | met |
| wrong_range_recovery: after a node at VDD18 in range 0, time from selecting a node at 0.3 V until the pad stays within 1 mV of it | at most 20 us | 9.37 | 11.4 | 8.38 | extracted | met |
| powerdown_current_r18: range 1: current from vdd 380 us after en falls, code 63 | at most 20 nA | -0.0234 |  |  | extracted | met |
| powerdown_current_18: current from vdd18 380 us after en falls, each range, code 63 | at most 20 nA | 3.00 |  |  | extracted | met |
| deselected_leakage_r18: range 1: \|current\| drawn from each deselected node, nodes at 0 V and VDD18 with the bus at the opposite end of the range | at most 1 nA | 0.0207 | 0.0076 | 0.758 | schematic | met |
| deselected_leakage_vdd18_off: range 0 with vdd18 at 0 V (vmax from vdd): \|current\| drawn from each deselected node | at most 1 nA | 0.0169 | 0.0052 | 0.712 | schematic | met |
| output_error_vdd18_off: range 0 with vdd18 at 0 V: \|Vpad - Vin\| from 0.1 V to VDD - 0.1 V at code 32 | at most 12 mV | 2.44 | 0.731 | 4.72 | extracted | met |
| supply_switch_drop_r0: vdd - vbuf across the closed supply switch at 30 uA, range 0, vdd18 present | at most 3 mV | 1.11 | 2.51 | 0.589 | schematic | met |
| supply_switch_drop_r1: vdd18 - vbuf across the closed supply switch at 30 uA, range 1 | at most 5 mV | 1.92 | 2.21 | 1.73 | schematic | met |
| vmax_droop: higher rail - vmax, static, under the decoder, mux, shifters, hold, pad clamp and switch gates, worst of both ranges | at most 20 mV | 0.0056 | 0.0277 | 0.0295 | schematic | met |
| vmax_droop_hot: higher rail - vmax, static, as vmax_droop, at the hot corner | at most 5 mV |  |  | 0.0295 | schematic | met |
| vmax_droop_without_vdd18: vdd - vmax with vdd18 at 0 V, range 0 | at most 20 mV | 0.0004 | 0.0004 | 0.0051 | schematic | met |
| rail_leakage: current between vdd18 and vdd through the open supply switch, vbuf at the closed switch's rail, worst of both ranges | at most 10 nA | 0.0080 | 0.0029 | 1.83 | schematic | met |
| levelshift_static_current: current of one level shifter from vdd and vmax, either state, vdd 1.14 to 1.32 V, vmax up to 1.89 V | at most 1 nA | 0.255 | 0.232 | 0.242 | schematic | met |
| levelshift_delay: level shifter delay, rising and falling, half rail to half rail, 1 kOhm drive and 50 fF load | at most 100 ns | 8.95 | 15.1 | 5.20 | schematic | met |
| powerup_channel_gate: highest channel gate (on0 .. on7) while the rails come up in either order, ramps of 1 us and 1 ms, shifter latches from 0 V and forced to each state | at most 0.1 V | 0.0611 | 0.0676 | 0.0624 | schematic | met |
| powerup_switch_gate: vmax less the lower supply-switch gate over the same power-up cases | at most 50 mV | 39.8 | 39.2 | 38.8 | schematic | met |
| powerup_node_current: \|current\| of each node over the same power-up cases, outside 20 us after a 1 us ramp or the release of rst_n | at most 1 nA | 0.645 | 0.391 | 2.06 | schematic | pending |
| telvane_input: input_phase_margin: loop phase margin into 20 pF at the pad, lowest over common mode, with the input stage drawn and extracted | at least 60 deg | 73.5 | 69.8 | 73.1 | block extr. | met |
| telvane_ota: ota_settling: 400 mV step through a mux channel to within 1 mV of its final value into 20 pF, rising and falling, with the OTA drawn and extracted | at most 10 us | 6.71 | 7.64 | 7.03 | block extr. | met |
| telvane_trimdac: dac_trim_step: largest input-referred step between adjacent trim codes, with the trim DAC drawn and extracted (10 samples, worst) | at most 0.5 mV | 0.333 |  |  | block extr. | met |

<!-- end of generated results -->

Every drawn block has zero DRC errors in KLayout and Magic and an LVS match.
The five planted faults (a mux channel's PMOS body left on vdd inside the
mux cell, the open channels' wells wired to vdd instead of vmax in the
channel-select wiring, a contact left out of the DAC layout, a one-cycle
mux_en gap in the control logic and a 33rd unit on the DAC's top bit) are
[[fault]] entries and were caught in that run.

The output error at code 32 from the sweep bench is plotted below for the
three corners in each range (`tools/plot_error.py`, nominal devices, drawn
blocks extracted). The steps near the handover are where the NMOS pair,
whose offset is not trimmed, takes over; at 1.8 V the step is about three
times that at 1.2 V (design note 67).

![Output error at code 32, range 0](doc/img/error_mid_code.png)

![Output error at code 32, range 1](doc/img/error_range1.png)

## 5 Status

The status of each view is given below.

| View | Status |
|---|---|
| Schematic of every block | every specification row met at tt, ss_cold and ff_hot, except the listed rows of signoff/pending; the project's rows of the second range run at the same corners, four of them listed open |
| Estimated wire loads | bias, decoder, mux, pad and the top's control wiring (`cells/wires/`); the control logic's nets in its generated netlist |
| Layout, DRC, LVS, extraction | input stage, OTA and trim DAC drawn by `tools/draw_core.py`, extracted in every bench except those named in section 4; bias, decoder, mux, pad, supply block and level shifter not drawn |
| Control logic | RTL with the range input and the supply register, Icarus testbench, register-state test and reset test, routed by the stock OpenROAD flow, and run as kit cells in the func bench at every corner |
| Model | `telvane/model.py` with its agreement bench, pytest tests and long records from `make model-codes` and `make model-mismatch` (`doc/model.rst`) |
| Planted faults | five, each caught by its row or check |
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
| `bash .ci/run` | installs the Python packages, runs `make test`, prints `signoff/pending` and the seconds of each bench |

CI was budgeted at 9,000 s of user plus system time, which let it finish
within 120 minutes on a 2-core machine, and with the second range at most
1.2 times the CPU time of the last CI before it (commit 75d55cb) on the same
machine, with no single run over 900 s. Both commits were timed on this
project's 8-core development machine (AMD EPYC, 24 GiB) with `env HOME=
CI=true /usr/bin/time -v bash .ci/run` on fresh clones, one after the other
on the same day with nothing else running. 75d55cb, whose locked limits
predate vdd18 and which therefore ran with its own limits files as the
locked copy, took 13,377 s of user and 129 s of system time, 13,505 s in all,
and 2,496 s of wall time. Commit 5206fc3, with the shared folder beside the
clone, exited 0 with 22,828 s of user and 202 s of system time, 23,031 s in
all, and 3,445 s of wall time; signoff/telvane.toml ended in SIGNOFF OPEN
with only the rows of signoff/pending open, and the three drawn blocks in
SIGNOFF PASS. The ratio is 1.71 against 1.2 (16,206 s), and on 2 cores
of that day the new CI would take at least 192 minutes with perfect
packing, above the 120 minutes allowed. Its longest runs were func's,
1,232 to 1,289 s, and boost's at ss_cold, 1,115 s, above 900 s
(75d55cb's func runs took 1,173 to 1,221 s that day). The item is listed open in signoff/pending (design
notes 81 and 82). The machine is not steady: on an earlier day 75d55cb
took 8,732 s and 14f7004, before the cuts of design note 82, 15,581 s, and the benches that no cut touched took 1.5 to 2.3
times as long on the day of this timing, so only figures of one day
compare. The figures of section 4 are those of the run of 14f7004; the
run of 5206fc3 read the same figures to their printed digits except
function (7.15, 5.02 and 10.0 mV, its run now shorter, design note 82). The
seconds of each bench in both runs are listed below, as .ci/run prints them
after the verdicts (`tools/bench_times.py`, the time from each run folder's
first file to its last, one ngspice thread a run with 8 runs at once).

| Bench | Runs, 75d55cb | Seconds, 75d55cb | Runs, 5206fc3 | Seconds, 5206fc3 | Configuration |
|---|---|---|---|---|---|
| func | 3 | 3578 | 3 | 3806 | telvane |
| trim | 60 | 3108 | 60 | 2789 | telvane |
| gain, ranges 0 and 1 | 3 | 690 | 6 | 2562 | telvane |
| dac, ranges 0 and 1 | 10 | 1494 | 15 | 2568 | telvane |
| trim_r18 | -- | -- | 30 | 1623 | telvane |
| boost | 3 | 1494 | 3 | 2427 | telvane |
| loop, ranges 0 and 1 | 3 | 628 | 6 | 829 | telvane |
| model, ranges 0 and 1 | 3 | 216 | 6 | 620 | telvane |
| settle, ranges 0 and 1 | 3 | 229 | 6 | 581 | telvane |
| wrong_range | -- | -- | 4 | 569 | telvane |
| range_change | -- | -- | 3 | 441 | telvane |
| powerdown | 1 | 79 | 3 | 238 | telvane |
| startup | 3 | 146 | 3 | 222 | telvane |
| fade, flow, input, leak, levelshift, logic, mux_ron, noise, oppoint, powerup, rails, supply, trim_vdd18_off | 18 | 310 | 40 | 819 | telvane |
| loop | 3 | 483 | 3 | 329 | telvane_input |
| settle | 3 | 79 | 3 | 162 | telvane_ota |
| dac | 10 | 519 | 10 | 1197 | telvane_trimdac |

Earlier, against the run on b2b196e that used 11,747 s, the benches were
made to solve with KLU (design note 48), the trim bench to read the
selected node's current from its own sweep instead of a second bench
(design note 49), and the boost bench to run only the output-stack points
that it reads (design note 50).
