==============================
Telvane control logic
==============================

telvane_ctrl is synchronous logic clocked at 1 MHz from the bench, with an
asynchronous active-low reset. It registers en, range, sel and trim on the
rising edge of clk and sequences the buffer and mux enables, so that a change
of channel never lets the static decoder close two channels at once (design
review finding M3), and a change of range never closes both supply switches.
buf_en drives telvane_bias, mux_en and mux_sel drive telvane_decode, sup_vdd
and sup_18 drive the supply switches of telvane_supply, and trim_code drives
telvane_trimdac, each through a level shifter to vmax (Telvane architecture,
section 9.1). The logic itself stays on vdd. `make netlists`
synthesises the RTL to sky130_fd_sc_hd cells (build/ctrl/telvane_ctrl.v) and
types the netlist out for ngspice, where the whole-macro bench runs it at the
real supply.

1 Ports
=======

The ports are listed below in the order of the RTL.

============  =========  =====  ==============================================
Port          Direction  Width  Description
============  =========  =====  ==============================================
clk           in         1      1 MHz clock from the bench
rst_n         in         1      asynchronous reset, active low
en            in         1      macro enable
range         in         1      0 for the 1.2 V range, 1 for the 1.8 V range
sel           in         3      channel select, sel[2] most significant
trim          in         6      trim code
buf_en        out        1      buffer and bias enable
mux_en        out        1      decoder enable, high closes the selected channel
mux_sel       out        3      decoder select
sup_vdd       out        1      high closes the supply switch from vdd
sup_18        out        1      high closes the supply switch from vdd18
trim_code     out        6      trim DAC code
============  =========  =====  ==============================================

2 Registers
===========

Every flop is reset by rst_n. The registers are listed below. The netlist
from `make netlists` holds 24 flops (23 sky130_fd_sc_hd__dfrtp_1 and one
sky130_fd_sc_hd__dfstp_1). sup_vdd and sup_18 are decoded from the one
register supply (01 and 10), so no value of it closes both switches.

============  =====  ===========  ============================================
Register      Width  Reset value  Loaded
============  =====  ===========  ============================================
en_q          1      0            from en on every edge
range_q       1      0            from range on every edge
sel_q         3      0            from sel on every edge
trim_code     6      32           from trim on every edge
state         3      OFF          OFF, LEAD, ON, GAP, BREAK as in section 3
supply        2      00 (open)    01 vdd, 10 vdd18, 00 both open (section 3.4)
count         3      0            cycles into the lead or the gap
buf_en        1      0            first edge with en_q high
mux_en        1      0            end of the lead or the gap
mux_sel       3      0            from sel_q, middle edge of the lead or gap
============  =====  ===========  ============================================

3 Sequence
==========

3.1 Power-up
------------

Edges are counted from the edge at which en is first registered high (E0).
The supply switch of the registered range closes together with buf_en, which
leads mux_en by four cycles, and mux_sel is loaded on the middle edge of that
lead, from the sel registered one edge before. If the other rail's switch is
still closed from an earlier enable, it opens first, as in section 3.4.

=====  =======  ========================================  ======  ======
Edge   State    Event                                     buf_en  mux_en
=====  =======  ========================================  ======  ======
E0     OFF      en_q rises                                0       0
E1     LEAD     buf_en rises                              1       0
E2     LEAD                                               1       0
E3     LEAD     mux_sel loaded from sel_q                 1       0
E4     LEAD                                               1       0
E5     ON       mux_en rises                              1       1
=====  =======  ========================================  ======  ======

3.2 Change of channel
---------------------

Edges are counted from the edge at which sel_q takes a value unlike mux_sel
(S0). mux_en is low for exactly two cycles, and mux_sel moves on the middle
edge, with mux_en low on both sides of it.

=====  =======  ========================================  ======  ======
Edge   State    Event                                     buf_en  mux_en
=====  =======  ========================================  ======  ======
S0     ON       sel_q takes the new select                1       1
S1     GAP      mux_en falls                              1       0
S2     GAP      mux_sel loaded from sel_q                 1       0
S3     ON       mux_en rises                              1       1
=====  =======  ========================================  ======  ======

A sel_q that returns to mux_sel on S1 still runs the gap, and S2 loads the
old value again. A sel_q that changes again on S2 or S3 is seen at S4, so
mux_en is high for one cycle before a second gap. In the same way a sel_q
that changes on E3 or later in the lead is seen at E6, and the channel loaded
at E3 is closed for one cycle before the gap.

