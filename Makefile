# ldo macro: 1.2 V nanopower capacitor-less regulator on IHP SG13G2.
#   make typical   the whole regulator at the typical corner, printing its figures
#   make test      the measurement tests, then every sign-off configuration in signoff/
#   make divider   regenerate ip/ldo_divider.spice from tools/gen_divider.py
SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VREF_NOM := $(shell sed -n 's/.*VREF_NOM = \([0-9.]*\) V.*/\1/p' ip/ldo_divider.spice)

.PHONY: typical test pytest signoff divider
typical:
	signoff sim signoff/ldo.toml function --corner tt --samples 0

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "---- signoff/pending (open items, printed by CI) ----"
	@cat signoff/pending

divider:
	python3 tools/gen_divider.py $(VREF_NOM) > ip/ldo_divider.spice
