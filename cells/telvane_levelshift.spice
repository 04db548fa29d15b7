* ----------------------------------------------------------------------------
* telvane_levelshift.spice : vdd to vmax level shifter
* ----------------------------------------------------------------------------
.subckt telvane_levelshift vdd vmax vss in out

* The kit cell is used as it stands. It held from vdd = 1.14 V to
* vmax = 1.89 V at tt, ss, ff, sf and fs, 0 and 70 C, with its delay under
* 5 ns and its static current under 0.11 nA. With vdd at 0 V its output
* comes up high, which the power-on hold in telvane_supply covers.
xcell in vdd vss vmax vmax out sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1

* estimated wire loads
.include wires/telvane_levelshift.spice
.ends telvane_levelshift