3.3 Power-down and reset
------------------------

A low registered en drops buf_en and mux_en on the next edge, from any state,
and mux_sel keeps its value. en low for a single cycle therefore opens the
channel and restarts the lead.

=====  =======  ========================================  ======  ======
Edge   State    Event                                     buf_en  mux_en
=====  =======  ========================================  ======  ======
D0     any      en_q falls                                held    held
D1     OFF      buf_en and mux_en fall together           0       0
=====  =======  ========================================  ======  ======

Reset acts at once, without the clock. It sets buf_en, mux_en and mux_sel to
0 and trim_code to 32, so reset in the middle of a selection is the one case
in which mux_sel moves together with mux_en. After release the first edge
registers en, and with en high buf_en rises on the second.

trim_code follows trim one edge later in every state and is not sequenced.

Reset leaves both supply switches open. With en low the closed switch stays
closed, so a disabled macro keeps its rail, and the buffer is held down by
buf_en.

3.4 Change of range
-------------------

A change of range is handled like en falling and rising. Edges are counted
from the edge at which range_q takes the new range (R0) while the buffer is
on or in a lead or gap.

=====  =======  ================================================  ======  ======  ======
Edge   State    Event                                             buf_en  mux_en  supply
=====  =======  ================================================  ======  ======  ======
R0     any      range_q changes                                   1       held    old
R1     BREAK    buf_en and mux_en fall, the closed switch opens   0       0       open
R2     LEAD     the other switch closes, buf_en rises             1       0       new
R4     LEAD     mux_sel loaded from sel_q                         1       0       new
R6     ON       mux_en rises                                      1       1       new
=====  =======  ================================================  ======  ======  ======

A channel therefore closes 6.5 us after the range pin moves, half a cycle to
register it and six edges of sequence. A change of range takes precedence over
a change of select on the same edge, and a select registered during the
break is loaded on R4. A range that returns during the break still runs it,
and the switch that R2 closes is that of the range registered then.

4 Verification
==============

4.1 Testbench
-------------

The testbench (benches/telvane_ctrl_tb.sv) runs the RTL and the synthesised
netlist against a cycle model written from section 3, which dates each lead
and gap by the edge that opened it. The netlist runs on the kit's functional
cell models with unit delay (FUNCTIONAL, UNIT_DELAY of 1 ns). Inputs change
on the falling edge, outputs are sampled 250 ns after each rising edge, and
reset is asserted in the low half of a cycle and released 100 ns after a
falling edge. Every check that fails counts one failure. The checks are
listed below.

======================================================  =====================================
Check                                                   When
======================================================  =====================================
buf_en, mux_en, mux_sel, trim_code, sup_vdd, sup_18     every cycle
equal the model
mux_en low for exactly two cycles                       every rise of mux_en that ends a gap
mux_en rises exactly four cycles after buf_en           every rise of mux_en that ends a lead
mux_sel moves only with mux_en low before and after     every move of mux_sel
mux_sel moves only on the middle edge of a lead or gap  every move of mux_sel
mux_en never high with buf_en low                       every cycle
sup_vdd and sup_18 never both high                      every cycle, in reset too
no edge from one switch closed to the other closed      every cycle, in reset too
buf_en high only with one switch closed                 every cycle, in reset too
outputs at their reset values                           50 ns after rst_n falls
outputs at their reset values                           every cycle in reset
every coverage bin hit                                  end of the run
======================================================  =====================================

The stimulus is 550 directed sequences and four seeded random runs of 5,000
cycles (seeds 11, 23, 37 and 41). Each directed sequence raises en, changes
sel after 0 to 9 cycles and applies a second event 1 to 5 cycles later: a
further select, a select back to the old value, three selects on consecutive
cycles, en low for 5, 1 or 2 cycles, a reset, two trim changes, a change of
range, a change of range with a new select, or a change of range and back
after 0 to 2 cycles. The random runs set sel to a random value in about 14 %
of cycles and start a burst of one to three changes on consecutive cycles in
4 %. They drop en in 1.5 % of the cycles in which it is high and raise it in
20 % of those in which it is low, change trim in 8 %, toggle range in 3 % and
assert reset in 0.6 %. A coverage bin that is never hit counts as a failure.
The bins are a change of the registered sel, a drop and a rise of en, a reset
and a change of range in each of the nine phases (off, four lead cycles, on,
two gap cycles, break; en cannot rise during a break, because en is
registered high through it), sel returning to mux_sel while on, in each gap
cycle and in the break, and sel changes 1 to 6 cycles apart.

