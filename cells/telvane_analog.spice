* ----------------------------------------------------------------------------
* telvane_analog.spice : mux and buffer to the probe pad
* ----------------------------------------------------------------------------
.subckt telvane_analog vdd vss node0 node1 node2 node3 node4 node5 node6 node7 pad
+ ibias buf_en mux_en mux_sel2 mux_sel1 mux_sel0 trim5 trim4 trim3 trim2 trim1 trim0

* channel select
Xdecode vdd vss mux_en mux_sel2 mux_sel1 mux_sel0 on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
Xmux vdd vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux

* buffer
Xbias vdd vss ibias buf_en nb pb telvane_bias
Xinput vdd vss bus out pb nb dpa dpb dna dnb dacref telvane_input
Xota vdd vss dpa dpb dna dnb out pb nb telvane_ota
Xtrimdac vdd vss dna dnb dacref trim5 trim4 trim3 trim2 trim1 trim0 telvane_trimdac

* pad network
Xpad vdd vss out pad telvane_pad
.ends telvane_analog
