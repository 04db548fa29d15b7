* ----------------------------------------------------------------------------
* telvane_input.spice : complementary pairs with dynamic level shift
* ----------------------------------------------------------------------------
* The devices sit in telvane_input_core, so the input and fade testbenches
* can reach them by name on the schematic while the other testbenches use the
* extracted telvane_input.
.subckt telvane_input vdd vss inp inn pb nb dpa dpb dna dnb dacref
Xcore vdd vss inp inn pb nb dpa dpb dna dnb dacref telvane_input_core
.ends telvane_input

.subckt telvane_input_core vdd vss inp inn pb nb dpa dpb dna dnb dacref

* ----------------------------------------------------------------------------
* NMOS pair
* ----------------------------------------------------------------------------
XMN1  dpa   inp   tailn vss sky130_fd_pr__nfet_01v8 w=12 l=7 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMN2  dpb   inn   tailn vss sky130_fd_pr__nfet_01v8 w=12 l=7 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
* 84 um2 each for 0.4 mV pair sigma. W/L = 1.7 raises Vgs, so tailn sits
* lower and the pair keeps its Vds under the OTA loads at VDD - 0.1 V, ss_cold.

* NMOS tail, 1:1 copy of the switched current in dt
XMNT1 tailn dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMNT2 tailn dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMNT3 tailn dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMNT4 tailn dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* lvt keeps the tail saturated with 0.1 V at the bottom of the NMOS range

* ----------------------------------------------------------------------------
* PMOS pair, n-well on vdd
* ----------------------------------------------------------------------------
XMP1  dna   gp    sp    vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=2 nf=1 ad=15.1 as=15.1 pd=104.6 ps=104.6
XMP2  dnb   gn    sp    vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=2 nf=1 ad=15.1 as=15.1 pd=104.6 ps=104.6
* 105 um2 each for 1.5 mV pair sigma; body on vdd keeps Vsd up at Vin = 0.1 V

* PMOS tail, 8 units on pb
XMPT1 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT2 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT3 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT4 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT5 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT6 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT7 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT8 sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I_T = 4 uA; L = 8 um holds it within 1 % as sp moves over 0.3 V

* ----------------------------------------------------------------------------
* Current switch on the PMOS tail headroom
* ----------------------------------------------------------------------------
* Mx shares sp with the pair and takes the tail as the PMOS gates rise past
* vsw. vsw sits one replica Vsg below VDD - 0.12 V, so with 90 % of the tail
* in Mx the PMOS tail keeps at least 0.12 V, more once the fade and the
* assist below pull vsw down.
XMX1  dt    vsw   sp    vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=2 nf=1 ad=15.1 as=15.1 pd=104.6 ps=104.6
XMX2  dt    vsw   sp    vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=2 nf=1 ad=15.1 as=15.1 pd=104.6 ps=104.6
* same width as the pair, so half the tail moves at gp = vsw
XMDT1 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMDT2 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMDT3 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMDT4 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* switch reference
XRSW  vdd   swa   vss       sky130_fd_pr__res_high_po w=1 l=738
* 240 kOhm, 0.12 V at one 0.5 uA unit
XMSWR vsw   vsw   swa   vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=2 nf=1 ad=3.77 as=3.77 pd=27.6 ps=27.6
* replica at the density of Mx carrying the whole tail
XMSWS vsw   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Level-shift resistors and bypass
* ----------------------------------------------------------------------------
XRLP1 inp   tp    vss       sky130_fd_pr__res_high_po w=1 l=615
XRLP2 tp    gp    vss       sky130_fd_pr__res_high_po w=1 l=615
XRLN1 inn   tn    vss       sky130_fd_pr__res_high_po w=1 l=615
XRLN2 tn    gn    vss       sky130_fd_pr__res_high_po w=1 l=615
* R_ls = 400 kOhm in two halves; the generator senses the midpoint tp
XCBP  inp   gp              sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XCBN  inn   gn              sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* 2.3 pF, five times the PMOS gate, moves the R_ls pole to a doublet

* ----------------------------------------------------------------------------
* Generator supply, off with the bias
* ----------------------------------------------------------------------------
XMEN  vg    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 4 to 13 mV at the generator's 4 uA; pb at vdd opens every path below vg,
* which with nb at vss leaves no path from vdd in this block. L = 1 um: at
* 0.5 um this switch leaked 0.19 uA when off at ff_hot.

* ratio taps of VDD
XRDA  vg    vf    vss       sky130_fd_pr__res_high_po w=1 l=1182
XRDB1 vf    va    vss       sky130_fd_pr__res_high_po w=1 l=1034
XRDB2 va    g1    vss       sky130_fd_pr__res_high_po w=1 l=1624
XRDC  g1    g2    vss       sky130_fd_pr__res_high_po w=1 l=1514
XRDD  g2    vss   vss       sky130_fd_pr__res_high_po w=1 l=2031
* vf = 0.84, va = 0.70, g1 = 0.48 and g2 = 0.275 of VDD, 0.5 uA

