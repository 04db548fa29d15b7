* ----------------------------------------------------------------------------
* telvane_pad.spice : probe pad clamps and series resistor
* ----------------------------------------------------------------------------
* The clamps are off MOS devices (gate on its own source rail), whose drain
* junctions are the clamp diodes. The kit's plain diode models carry a series
* resistance of under a nanohm, which leaves ngspice's operating point a few
* hundred nA out of balance at the pad.
.subckt telvane_pad vbuf vmax vss out pad

* primary clamps at the pad; the upper one on vmax, since the pad reaches
* VDD18 in range 1
XMPP  pad   vmax  vmax  vmax sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPN  pad   vss   vss   vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* regular threshold and L = 0.5 um keep the off current in the pA range at 70 C

* series resistor, 500 Ohm
XRS   out   pad   vss       sky130_fd_pr__res_high_po w=2.85 l=3.15
* w = 2.85 um carries the clamp current of a probe touchdown

* secondary clamps at the OTA output
XMSP  out   vbuf  vbuf  vbuf sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN  out   vss   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
.include wires/telvane_pad.spice
.ends telvane_pad
