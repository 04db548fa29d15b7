# ----------------------------------------------------------------------------
# Makefile : Telvane build, demo and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout layout-picture datasheet-plots demo test pytest signoff lock clean

all: netlists layout

include tools/tables.mk
include tools/crossings.mk
include tools/model.mk
include tools/gain_samples.mk

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: cells/telvane_trimdac.spice build/ctrl/telvane_ctrl.spice

cells/telvane_trimdac.spice: tools/gen_trimdac.py
	$(PYTHON) tools/gen_trimdac.py

# ----------------------------------------------------------------------------
# Control logic as kit standard cells
# ----------------------------------------------------------------------------
SC_HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIB  := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DONT_USE  := -dont_use *lpflow* -dont_use *probe*

build/ctrl/telvane_ctrl.v: rtl/telvane_ctrl.sv
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -p "read_slang $<; \
	    synth -top telvane_ctrl -flatten; \
	    dfflibmap -liberty $(CTRL_LIB) $(DONT_USE); \
	    abc -liberty $(CTRL_LIB) $(DONT_USE); \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean -purge; \
	    write_verilog -noattr -noexpr $@"

build/ctrl/telvane_ctrl.spice: build/ctrl/telvane_ctrl.v tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

# ----------------------------------------------------------------------------
# Layout of the drawn core
# ----------------------------------------------------------------------------
DRAWN := telvane_trimdac telvane_ota telvane_input

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: tools/draw_core.py
	$(PYTHON) tools/draw_core.py $*

datasheet-plots: netlists layout
	mkdir -p build/plots
	$(PYTHON) tools/plot_datasheet.py doc/img | tee build/plots/plots.log

layout-picture: layout
	$(PYTHON) tools/plot_layout.py build/gds/telvane_trimdac.gds doc/img/layout_trimdac.png
	$(PYTHON) tools/plot_layout.py build/gds/telvane_ota.gds doc/img/layout_ota.png
	$(PYTHON) tools/plot_layout.py build/gds/telvane_input.gds doc/img/layout_input.png

# ----------------------------------------------------------------------------
# Demo: whole macro at typical, each node against the pad
# ----------------------------------------------------------------------------
demo: netlists
	signoff sim signoff/telvane.toml func --corner tt
	@grep -h "^channel" build/signoff/telvane.sim.func/spec/func/tt/run.log

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: pytest signoff

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff lock
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build spec
