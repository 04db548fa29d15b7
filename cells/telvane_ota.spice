* ----------------------------------------------------------------------------
* telvane_ota.spice : summing mirrors and B = 3 output branch
* ----------------------------------------------------------------------------
.subckt telvane_ota vdd vss dpa dpb dna dnb out pb nb

* ----------------------------------------------------------------------------
* NMOS-pair loads
* ----------------------------------------------------------------------------
XMPA  dpa   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPB  dpb   dpb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPBC dna   dpb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* dpb folded into the NMOS summing diode

* ----------------------------------------------------------------------------
* PMOS-pair loads
* ----------------------------------------------------------------------------
XMNA  dna   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB  dnb   dnb   vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMNBC dpa   dnb   vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* dnb folded into the PMOS summing diode

* ----------------------------------------------------------------------------
* Bleed of the summing diodes
* ----------------------------------------------------------------------------
* Three quarters of each summing diode's 2 uA is bled, so the output branch
* stands at B x 0.5 uA and its conductance falls four times while B x gm holds.
XMBP1 dpa   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 dpa   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP3 dpa   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 dna   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2 dna   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN3 dna   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output branch, B = 3
* ----------------------------------------------------------------------------
XMPO1 out   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPO2 out   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPO3 out   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNO1 out   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO2 out   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO3 out   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation at the OTA output, inside the pad resistor
XCO   out   vss             sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* 15 pF keeps the loop stable with the probe lifted
.ends telvane_ota
