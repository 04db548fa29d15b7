==============================
Telvane control logic
==============================

telvane_ctrl is synchronous logic clocked at 1 MHz from the bench, with an
asynchronous active-low reset. It registers en, sel and trim on the rising
edge of clk and sequences the buffer and mux enables, so that a change of
channel never lets the static decoder close two channels at once (design
review finding M3). buf_en drives telvane_bias, mux_en and mux_sel drive
telvane_decode, and trim_code drives telvane_trimdac. `make netlists`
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
sel           in         3      channel select, sel[2] most significant
trim          in         6      trim code
buf_en        out        1      buffer and bias enable
mux_en        out        1      decoder enable, high closes the selected channel
mux_sel       out        3      decoder select
trim_code     out        6      trim DAC code
============  =========  =====  ==============================================

2 Registers
===========

Every flop is reset by rst_n. The registers are listed below. Synthesis
recodes the four states one-hot, so the netlist holds 22 flops (20
sky130_fd_sc_hd__dfrtp_1 and 2 sky130_fd_sc_hd__dfstp_1).

============  =====  ===========  ============================================
Register      Width  Reset value  Loaded
============  =====  ===========  ============================================
en_q          1      0            from en on every edge
sel_q         3      0            from sel on every edge
trim_code     6      32           from trim on every edge
state         2      OFF          OFF, LEAD, ON, GAP as in section 3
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
buf_en leads mux_en by four cycles, and mux_sel is loaded on the middle edge
of that lead, from the sel registered one edge before.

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
buf_en, mux_en, mux_sel and trim_code equal the model   every cycle
mux_en low for exactly two cycles                       every rise of mux_en that ends a gap
mux_en rises exactly four cycles after buf_en           every rise of mux_en that ends a lead
mux_sel moves only with mux_en low before and after     every move of mux_sel
mux_sel moves only on the middle edge of a lead or gap  every move of mux_sel
mux_en never high with buf_en low                       every cycle
outputs at their reset values                           50 ns after rst_n falls
outputs at their reset values                           every cycle in reset
every coverage bin hit                                  end of the run
======================================================  =====================================

The stimulus is 400 directed sequences and four seeded random runs of 5,000
cycles (seeds 11, 23, 37 and 41). Each directed sequence raises en, changes
sel after 0 to 9 cycles and applies a second event 1 to 5 cycles later: a
further select, a select back to the old value, three selects on consecutive
cycles, en low for 5, 1 or 2 cycles, a reset, or two trim changes. The random
runs set sel to a random value in about 14 % of cycles and start a burst of
one to three changes on consecutive cycles in 4 %. They drop en in 1.5 % of
the cycles in which it is high and raise it in 20 % of those in which it is
low, change trim in 8 % and assert reset in 0.6 %. A coverage
bin that is never hit counts as a failure. The bins are a change of the
registered sel, a drop and a rise of en and a reset in each of the eight
phases (off, four lead cycles, on, two gap cycles), sel returning to mux_sel
while on and in each gap cycle, and sel changes 1 to 6 cycles apart.

4.2 Reset test
--------------

The reset test (benches/telvane_ctrl_reset_tb.sv) counts every output bit
that is x or z. It runs three cases. At power-up every flop is unknown, rst_n
and the inputs are x and the clock is held low, then reset is asserted,
the inputs are set, reset is released and the clock starts. In the other two
cases the clock runs, the inputs go to x before reset and stay x for three
cycles of it, and they are set one cycle before release, once with en low and
once with en high. The outputs are counted just after rst_n falls, three
cycles into reset, just after release and after every edge up to the twelfth
(the fourth with en low), 36 checks of 12 bits.

A flop left out of reset shows here when its value reaches an output before
it is written. state, count and sel_q are rewritten on the first edge after
release, because en_q comes out of reset low and sends the sequence to OFF,
so a missing reset on those three cannot be seen at the outputs.

4.3 Results
-----------

The bench is `logic` in signoff/telvane.toml (`signoff sim
signoff/telvane.toml logic --corner tt`, which runs benches/logic_bench.py).
It prints the sums over the RTL and the netlist as failures and
reset_unknown. The results below come from that run, in Icarus Verilog 13.

===============  ========  ===============  =======================
Design           Cycles    failures         reset_unknown (checks)
===============  ========  ===============  =======================
RTL              31,490    0                0 (36)
cell netlist     31,490    0                0 (36)
===============  ========  ===============  =======================

The coverage of the RTL run is listed below. The netlist run gives the same
counts, because the stimulus does not depend on the outputs.

==============  ==========  =======  =======  =====
Phase           sel change  en drop  en rise  reset
==============  ==========  =======  =======  =====
off             1228        9        869      412
lead cycle 1    115         13       2        5
lead cycle 2    125         14       3        4
lead cycle 3    120         18       4        7
lead cycle 4    113         20       6        7
on              2566        650      70       90
gap cycle 1     608         48       10       16
gap cycle 2     470         48       11       22
==============  ==========  =======  =======  =====

The planted fault tests/faults/ctrl_gap_one_cycle.patch loads mux_sel and
raises mux_en on the first edge of the gap. On a copy with the patch applied
and the netlist remade, the bench printed failures = 20956 (10,478 on each of
the RTL and the netlist), starting with a gap of one cycle and mux_sel moving
on the edge at which mux_en rose. The fault run of `signoff run
signoff/telvane.toml --only faults` gave the same figure for logic_bench on
its own patched copy.

The checks were also tried on modified copies of the RTL, outside CI, with
the results below (RTL only).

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

On copies of the netlist with one flop changed to sky130_fd_sc_hd__dfxtp_1
(no reset), the reset test counted 18 unknown bits for mux_sel[1], 35 for
en_q, 6 for trim_code[3] and 4 each for buf_en and mux_en, and none for
state[0], state[1], count[0], count[2] and sel_q[1], as section 4.2 explains.
