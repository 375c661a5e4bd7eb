# ldo macro: 1.2 V nanopower capacitor-less regulator on IHP SG13G2.
#   make typical   the whole regulator at the typical corner, printing its figures
#   make test      the measurement tests, then every sign-off configuration in signoff/
#   make divider   regenerate ip/ldo_divider.spice from tools/gen_divider.py
#   make crossings each block's shortest bench at the crossings of the ranges (outside CI, about
#                  an hour on 8 cores); the table goes to doc/crossings.md
SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VREF_NOM := $(shell sed -n 's/.*VREF_NOM = \([0-9.]*\) V.*/\1/p' ip/ldo_divider.spice)

CROSSINGS := ss_cold,ff_lowv,ss_hot,ss_highv,ss_rc_bcs,ff_rc_wcs
CROSSING_BENCHES := vref filter leak function loop

.PHONY: typical test pytest signoff divider crossings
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

crossings:
	-signoff sim tools/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --at iload=0 -j 8 --out build/crossings
	python3 tools/crossings/record.py build/crossings "$$(git rev-parse --short HEAD)" > doc/crossings.md
