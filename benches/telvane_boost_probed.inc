* ----------------------------------------------------------------------------
* telvane_boost_probed.inc : top wiring with the boost loops opened
* ----------------------------------------------------------------------------
* Same blocks and nets as cells/telvane_analog.spice, except that the OTA is its core
* with each boost amplifier's output (bpo, bno) and its cascode gates (bpg,
* bng) brought out, so a bench can put a loop-gain probe between them. The
* OTA output (probe_x) and the inverting input (probe_y) are brought out too,
* as in telvane_probed.inc.
.subckt telvane_boost_probed vdd vdd18 vss node0 node1 node2 node3 node4 node5 node6
+ node7 pad ibias rst_n buf_en mux_en sel2 sel1 sel0 sup_vdd sup_18
+ trim5 trim4 trim3 trim2 trim1 trim0
+ probe_x probe_y bpo bpg bno bng

* rails: vbuf from the supply switch, vmax from the well switch
Xsupply vdd vdd18 vss rst_n sup_vdd_h sup_18_h mux_en_h vbuf vmax mux_en_held
+ telvane_supply

* logic outputs shifted from vdd to vmax
Xls_buf_en  vdd vmax vss buf_en   buf_en_h   telvane_levelshift
Xls_mux_en  vdd vmax vss mux_en   mux_en_h   telvane_levelshift
Xls_sel2    vdd vmax vss sel2     sel2_h     telvane_levelshift
Xls_sel1    vdd vmax vss sel1     sel1_h     telvane_levelshift
Xls_sel0    vdd vmax vss sel0     sel0_h     telvane_levelshift
Xls_sup_vdd vdd vmax vss sup_vdd  sup_vdd_h  telvane_levelshift
Xls_sup_18  vdd vmax vss sup_18   sup_18_h   telvane_levelshift
Xls_trim5   vdd vmax vss trim5    trim5_h    telvane_levelshift
Xls_trim4   vdd vmax vss trim4    trim4_h    telvane_levelshift
Xls_trim3   vdd vmax vss trim3    trim3_h    telvane_levelshift
Xls_trim2   vdd vmax vss trim2    trim2_h    telvane_levelshift
Xls_trim1   vdd vmax vss trim1    trim1_h    telvane_levelshift
Xls_trim0   vdd vmax vss trim0    trim0_h    telvane_levelshift

* channel select on vmax
Xdecode vmax vss mux_en_held sel2_h sel1_h sel0_h on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode
Xmux vmax vss bus node0 node1 node2 node3 node4 node5 node6 node7
+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux

* buffer on vbuf
Xbias vbuf vss ibias buf_en_h nb pb telvane_bias
Xinput vbuf vss bus probe_y pb nb dpa dpb dna dnb dacref telvane_input
Xota vbuf vss dpa dpb dna dnb probe_x pb nb bpo bpg bno bng telvane_ota_core
Xtrimdac vbuf vss dna dnb dacref trim5_h trim4_h trim3_h trim2_h trim1_h trim0_h telvane_trimdac

* pad network, upper primary clamp on vmax
Xpad vbuf vmax vss probe_x pad telvane_pad
.ends telvane_boost_probed
