* ----------------------------------------------------------------------------
* telvane_bias.spice : bias mirrors and power-down switches
* ----------------------------------------------------------------------------
.subckt telvane_bias vdd vss ibias en nb pb

* ibias diode and NMOS bias line nb
XMNB1 ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS unit W/L = 2/8 at 0.5 uA; long L holds the bleed ratios
XRNB  ibias nb    vss       sky130_fd_pr__res_high_po w=1 l=30
* small series poly keeps the pin apart from the filtered line
XCNB  nb    vss             sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.2 pF filter on nb

* PMOS bias line pb, 1 uA copy of ibias into a pfet diode
XMNC1 pb    nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 pb    nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB1 pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS unit W/L = 2/8 at 0.5 uA for every source on pb

* enable inverter
XMIN  enb   en    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP  enb   en    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* power-down switches
XMSN  nb    enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP  pb    en    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
.include wires/telvane_bias.spice
.ends telvane_bias
