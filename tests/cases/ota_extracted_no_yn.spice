* extracted OTA, with the label yn lost
.subckt telvane_ota vdd vss dpa dpb dna dnb out pb nb
X0 vdd dpa xcore_xp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X1 xcore_ya dpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X2 xcore_xn dna vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2
.ends
