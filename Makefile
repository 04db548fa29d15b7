# ----------------------------------------------------------------------------
# Makefile : Telvane build, demo and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout layout-picture demo test pytest signoff lock clean

all: netlists layout

include tools/tables.mk
include tools/crossings.mk

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: cells/telvane_trimdac.spice

cells/telvane_trimdac.spice: tools/gen_trimdac.py
	$(PYTHON) tools/gen_trimdac.py

# ----------------------------------------------------------------------------
# Layout of the drawn core
# ----------------------------------------------------------------------------
DRAWN := telvane_trimdac telvane_ota telvane_input

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: tools/draw_core.py
	$(PYTHON) tools/draw_core.py $*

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
