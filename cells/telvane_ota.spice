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

XMNX  vcn   vcn   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNY  sy    dna   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSY1 sy    sy    sa    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSY2 sa    sy    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSY3 vcn   sy    sb    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSY4 sb    sy    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNY copies MNA at about a third of its current (its drain sits higher), so
* yn no longer falls as the summing diode's current rises. MNX is 32 um2
* against MNAC's 40 um2 for 1.3 mV sigma. Its W/L keeps yn near 0.1 V at
* ff_hot, because a higher hold leaves the cascodes no room at 0.1 V output
* and the NMOS boost loop loses its gain there. The hold is PTAT, so it
* falls to about 0.075 V at ss_cold. MSY1 to MSY4 are 2/16 in strong
* inversion, because a weak-inversion mirror of pfet_01v8_lvt would add its
* full threshold mismatch to the hold.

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
* Each side works into an nfet_01v8_lvt diode near 0.45 V. The yn side's
* copy sinks from bno and the xn side's copy returns through a PMOS mirror,
* so both input currents reach bno at unity gain and bno swings to VDD less
* one Vdsat.
XMBB1 bnd   yn    bnt   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBB2 bnf   xn    bnt   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBK1 bnd   bnd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBK2 bno   bnd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBK4 bnf   bnf   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBK3 bnm   bnf   vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBM1 bnm   bnm   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM2 bno   bnm   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBU1 bnt   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBU2 bnt   pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBN  bno   vss             sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* two bias units, 1 uA
* Pair at 32 um2 in weak inversion (gm/ID near 18) and diodes at 18 um2
* near gm/ID 22 give about 5 mV of loop offset sigma, and the diodes stay
* low enough for 0.1 V across the pair with the NMOS slow and the PMOS fast.
* The PMOS mirror is 2/4 at gm/ID near 8, which takes about 2.5 mV of that.
* The three mirror poles sit in the xn side's path, so the tail is doubled
* to keep them near 10 MHz, and the MIM holds the loop near 2 MHz.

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
