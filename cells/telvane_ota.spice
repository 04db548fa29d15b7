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
* dpa diode and its output copies at 5/4 run in moderate inversion. At 12/4
* the gain at VDD - 0.2 V rose by 3 dB but the phase margin at tt fell from
* 63 to 59 degrees (loop bench), so 5/4 is kept.
* dpb is copied 1:1 into the NMOS summing diode; L = 4 um for its ratio

* ----------------------------------------------------------------------------
* PMOS-pair loads
* ----------------------------------------------------------------------------
XMNA  dna   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB  dnb   dnb   vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMNBC dpa   dnb   vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* lvt keeps dna and dnb low enough for the PMOS pair at Vin = 0.1 V;
* L = 8 um because nfet_01v8_lvt's Early voltage is only about 10 V there.
* dnb is copied 1:1 into the PMOS summing diode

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
* three 0.5 uA bias units each side; any mismatch of the two bleeds is an
* input offset of about dI/gm, so they repeat the bias units exactly

* ----------------------------------------------------------------------------
* Output branch, B = 3
* ----------------------------------------------------------------------------
XMPO1 out   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPO2 out   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPO3 out   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNO1 out   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO2 out   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO3 out   dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* three copies of each summing diode, B = 3, 1.5 uA standing

* compensation at the OTA output, inside the pad resistor
XCO   out   vss             sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* 15 pF keeps the loop stable with the probe lifted
.ends telvane_ota
