* ----------------------------------------------------------------------------
* telvane_ota.spice : summing mirrors and boosted B = 3 output branch
* ----------------------------------------------------------------------------
* The boost amplifiers' outputs (bpo, bno) and the cascode gates (bpg, bng)
* are separate ports of telvane_ota_core, so a testbench can open each boost
* loop for injection. telvane_ota joins them.
.subckt telvane_ota vdd vss dpa dpb dna dnb out pb nb
Xcore vdd vss dpa dpb dna dnb out pb nb bpg bpg bng bng telvane_ota_core
.ends telvane_ota

.subckt telvane_ota_core vdd vss dpa dpb dna dnb out pb nb bpo bpg bno bng

* ----------------------------------------------------------------------------
* NMOS-pair loads
* ----------------------------------------------------------------------------
XMPA  ya    dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPAC dpa   vcp   ya    ya  sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPB  dpb   dpb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPBC dna   dpb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* MPAC holds MPA's drain (ya) where the boost amplifier holds the output
* devices' drains, so the mirror ratio does not depend on the hold voltage.
* MPA and its copies are 10/2, near IC = 1, because at 20/1 the offset moved
* 1.2 mV between 27 C and 70 C. MPAC's well is on its source.
* MPB at 40/2 keeps the NMOS pair on inn out of triode at VDD - 0.1 V at
* ss_cold, with twice the area of the first 10/4 for its match; copied 1:1
* into dna

* ----------------------------------------------------------------------------
* PMOS-pair loads
* ----------------------------------------------------------------------------
XMNA  yn    dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNAC dna   vcn   yn    vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNB  dnb   dnb   vss   vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNBC dpa   dnb   vss   vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* MNA and MNAC as MPA and MPAC, with MNA and its copies at IC below 0.3;
* lvt keeps dna and dnb low enough for the PMOS pair at Vin = 0.1 V.
* dnb is copied 1:1 into the PMOS summing diode. MNB is 24/6, twice the
* W/L of 16/8, because with the NMOS slow and the PMOS fast at 70 C its
* drop left the PMOS-pair device on inn 0.04 V at Vin = 0.1 V.

* ----------------------------------------------------------------------------
* Bleed of the summing diodes
* ----------------------------------------------------------------------------
* Three quarters of each summing diode's 2 uA is bled, so the output branch
* stands at B x 0.5 uA while B x gm holds.
XMBP1 dpa   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 dpa   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP3 dpa   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 dna   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2 dna   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN3 dna   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three 0.5 uA bias units each side; any mismatch of the two bleeds is an
* input offset of about dI/gm, so they repeat the bias units exactly

* ----------------------------------------------------------------------------
* Hold references
* ----------------------------------------------------------------------------
* MPX is biased by a copy of MPA's current, about 0.3 of it (MPH, mirrored
* by MSH1 and MSH2 into MSX1 and MSX2), so ya stays 0.083 to 0.090 V below
* VDD over corners and common mode instead of falling as the summing diode's
* current rises. MPX runs at three times MPAC's density, and its 8 um length
* adds 23 to 34 mV of threshold over MPAC's 1 um, so it stays at gm/ID 18
* and a copy error of 1 % moves the hold by only 0.6 mV. 24/8 gives 0.8 mV
* sigma against MPAC's own 1.9 mV.
XMPH  hpd   dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSH1 hpd   hpd   sh    vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSH2 sh    hpd   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSX1 vcp   hpd   sx    vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSX2 sx    hpd   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPX  vcp   vcp   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* MPH is kept to 22 um2 because dpa is a mirror pole of the main loop, where
* it adds 0.06 pF to 0.2 pF of gate. Its mismatch moves the hold by 2.0 mV
* sigma, and the 2/16 mirror at gm/ID 20 adds 0.9 mV.

* MNX carries 0.25 uA at a twentieth of MNAC's width, so yn sits about 3 UT
* above ground at the diode's highest current (0.06 to 0.10 V over corners
* and common mode).
XMNX  vcn   vcn   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSY1 vcn   pb    sy    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSY2 sy    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two bias units in series, 0.25 uA

* ----------------------------------------------------------------------------
* Boost amplifier of the PMOS cascodes
* ----------------------------------------------------------------------------
* NMOS pair at the top rail compares the output devices' drain xp with ya.
XMBA1 bpd   ya    bpt   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBA2 bpo   xp    bpt   vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBL1 bpd   bpd   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBL2 bpo   bpd   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBT1 bpt   nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one bias unit, 0.5 uA. The loads' mismatch dominates the offset, so they
* are 24 um2 each in weak inversion (gm/ID 18 against the inputs' 20), which
* gives 2.8 mV sigma at the input against 1.7 mV for the 2/4 inputs. Wide
* and short, they leave the inputs 0.12 V of Vds with the NMOS fast and the
* PMOS slow at 1.14 V and 0 C, and their pole near 6 MHz.

* ----------------------------------------------------------------------------
* Boost amplifier of the NMOS cascodes
* ----------------------------------------------------------------------------
* PMOS pair at the bottom rail compares the output devices' drain xn with yn.
* Its well on vdd raises Vsg, but with the NMOS slow and the PMOS fast the
* cascode gate needs more than the pair's Vsg less its Vdsat above xn. The
* pair therefore works into 2/1 diodes near 0.5 V. Two copies of the yn
* side's diode sink from bno against one bias unit (MBU2), so bno has no
* input device on it and can rise to VDD less one Vdsat.
XMBB1 bnd   yn    bnt   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBB2 bnf   xn    bnt   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK1 bnd   bnd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBK2 bno   bnd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBK3 bno   bnd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBK4 bnf   bnf   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBU1 bnt   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBU2 bno   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MBK4 gives the xn side the same Vsd as the yn side. The whole loop passes
* the pole at bnd, so its three gates are kept short (L = 1 um).

* ----------------------------------------------------------------------------
* Output branch, B = 3
* ----------------------------------------------------------------------------
XMPO1 xp    dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPO2 xp    dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPO3 xp    dpa   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC1 out   bpg   xp    vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC2 out   bpg   xp    vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC3 out   bpg   xp    vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCBP  bpg   vdd             sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* The cascodes' source pole falls with the output current. The MIM sets the
* PMOS boost loop near 2 MHz, which keeps 60 degrees where the branch runs
* at a third of its current (ss_cold, near the handover).
XMNC1 out   bng   xn    vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNC2 out   bng   xn    vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNC3 out   bng   xn    vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNO1 xn    dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNO2 xn    dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNO3 xn    dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* three copies of each summing diode, B = 3; cascodes in weak inversion at
* L = 1 um, so the boost amplifiers need little swing at 0.1 V from a rail

* compensation at the OTA output, inside the pad resistor
XCO   out   vss             sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* 15 pF keeps the loop stable with the probe lifted
.ends telvane_ota_core