* ----------------------------------------------------------------------------
* Clamp reference
* ----------------------------------------------------------------------------
* Two flipped followers put g1 + Vsg and g2 + Vsg across equal replicas of
* R_ls, so their shunt currents differ by exactly (g1 - g2)/R_ls, 0.205 VDD
* over R_ls. Twice that difference is the clamp current. The copies lose
* about 8 % at the clamp, so S_max is about 0.37 VDD.
* Each follower's n-well is on its own source, because body effect cut the
* follower gain to 0.8 and put 44 mV between the two Vsg.
XRR1  vg    x1    vss       sky130_fd_pr__res_high_po w=1 l=1230
XMF1  y1    g1    x1    x1  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=33.6 ps=33.6
XMS1  x1    y1    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMB1  y1    nb    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.15 as=0.15 pd=2.08 ps=2.08

XRR2  vg    x2    vss       sky130_fd_pr__res_high_po w=1 l=1230
XMF2  y2    g2    x2    x2  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=33.6 ps=33.6
XMS2  x2    y2    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMB2  y2    nb    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.15 as=0.15 pd=2.08 ps=2.08
* 0.12 uA follower bias, equal in both so Vsg cancels; lvt shunts keep y2
* 0.1 V under x2 at ff_hot

* ----------------------------------------------------------------------------
* Level-shift generator
* ----------------------------------------------------------------------------
* The same follower on tp draws (VDD - Vsg - V(tp))/R_gen. What the clamp
* reference leaves over is the shift, so it starts where the follower's
* shunt current equals the reference (V_on) and clamps where it reaches zero.
* Sensing tp instead of inp feeds half the shift back (loop gain 0.9), which
* keeps the follower in headroom up to the clamp. With 2 R_ls/R_gen = 2 and
* about 10 % lost in the copies at dg, the slope is 1.8/1.9 = 0.95.
XRG   vg    xg    vss       sky130_fd_pr__res_high_po w=1 l=1230
* R_gen = R_ls
XMFG  yg    tp    xg    xg  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.25 uA bias; V_on = VDD - Vsg - (I_b + I_ref) R_gen, near Vc - 0.15 V
XMSG  xg    yg    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBG  yg    nb    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference into pr, less the fade
XMC2  pr    y2    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPR  pr    pr    vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shift current into dg, two copies of each term
XMPO1 dg    pr    vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 dg    pr    vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1A dg    y1    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMC1B dg    y1    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCGA dg    yg    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCGB dg    yg    vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Fade on the input common mode
* ----------------------------------------------------------------------------
* A weak-inversion pair against vf (VDD - 0.19 V) steers 1 uA into pfd as
* inp rises. Its copy feeds pr and takes the reference away, so the shift,
* sinks and return sources hold 95 % at VDD - 0.3 V and reach zero together
* by VDD - 0.1 V.
XMFA  pfd   inp   fs    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB  vg    vf    fs    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFT1 fs    nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFT2 fs    nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFD pfd   pfd   vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFC pr    pfd   vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The fade copy also pulls vsw down, so Mx holds the whole tail with sp
* well below VDD - 0.1 V once the PMOS pair has left. It follows Vin, not
* the switched current, so it closes no loop through the switch.
XMPFS nfd   pfd   vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFD nfd   nfd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNFS vsw   nfd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A second pair against va (VDD - 0.36 V) adds 0.5 uA into nfd as inp rises
* past the clamp, so the switch starts to move the tail while the PMOS pair
* still has headroom and the NMOS pair is already on.
XMAA  pas   inp   sas   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAB  vg    va    sas   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAT  sas   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAD pas   pas   vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPAS nfd   pas   vg    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shift master diode, 120 kOhm of degeneration
XMDG  dg    dg    sdg   vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRDG  sdg   vss   vss       sky130_fd_pr__res_high_po w=1 l=369

* ----------------------------------------------------------------------------
* Shift sinks at the PMOS gates
* ----------------------------------------------------------------------------
XMSP  gp    dg    ssp   vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRSP  ssp   vss   vss       sky130_fd_pr__res_high_po w=1 l=369
XMSN  gn    dg    ssn   vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRSN  ssn   vss   vss       sky130_fd_pr__res_high_po w=1 l=369
* 1:1 copies of dg; 0.14 V of degeneration at the clamp current leaves the
* sinks 0.1 V at ss_cold, where the PMOS gate sits near 0.27 V. Also
* L = 8 um, for matching (0.12 % sigma) and for channel-length modulation

* ----------------------------------------------------------------------------
* Return sources into inp and inn
* ----------------------------------------------------------------------------
XMRM  dr    dg    srm   vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRRM  srm   vss   vss       sky130_fd_pr__res_high_po w=1 l=369
XMDR  dr    dr    sdr   vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.9 as=13.9 pd=97.8 ps=97.8
XRDR  vdd   sdr   vss       sky130_fd_pr__res_high_po w=1 l=369
XMRP  inp   dr    srp   vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.9 as=13.9 pd=97.8 ps=97.8
XRRP  vdd   srp   vss       sky130_fd_pr__res_high_po w=1 l=369
XMRN  inn   dr    srn   vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.9 as=13.9 pd=97.8 ps=97.8
XRRN  vdd   srn   vss       sky130_fd_pr__res_high_po w=1 l=369
* same degeneration as the sinks; the fade keeps 0.1 V across each device,
* and 48/8 keeps them near weak inversion, where 0.1 V is enough

* ----------------------------------------------------------------------------
* Trim DAC reference, I_T/8 - I_x/8 into the DAC's diode
* ----------------------------------------------------------------------------
XMPD  dacref pb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXD  dacref dt   vss   vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* one pb unit less half a dt unit, so the DAC current is I_T/8 - I_x/8
.ends telvane_input_core
