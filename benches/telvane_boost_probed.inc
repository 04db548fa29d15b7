* ----------------------------------------------------------------------------
* telvane_boost_probed.inc : top wiring with the boost loops opened
* ----------------------------------------------------------------------------
* Same blocks and nets as cells/telvane_analog.spice, except that the OTA is its core
* with each boost amplifier's output (bpo, bno) and its cascode gates (bpg,
* bng) brought out, so a bench can put a loop-gain probe between them. The
* OTA output (probe_x) and the inverting input (probe_y) are brought out too,
* as in telvane_probed.inc.
.include $ROOT/cells/telvane_select.spice

.subckt telvane_boost_probed vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6
+ node7 pad ibias rst_n buf_en mux_en sel2 sel1 sel0 sup_vdd sup_18
+ trim5 trim4 trim3 trim2 trim1 trim0
+ probe_x probe_y bpo bpg bno bng

* rails, level shifters and channel select
Xselect vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6 node7
+ bus rst_n buf_en mux_en sel2 sel1 sel0 sup_vdd sup_18
+ trim5 trim4 trim3 trim2 trim1 trim0 vbuf vmax buf_en_h
+ trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_select

* buffer on vbuf
Xbias vbuf vss ibias buf_en_h nb pb telvane_bias
Xinput vbuf vss bus probe_y pb nb dpa dpb dna dnb dacref telvane_input
Xota vbuf vss dpa dpb dna dnb probe_x pb nb bpo bpg bno bng telvane_ota_core
Xtrimdac vbuf vss dna dnb dacref trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_trimdac

* pad network, upper primary clamp on vmax
Xpad vbuf vmax vss probe_x pad telvane_pad
.ends telvane_boost_probed
