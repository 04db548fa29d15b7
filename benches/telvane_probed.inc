* ----------------------------------------------------------------------------
* telvane_probed.inc : top wiring with the feedback path opened
* ----------------------------------------------------------------------------
* Same blocks and nets as cells/telvane_analog.spice, except that the OTA output
* (probe_x) and the inverting input (probe_y) are brought out, so a bench can
* put its loop-gain probe between them.
.subckt telvane_probed vdd vss node0 node1 node2 node3 node4 node5 node6 node7 pad
+ ibias en sel2 sel1 sel0 trim5 trim4 trim3 trim2 trim1 trim0 probe_x probe_y

Xdecode vdd vss en sel2 sel1 sel0 on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
Xmux vdd vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux

Xbias vdd vss ibias en nb pb telvane_bias
Xinput vdd vss bus probe_y pb nb dpa dpb dna dnb dacref telvane_input
Xota vdd vss dpa dpb dna dnb probe_x pb nb telvane_ota
Xtrimdac vdd vss dna dnb dacref trim5 trim4 trim3 trim2 trim1 trim0 telvane_trimdac

Xpad vdd vss probe_x pad telvane_pad
.ends telvane_probed
