* ----------------------------------------------------------------------------
* telvane_core_probed.inc : top wiring with the input stage's devices in reach
* ----------------------------------------------------------------------------
* Same blocks and nets as cells/telvane_analog.spice, except that the input stage is
* telvane_input_core, the schematic, whose devices a testbench can alter or
* read by name (@m.xdut.xinput.xmp1...). Extraction renumbers the devices of
* the drawn telvane_input.
.subckt telvane_core_probed vdd vss node0 node1 node2 node3 node4 node5 node6 node7 pad
+ ibias en sel2 sel1 sel0 trim5 trim4 trim3 trim2 trim1 trim0

Xdecode vdd vss en sel2 sel1 sel0 on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
Xmux vdd vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux

Xbias vdd vss ibias en nb pb telvane_bias
Xinput vdd vss bus out pb nb dpa dpb dna dnb dacref telvane_input_core
Xota vdd vss dpa dpb dna dnb out pb nb telvane_ota
Xtrimdac vdd vss dna dnb dacref trim5 trim4 trim3 trim2 trim1 trim0 telvane_trimdac

Xpad vdd vss out pad telvane_pad
.ends telvane_core_probed
