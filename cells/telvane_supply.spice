* ----------------------------------------------------------------------------
* telvane_supply.spice : supply switch, well switch and power-on hold
* ----------------------------------------------------------------------------
.subckt telvane_supply vdd vdd18 vss rst_n sup_vdd sup_18 mux_en_in vbuf vmax
+ mux_en_out

* ----------------------------------------------------------------------------
* Well switch
* ----------------------------------------------------------------------------
* lvt at L = 2 um: the on device has only 0.57 V of Vsg between the rails,
* and the off device leaks 0.12 nA/um into the lower rail at ff_hot
xwv1   vmax       vdd18      vdd        vmax       sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwv2   vmax       vdd18      vdd        vmax       sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw181  vmax       vdd        vdd18      vmax       sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xw182  vmax       vdd        vdd18      vmax       sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* decoupling, about 3 pF, holds vmax while the channel gates switch
xcmax  vmax       vss        sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ----------------------------------------------------------------------------
* Supply switch
* ----------------------------------------------------------------------------
* L = 0.18 um: leakage at 0.15 um is 0.7 nA/um at ff_hot and falls by 300x at
* 0.18 um. 360 um carries 30 uA with 2.5 mV at ss_cold against the body
* effect of the well on vmax.
xsv01  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv02  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv03  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv04  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv05  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv06  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv07  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv08  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv09  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv10  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv11  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv12  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv13  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv14  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv15  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv16  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv17  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv18  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv19  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv20  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv21  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv22  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv23  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv24  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv25  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv26  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv27  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv28  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv29  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv30  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv31  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv32  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv33  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv34  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv35  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsv36  vbuf       gate_vdd   vdd        vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* no body effect in range 1, 60 um for 2 mV
xs181  vbuf       gate_18    vdd18      vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs182  vbuf       gate_18    vdd18      vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs183  vbuf       gate_18    vdd18      vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs184  vbuf       gate_18    vdd18      vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs185  vbuf       gate_18    vdd18      vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs186  vbuf       gate_18    vdd18      vmax       sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Power-on hold
* ----------------------------------------------------------------------------
* hold is high until vdd is present and rst_n is released. rst_n and vdd
* reach only NMOS gates, so no PMOS on vmax is left conducting.
xrp    rst_b      rst_n      vdd        vdd        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn    rst_b      rst_n      vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release: vdd and rst_n in series against the weak keeper
xhv    hold       vdd        rel        vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr    rel        rst_n      vss        vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhk    hold       hold_b     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold_b, with a strong pull-down from a low rst_n
xbp    hold_b     hold       vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn    hold_b     hold       vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr    hold_b     rst_b      vss        vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Sets hold while vdd is absent. The diode keeps the series PMOS below
* threshold with vdd present, where vmax - vdd can reach 0.75 V.
xad    absent     absent     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xas    hold       vdd        absent     vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Request decode
* ----------------------------------------------------------------------------
xivp   vdd_b      sup_vdd    vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xivn   vdd_b      sup_vdd    vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi8p   s18_b      sup_18     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi8n   s18_b      sup_18     vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* close vdd: sup_vdd, not sup_18, not hold
xvpa   nv         sup_vdd    vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvpb   nv         s18_b      vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvpc   nv         hold_b     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvna   nv         sup_vdd    nv1        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvnb   nv1        s18_b      nv2        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvnc   nv2        hold_b     vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* close vdd18: sup_18, not sup_vdd, not hold
x8pa   n8         sup_18     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8pb   n8         vdd_b      vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8pc   n8         hold_b     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8na   n8         sup_18     n81        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8nb   n81        vdd_b      n82        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8nc   n82        hold_b     vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Switch gate drivers
* ----------------------------------------------------------------------------
* two inverters each; the last drives about 0.7 pF (vdd) or 0.15 pF (vdd18)
xdv1p  dv         nv         vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv1n  dv         nv         vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2p  gate_vdd   dv         vmax       vmax       sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdv2n  gate_vdd   dv         vss        vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd81p  d8         n8         vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd81n  d8         n8         vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd82p  gate_18    d8         vmax       vmax       sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd82n  gate_18    d8         vss        vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Mux enable gate
* ----------------------------------------------------------------------------
xmpa   men_b      mux_en_in  vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb   men_b      hold_b     vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna   men_b      mux_en_in  men1       vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb   men1       hold_b     vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop   mux_en_out men_b      vmax       vmax       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon   mux_en_out men_b      vss        vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
.include wires/telvane_supply.spice
.ends telvane_supply
