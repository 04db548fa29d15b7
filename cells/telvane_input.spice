* ----------------------------------------------------------------------------
* telvane_input.spice : complementary pairs with dynamic level shift
* ----------------------------------------------------------------------------
.subckt telvane_input vdd vss inp inn pb nb dpa dpb dna dnb dacref

* ----------------------------------------------------------------------------
* NMOS pair
* ----------------------------------------------------------------------------
XMN1  dpa   inp   tailn vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMN2  dpb   inn   tailn vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 80 um2 each for 0.4 mV pair sigma; gm/ID near 23 at 2 uA

* NMOS tail, 1:1 copy of the steered current in dt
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
* Current switch
* ----------------------------------------------------------------------------
* Mx takes the tail from sp once inp clears two NMOS gate drops (Mx and the
* dt diode), so the handover follows the NMOS threshold it protects.
XMX   sp    inp   dt    vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=161 ps=161
XMDT1 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMDT2 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMDT3 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMDT4 dt    dt    vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* wide Mx and dt run in weak inversion, so the two drops sum to about 0.8 V
* and the handover sits near 0.8 V at tt

* ----------------------------------------------------------------------------
* Level-shift resistors and bypass
* ----------------------------------------------------------------------------
XRLP  inp   gp    vss       sky130_fd_pr__res_high_po w=1 l=1230
XRLN  inn   gn    vss       sky130_fd_pr__res_high_po w=1 l=1230
* R_ls = 400 kOhm, so 1 uA gives the 0.40 V clamp
XCBP  inp   gp              sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XCBN  inn   gn              sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* 2.3 pF, five times the PMOS gate, moves the R_ls pole to a doublet

* ----------------------------------------------------------------------------
* Level-shift current generator
* ----------------------------------------------------------------------------
* Mf is a PMOS replica of the pair. Its current (VDD - Vin - Vsg)/R_gen falls
* as Vin rises. The shift current in dg is what is left of I_T/4 after Mf's
* copy and the fade replica, so it ramps with slope R_ls/R_gen from where Mf
* starts to turn off, clamps at I_T/4 and falls to zero above the handover.
XRG   vdd   sf    vss       sky130_fd_pr__res_high_po w=1 l=1300
* R_gen = 420 kOhm, slope k = 0.95
XMF   df    inp   sf    vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=2 nf=1 ad=7.54 as=7.54 pd=52.6 ps=52.6
* half a pair device, so Vsg tracks the pair at 1 uA
XMDF  df    df    vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCF  dg    df    vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 copy of Mf's current; lvt leaves dg headroom for the degenerated diode

* share of the tail, I_T/4 less the fade replica
XMPM1 dg    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM2 dg    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units, I_T/4 = 1 uA, set the 0.40 V clamp through R_ls
* fade replica, a quarter of Mx and one dt unit, held back by 200 kOhm (0.1 V
* at 0.5 uA), so the shift holds until most of the tail has left the PMOS pair
XMFD  dg    inp   sfd   vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XRFD  sfd   dfd   vss       sky130_fd_pr__res_high_po w=1 l=615
XMDFD dfd   dfd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* shift master diode, 0.2 V of degeneration at 1 uA
XMDG  dg    dg    sdg   vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDG  sdg   vss   vss       sky130_fd_pr__res_high_po w=1 l=615

* ----------------------------------------------------------------------------
* Shift sinks at the PMOS gates
* ----------------------------------------------------------------------------
XMSP  gp    dg    ssp   vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSP  ssp   vss   vss       sky130_fd_pr__res_high_po w=1 l=615
XMSN  gn    dg    ssn   vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSN  ssn   vss   vss       sky130_fd_pr__res_high_po w=1 l=615
* 1:1 copies of dg; 200 kOhm degeneration matches sinks to returns

* ----------------------------------------------------------------------------
* Return sources into inp and inn
* ----------------------------------------------------------------------------
XMRM  dr    dg    srm   vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRM  srm   vss   vss       sky130_fd_pr__res_high_po w=1 l=615
XMDR  dr    dr    sdr   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRDR  vdd   sdr   vss       sky130_fd_pr__res_high_po w=1 l=615
XMRP  inp   dr    srp   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRRP  vdd   srp   vss       sky130_fd_pr__res_high_po w=1 l=615
XMRN  inn   dr    srn   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRRN  vdd   srn   vss       sky130_fd_pr__res_high_po w=1 l=615
* same 200 kOhm degeneration as the sinks; L = 4 um keeps them saturated
* with 0.3 V across up to the handover

* ----------------------------------------------------------------------------
* Trim DAC reference, I_T/8 - I_x/8 into the DAC's diode
* ----------------------------------------------------------------------------
XMPD  dacref pb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXD  dacref dt   vss   vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* one pb unit less half a dt unit, so the DAC current is I_T/8 - I_x/8
.ends telvane_input
