* ----------------------------------------------------------------------------
* telvane.spice : Telvane top, control logic, rails, mux and buffer
* ----------------------------------------------------------------------------
.subckt telvane vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6 node7 pad
+ ibias en range sel2 sel1 sel0 trim5 trim4 trim3 trim2 trim1 trim0 clk rst_n

* control logic, kit cells from build/ctrl/telvane_ctrl.spice
Xctrl vdd vss clk rst_n en range sel2 sel1 sel0 trim5 trim4 trim3 trim2 trim1 trim0
+ buf_en mux_en mux_sel2 mux_sel1 mux_sel0 sup_vdd sup_18
+ code5 code4 code3 code2 code1 code0 telvane_ctrl

* rails, mux and buffer
Xanalog vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6 node7 pad ibias
+ rst_n buf_en mux_en mux_sel2 mux_sel1 mux_sel0 sup_vdd sup_18
+ code5 code4 code3 code2 code1 code0 telvane_analog

* estimated wire loads
.include wires/telvane.spice
.ends telvane
