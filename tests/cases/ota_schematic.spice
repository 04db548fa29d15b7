* schematic OTA, cut down to the boost loops' nets
.subckt telvane_ota vdd vss dpa dpb dna dnb out pb nb
Xcore vdd vss dpa dpb dna dnb out pb nb bpg bpg bng bng telvane_ota_core
.ends telvane_ota

.subckt telvane_ota_core vdd vss dpa dpb dna dnb out pb nb bpo bpg bno bng
XMPA  ya dpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
XMPO1 xp dpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
XMNA  yn dna vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2
XMNO1 xn dna vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2
.ends telvane_ota_core