4.2 Register states
-------------------

The states testbench (benches/telvane_ctrl_states_tb.sv) starts the RTL from
every value of the registers that the switches depend on: state (all eight
codes of its three bits), supply (four), range_q and en_q, with the range pin
at either level, 256 starts in all. Each start deposits the values by name
out of reset and runs 40 cycles with range toggled in 15 % and en in 5 % of
the cycles. Every cycle counts a failure if both switch drives are high, if a
drive is unknown, or if the supply moves from one rail to the other without
an edge with both open. It runs on the RTL alone, because the synthesised
netlist keeps no register by name.

4.3 Reset test
--------------

The reset test (benches/telvane_ctrl_reset_tb.sv) counts every output bit
that is x or z. It runs three cases. At power-up every flop is unknown, rst_n
and the inputs are x and the clock is held low, then reset is asserted,
the inputs are set, reset is released and the clock starts. In the other two
cases the clock runs, the inputs go to x before reset and stay x for three
cycles of it, and they are set one cycle before release, once with en low and
once with en high. The outputs are counted just after rst_n falls, three
cycles into reset, just after release and after every edge up to the twelfth
(the fourth with en low), 36 checks of 14 bits.

A flop left out of reset shows here when its value reaches an output before
it is written. state, count and sel_q are rewritten on the first edge after
release, because en_q comes out of reset low and sends the sequence to OFF,
so a missing reset on those three cannot be seen at the outputs.

4.4 Results
-----------

The bench is `logic` in signoff/telvane.toml (`signoff sim
signoff/telvane.toml logic --corner tt`, which runs benches/logic_bench.py).
It prints the sums over the RTL, the netlist and the states testbench as
failures, and over the RTL and the netlist as reset_unknown. The results
below come from `python3 benches/logic_bench.py` on the RTL of the second
range, in Icarus Verilog 13.

===============  ========  ===============  =======================
Design           Cycles    failures         reset_unknown (checks)
===============  ========  ===============  =======================
RTL              35,546    0                0 (36)
cell netlist     35,546    0                0 (36)
RTL, states      10,240    0
===============  ========  ===============  =======================

The coverage of the RTL run is listed below. The netlist run gives the same
counts, because the stimulus does not depend on the outputs.

==============  ==========  =======  =======  =====  ============
Phase           sel change  en drop  en rise  reset  range change
==============  ==========  =======  =======  =====  ============
off             1484        5        1025     564    161
lead cycle 1    226         20       2        15     28
lead cycle 2    221         19       8        5      35
lead cycle 3    219         26       3        15     30
lead cycle 4    233         18       9        13     43
on              2269        757      56       78     410
gap cycle 1     531         59       15       18     86
gap cycle 2     430         52       10       18     75
break           99          6        0        4      36
==============  ==========  =======  =======  =====  ============

The planted fault tests/faults/ctrl_gap_one_cycle.patch loads mux_sel and
raises mux_en on the first edge of the gap. On a copy with the patch applied
and the netlist remade, the bench printed failures = 18008 (9,004 on each of
the RTL and the netlist, none in the states testbench), starting with a gap
of one cycle and mux_sel moving on the edge at which mux_en rose.

Two changes of the range sequence were tried on copies of the RTL, outside
CI, with the results below (RTL only).

==========================================================  =========  ======
Change to the RTL                                           testbench  states
==========================================================  =========  ======
no break: the new switch closes on the edge that sees       5468       903
the new range
a change of range ignored once the buffer is on             22797      0
==========================================================  =========  ======

The changes below were tried on the RTL before the second range was added,
and were not repeated since.

=================================================  ==========
Change to the RTL                                  failures
=================================================  ==========
gap of one cycle (the planted fault)               10478
mux_sel loaded on the edge at which mux_en falls   6325
lead of three cycles                               4653
trim_code reset to 0                               2010
mux_sel loaded on the first edge of the lead       2073
low en drops mux_en only                           3889
select changes ignored once on                     23843
=================================================  ==========

On copies of the netlist before the second range, with one flop changed to
sky130_fd_sc_hd__dfxtp_1 (no reset), the reset test counted 18 unknown bits
for mux_sel[1], 35 for en_q, 6 for trim_code[3] and 4 each for buf_en and
mux_en, and none for state[0], state[1], count[0], count[2] and sel_q[1], as
section 4.3 explains. This was not repeated for range_q and supply.
