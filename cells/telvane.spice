* ----------------------------------------------------------------------------
* telvane.spice : Telvane top, control logic, mux and buffer
* ----------------------------------------------------------------------------
.subckt telvane vdd vss node0 node1 node2 node3 node4 node5 node6 node7 pad
+ ibias en sel2 sel1 sel0 trim5 trim4 trim3 trim2 trim1 trim0 clk rst_n

* control logic, kit cells from build/ctrl/telvane_ctrl.spice
Xctrl vdd vss clk rst_n en sel2 sel1 sel0 trim5 trim4 trim3 trim2 trim1 trim0
+ buf_en mux_en mux_sel2 mux_sel1 mux_sel0 code5 code4 code3 code2 code1 code0
+ telvane_ctrl

* mux and buffer
Xanalog vdd vss node0 node1 node2 node3 node4 node5 node6 node7 pad ibias
+ buf_en mux_en mux_sel2 mux_sel1 mux_sel0 code5 code4 code3 code2 code1 code0
+ telvane_analog

* estimated wire loads
.include wires/telvane.spice
.ends telvane
