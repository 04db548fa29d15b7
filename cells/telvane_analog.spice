* ----------------------------------------------------------------------------
* telvane_analog.spice : rails, mux and buffer to the probe pad
* ----------------------------------------------------------------------------
.include telvane_select.spice

.subckt telvane_analog vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6 node7
+ pad ibias rst_n buf_en mux_en mux_sel2 mux_sel1 mux_sel0 sup_vdd sup_18
+ trim5 trim4 trim3 trim2 trim1 trim0

* rails, level shifters and channel select
Xselect vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6 node7
+ bus rst_n buf_en mux_en mux_sel2 mux_sel1 mux_sel0 sup_vdd sup_18
+ trim5 trim4 trim3 trim2 trim1 trim0 vbuf vmax buf_en_h
+ trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_select

* buffer on vbuf
Xbias vbuf vss ibias buf_en_h nb pb telvane_bias
Xinput vbuf vss bus out pb nb dpa dpb dna dnb dacref telvane_input
Xota vbuf vss dpa dpb dna dnb out pb nb telvane_ota
Xtrimdac vbuf vss dna dnb dacref trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_trimdac

* pad network, upper primary clamp on vmax
Xpad vbuf vmax vss out pad telvane_pad
.ends telvane_analog
