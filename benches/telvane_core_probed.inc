* ----------------------------------------------------------------------------
* telvane_core_probed.inc : top wiring with the input stage's devices in reach
* ----------------------------------------------------------------------------
* Same blocks and nets as cells/telvane_analog.spice, except that the input stage is
* telvane_input_core, the schematic, whose devices a testbench can alter or
* read by name (@m.xdut.xinput.xmp1...). Extraction renumbers the devices of
* the drawn telvane_input.
.include $ROOT/cells/telvane_select.spice

.subckt telvane_core_probed vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6
+ node7 pad ibias rst_n buf_en mux_en sel2 sel1 sel0 sup_vdd sup_18
+ trim5 trim4 trim3 trim2 trim1 trim0

* rails, level shifters and channel select
Xselect vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6 node7
+ bus rst_n buf_en mux_en sel2 sel1 sel0 sup_vdd sup_18
+ trim5 trim4 trim3 trim2 trim1 trim0 vbuf vmax buf_en_h
+ trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_select

* buffer on vbuf
Xbias vbuf vss ibias buf_en_h nb pb telvane_bias
Xinput vbuf vss bus out pb nb dpa dpb dna dnb dacref telvane_input_core
Xota vbuf vss dpa dpb dna dnb out pb nb telvane_ota
Xtrimdac vbuf vss dna dnb dacref trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_trimdac

* pad network, upper primary clamp on vmax
Xpad vbuf vmax vss out pad telvane_pad
.ends telvane_core_probed
