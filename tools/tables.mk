# ----------------------------------------------------------------------------
# tables.mk : gm/ID table generation
# ----------------------------------------------------------------------------
PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) tools/gmid_tables.py --out build/tables --jobs 2
