70 Range-1 operating points with the first supply block
=======================================================

With the first cut of telvane_supply, every cold operating point in range 1
failed dynamic gmin stepping, true gmin stepping and source stepping and fell
back to a transient operating point, about 25 s of CPU each at tt. The
range-1 trim bench at tt had not finished its trim after 30 minutes. The run
folder's deck, repeated under signoff's start-up file with two operating
points, took 54 s. With the supply block replaced by resistors from vdd18 to
vbuf and vmax and the kit level shifters kept, the same two points converged
by dynamic gmin stepping in 9.5 s, so the supply block itself held the
solver. Nodesets on vbuf and vmax let true gmin stepping converge (27 s);
nodesets on the hold latch as well made it worse (72 s). The supply block of
design notes 57 and 58 (own level shifter, logic PMOS at L = 0.35 um, vmax
decoupled to vdd18, fingered switches) converges by dynamic gmin stepping in
8.4 s for the same two points, and the range-1 trim bench at tt ran in 113 s
of CPU. No single device of the first cut was shown to be the cause.

71 Open-well fault and the channel-select wiring
================================================

The mux cell has no vdd pin, so an open channel's well cannot be put on vdd
inside it (design note 62), and the leak bench, which carried its own copy of
the rails, shifters, decoder and mux, could not see a slip in the analog
cell's wiring. The rails, the thirteen level shifters, the decoder and the
mux are now one wiring cell, telvane_select, which both telvane_analog and
the leak bench instantiate. The planted fault tests/faults/mux_open_well_on_vdd.patch
wires that cell's mux to vdd instead of vmax. At ff_hot in range 0, with the
deselected nodes at VDD18, the leak bench gave 233 nA with the fault and
0.770 nA without it (`signoff sim signoff/telvane.toml leak --corner ff_hot`,
schematic, the fault applied by hand to a copy of the project).

72 Whole-macro bench in both ranges
===================================

The func bench selects eight nodes in turn through the logic, three in range
0 (0.1 V, VDD/2 and VDD - 0.1 V), four in range 1 (0.3 V, VDD18 - 0.1 V,
VDD18/2 and 0.2 V) and one more in range 0 (0.35 V), so it changes range both
ways through the break of the logic. A channel closes 6.5 us after the range
pin moves. Its error is read 10 us after each channel closes, and again 20 us
after each change of range for the range_change row, whose nodes sit at
0.3 V and 0.35 V, near the trim input, so that the row reads the settling and
not the untrimmed offset above the handover. The run is 128.5 us, against
116 us before. A step limit of 100 ns instead of 20 ns was tried at tt on
the release before the second range: with the machine loaded it had used
654 s of CPU when signoff stopped it at 30 minutes, against about 560 s for
the whole run with the default limit, so it was dropped.

73 CPU time of the operating points and ramps
=============================================

The rails and the thirteen level shifters sit in every bench of the macro,
and the range-1 rows add their own runs, so the CPU time of CI rose. At tt
the trim bench's nominal run took 60 s of CPU on the release and 77 s with
the second range (both with the machine loaded in the same way). Its
operating points are cold in signoff's HSPICE compatibility mode, and the
first plain Newton pass of each never converged before dynamic gmin stepping
took over, so the deck now skips it (option noopiter). Its output-error
ramp now runs at 10 mV/ms with a 200 us step limit, against 5 mV/ms and
100 us. The figures of the nominal run at tt are below (`signoff sim
signoff/telvane.toml trim --corner tt --samples 0`, drawn blocks extracted).

==================  ==========  ==========  ==========  ==========
Figure              5 mV/ms     10 mV/ms    20 mV/ms    10 mV/ms,
                                                        noopiter
==================  ==========  ==========  ==========  ==========
error_max_mv        2.3858      2.3847      2.3599      2.3847
iin_max_na          9.4473      9.4448      9.6891      9.4448
boost_n_offset_mv   0.7532      0.7534      0.7535      0.7534
offset_trimmed_mv   0.0443      0.0443      0.0443      0.0443
CPU, s              76.6        58.4        43.1        40.2
==================  ==========  ==========  ==========  ==========

At 20 mV/ms the error and the node current move by 25 uV and 0.24 nA, which
is the ramp's lag, so 10 mV/ms was kept.
