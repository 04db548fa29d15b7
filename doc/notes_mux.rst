60 Decoder leakage on vmax
==========================

With the decoder moved to vmax, its 13 off pfet_01v8 of 0.42/0.15 um drew
23.5 nA from vmax at ff_hot in range 1 (leak bench, vmax from a bench
source), 1.8 nA each with 1.89 V across them. The well switch carries that
current, and each millivolt it drops raises the leakage of every deselected
node. Every decoder PMOS is now 0.42/0.35, which leaks 4.5 pA, and the
decoder and mux together draw 0.2 nA from vmax. The slowest gate drive at
ss_cold reaches 90 % of vmax 77 ns after en, well inside the mux_en gap.

61 Leak bench on the whole analog cell
======================================

The leak bench was first moved onto telvane_analog, so that vmax carried
its whole load and the bus the real buffer input. Each of its six operating
points took about 1,300 Newton iterations (45 s at tt), and one dc sweep
through the cases took longer, since its points fell back to transient
operating points. At ss_cold in range 1 and with vdd18 at 0 V several
points fell back to a transient operating point, and the deselected node
currents read 9 to 15 nA against a few picoamps, different on each of the
seven identical channels. The bench now holds the supply block, the 13
level shifters, the decoder, the mux and the pad without the buffer, and a
run takes 3 to 5 s. At tt and ff_hot it gives the same figures to three
digits as the whole cell (0.770 nA at ff_hot in range 1).

62 Open-well fault outside the mux cell
=======================================

The mux has no vdd pin, so an open channel's well cannot be put on vdd
inside cells/telvane_mux.spice. A net named vdd there is local to the
subcircuit, and the wells would float on the node and bus junctions. The
planted fault therefore wires the mux's rail pin to vdd in telvane_analog,
as it was before the second range. Run on the whole analog cell at ff_hot in
range 1, it gave 233 nA against 0.770 nA without it, and 37.8 nA at tt in
range 0. Because the leak bench no longer holds the analog cell (design note
61), the fault is not listed in signoff/telvane.toml.
