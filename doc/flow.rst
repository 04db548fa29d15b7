==============================
Telvane control logic layout
==============================

The control logic telvane_ctrl (Telvane architecture, section 6) is placed
and routed by the kit's stock OpenROAD flow on sky130hd, from the
SystemVerilog source to a routed and extracted block. flow/run.sh runs the
flow in build/flow (or in the bench's run folder), times the routed netlist in
OpenSTA with one Liberty corner loaded at a time, and prints three figures.
The flow settings are in flow/config.mk, the constraints in
flow/constraint.sdc and the pin edges in flow/io.tcl. The same script is the
flow bench of the models configuration, so CI runs it once, and
`signoff sim signoff/telvane.toml flow --corner tt` runs it by hand.

All figures below come from one run of that command on commit fda9003, on
the routed layout with parasitics extracted by OpenRCX.

1 Flow
======

Yosys reads the source through its built-in slang front end, and the flow
then runs floorplan, placement, clock tree synthesis, global and detailed
routing, fill and extraction. The flow repairs setup and hold at both corners
together. Every OpenROAD step runs on one thread with a fixed router seed.

The run took 63.8 s of wall time and 64.8 s of CPU time (57.0 s user and
7.8 s system) on this machine. Global routing with its timing repair took
13.5 s and detailed routing 17.0 s, and no other step took more than 4 s.

Any failed flow step, failed OpenSTA run or report that cannot be read makes
the script exit non-zero without printing a figure. OpenSTA also stops the
check when a path is unconstrained or unclocked, or when a net breaks a
Liberty slew or capacitance limit, because slack read outside the Liberty
tables cannot be signed off. The detailed router's DRC report is taken as
clean only if the router's log shows that routing finished and its last pass
counted the same number of violations.

2 Floorplan
===========

The block is a square with the core set in from each edge, and its stock power
grid puts one met4 and one met5 stripe of each supply across the core. The
floorplan is given below.

======================  ==================================================
Item                    Value
======================  ==================================================
Die                     60.00 x 60.00 um
Core                    48.76 x 48.96 um, 2387 um2, lower left at
                        (5.52, 5.44) um
Rows                    18 rows of unithd, 106 sites each
Power grid              met1 rails, met4 and met5 stripes, pins on met5
Inputs                  clk, rst_n, en, sel, trim on the left edge, met3
Outputs                 buf_en, mux_en, mux_sel, trim_code on the right
                        edge toward the analog blocks, met3
Placement density       0.55
======================  ==================================================

Pin positions along each edge are chosen by the pin placer. They are not yet
matched to the floorplan of the macro.

3 Constraints
=============

The clock is the real 1 MHz clock (period 1000 ns). Input delays are
counted from the clock edge at the clk port, so every input's hold check
carries the whole clock tree latency, and the flow adds delay cells for it.
The constraints are listed below.

==================  =============  =============================================
Port or item        Direction      Constraint
==================  =============  =============================================
clk                 in             period 1000 ns, 0.15 ns transition before
                                   the tree, uncertainty 0.25 ns (setup) and
                                   0.10 ns (hold), driven by clkbuf_4
rst_n, en, sel,     in             input delay 500 ns (max) and 0 ns (min),
trim                               driven by buf_2
buf_en, mux_en,     out            output delay 500 ns (max) and 0 ns (min),
mux_sel, trim_code                 30 fF load
derate              all            0.95 early, 1.05 late, on cells and nets
==================  =============  =============================================

The 30 fF load covers the estimated 25 fF of wire to the trim DAC switches
and the inverter and switch gate that each trim bit drives. rst_n carries the
same delays as the other inputs, so recovery and removal are checked at every
register.

The flow repairs at the two corners below, with a hold margin of 0.1 ns and
a setup margin of 0.1 ns. The timing step reads the same corners one at a
time, with the same extracted parasitics at both.

=======  ================================  ==========================
Corner   Liberty                           Use
=======  ================================  ==========================
slow     sky130_fd_sc_hd__ss_n40C_1v28     setup, recovery
fast     sky130_fd_sc_hd__ff_n40C_1v56     hold, removal
=======  ================================  ==========================

4 Area and cells
================

The routed block holds 22 registers and 49 logic gates, as synthesised, with
the cells that the flow adds. The cell count of the run is given below.

===============================  =====  ==========
Cell type                        Count  Area (um2)
===============================  =====  ==========
Registers                        22     553.03
Logic gates                      45     339.08
Inverters                        4      15.01
Clock buffers and inverter       4      45.04
Port buffers (buf_2)             22     110.11
Hold buffers                     12     125.12
Tap cells                        30     37.54
Fill cells                       220    1162.36
===============================  =====  ==========

The cells other than fill take 1225 um2, which is 51 % of the core. The hold
buffers are eleven dlygate4sd3_1 and one buf_8, on the input and reset nets.

5 Timing and routing
====================

Every row holds at both corners. The worst setup path at both corners runs
from the trim_code[5] register to its output port, and the worst hold path is
the removal check of rst_n at the count[1] register. Register-to-register
paths have more than 990 ns of slack. The results are given below.

===========================  ==========  ==========  =============  =========
Figure                       slow        fast        Bench figure   Limit
===========================  ==========  ==========  =============  =========
Setup slack                  492.1607    498.7075    492.1607 ns    >= 0
Hold slack                   0.6686      0.1921      0.1921 ns      >= 0
Detailed-routing violations  0                       0              0
===========================  ==========  ==========  =============  =========

The router met no violation after its last pass, and the antenna check found
none.

6 Supply margin
===============

The slowest Liberty of sky130_fd_sc_hd is at 1.28 V, while the macro runs down
to 1.14 V. The worst setup path takes 7.59 ns of its 499.75 ns budget at the
slow corner, so the logic can be 66 times slower than at 1.28 V before it
fails. To estimate the delay at 1.14 V, the same routed netlist and
parasitics were timed against the six ss_n40C Liberty files from 1.28 V to
1.76 V, and the path delay was fitted with an alpha-power law (within 0.6 %
at every point). The fit gives 27.7 ns at 1.14 V, which is 3.7 times the
1.28 V delay and leaves a factor of 18 in the budget. This is an
extrapolation outside the Liberty data. The whole-macro bench runs the
synthesised netlist as kit cells in ngspice at the real supply and is the
check at 1.14 V.

Hold is not timed at the macro's own fast corner (ff, 1.32 V, 70 C), because
the kit has no Liberty there. Both the clock tree and the delay cells on the
input nets are slower there than at the fast corner above.
