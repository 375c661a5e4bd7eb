# ldo macro: 1.2 V nanopower capacitor-less regulator on IHP SG13G2.
#   make typical   the whole regulator at the typical corner in one parallel run: VOUT, Iq, power-down
#                  current, wake, phase margin and supply rejection
#   make test      the measurement tests, then every sign-off configuration in signoff/
#   make gds       the drawn core's layouts, build/gds/*.gds, from the klayout.db scripts in layout/
#   make pins      the pin view rtl/ldo_pins.sv against its self-checking bench in Icarus; fails on any
#                  mismatch or unknown output
#   make divider   regenerate ip/ldo_divider.spice from tools/gen_divider.py
#   make discharge the Verilog-A model alone on a 10 mF supercapacitor through sleep and wake
#                  cycles until VOUT no longer regulates (minutes); plot to doc/discharge.png
#   make crossings each block's shortest bench at the crossings of the ranges (outside CI, about
#                  an hour on 8 cores); the table goes to doc/crossings.md
#   make sweeps    the rows too long for CI (slow start, brown-outs, the loop's light-load, boost and
#                  decay levels, supply steps, PD pulses, the standby wake, the step at 1.5 V, the wake
#                  on every seed); the table goes to doc/sweeps.md
#   make plots     the datasheet's plots (doc/plot_*.png) from the last `signoff run signoff/ldo.toml`
#   make datasheet doc/datasheet.md from the last `signoff run signoff/ldo.toml` (build/signoff/ldo), with
#                  the standby wake of make sweeps where that run exists
SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VREF_NOM := $(shell sed -n 's/.*VREF_NOM = \([0-9.]*\) V.*/\1/p' ip/ldo_divider.spice)

CROSSINGS := ss_cold,ff_lowv,ss_hot,ss_highv,ss_rc_bcs,ff_rc_wcs
CROSSING_BENCHES := vref filter leak function loop

PYTHON_EXE ?= python3

.PHONY: typical test pytest signoff gds pictures divider crossings sweeps discharge pins datasheet plots
typical: gds
	signoff sim signoff/ldo.toml function iq pd wake loop psr --corner tt --samples 0 -j 8

test: pytest signoff

pytest:
	python3 -m pytest -q tests

gds:
	$(PYTHON_EXE) layout/ldo_vref.py
	$(PYTHON_EXE) layout/ldo_ota.py

# The layouts' pictures in doc/ (committed): after make gds
pictures: gds
	$(PYTHON_EXE) layout/png.py build/gds/ldo_vref.gds doc/ldo_vref_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/ldo_ota.gds doc/ldo_ota_layout.png

signoff: gds
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "---- signoff/pending (open items, printed by CI) ----"
	@cat signoff/pending

plots:
	python3 tools/plots.py --build build/signoff/ldo --commit "$$(git rev-parse --short HEAD)" --out doc

pins:
	mkdir -p build/pins
	iverilog -g2012 -Wall -o build/pins/tb_ldo_pins.vvp rtl/ldo_pins.sv rtl/tb_ldo_pins.sv
	set -o pipefail; vvp -n build/pins/tb_ldo_pins.vvp | tee build/pins/tb_ldo_pins.log
	! grep -q '^FAIL' build/pins/tb_ldo_pins.log

divider:
	python3 tools/gen_divider.py $(VREF_NOM) > ip/ldo_divider.spice

discharge:
	python3 model/discharge.py --out build/discharge

crossings:
	-signoff sim tools/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --at iload=0 -j 8 --out build/crossings
	python3 tools/record.py "Crossings of the specification's ranges" crossings "$$(git rev-parse --short HEAD)" \
	    build/crossings > doc/crossings.md

sweeps:
	-signoff sim tools/sweeps/sweeps.toml slowstart --samples 0 -j 3 --out build/sweeps/slowstart
	-signoff sim tools/sweeps/sweeps.toml brownout --at tfall=1m --at iload=0,1e-4 --samples 0 -j 6 \
	    --out build/sweeps/brownout
	-signoff sim tools/sweeps/sweeps.toml loop --samples 0 -j 8 --out build/sweeps/loop
	-signoff sim tools/sweeps/sweeps.toml supply_step --samples 0 -j 8 --out build/sweeps/supply_step
	-signoff sim tools/sweeps/sweeps.toml pdpulse --samples 0 -j 3 --out build/sweeps/pdpulse
	-signoff sim tools/sweeps/sweeps.toml wake --at sb=1 --at iload=0,1e-4 --samples 0 -j 6 \
	    --out build/sweeps/wake_standby
	-signoff sim tools/sweeps/sweeps.toml step --corner tt --at vdd=1.5 --samples 0 --out build/sweeps/step_low
	-signoff sim tools/sweeps/sweeps.toml brownout_slow --samples 0 -j 3 --out build/sweeps/brownout_slow
	-signoff sim tools/sweeps/sweeps.toml drift --samples 0 -j 2 --out build/sweeps/drift
	-signoff sim tools/sweeps/sweeps.toml overload --corner ss_cold --samples 0 --out build/sweeps/overload
	-signoff sim tools/sweeps/sweeps.toml brownout --at tfall=50u --at iload=0,1e-4 --samples 0 -j 6 \
	    --out build/sweeps/brownout50
	-signoff sim tools/sweeps/sweeps.toml wakemc --corner ss_cold --samples 10 -j 8 --out build/sweeps/wakemc
	python3 tools/record.py "Sweeps outside CI" sweeps "$$(git rev-parse --short HEAD)" build/sweeps/slowstart \
	    build/sweeps/brownout build/sweeps/loop build/sweeps/supply_step build/sweeps/pdpulse \
	    build/sweeps/wake_standby build/sweeps/step_low build/sweeps/brownout_slow build/sweeps/brownout50 \
	    build/sweeps/wakemc > doc/sweeps.md

datasheet:
	python3 tools/datasheet.py --commit "$$(git rev-parse --short HEAD)" --build build/signoff/ldo \
	    $(if $(wildcard build/sweeps/wake_standby/spec/values.csv),--extra tools/sweeps/sweeps.toml=build/sweeps/wake_standby) \
	    > doc/datasheet.md.new || { rm -f doc/datasheet.md.new; exit 1; }
	mv doc/datasheet.md.new doc/datasheet.md
