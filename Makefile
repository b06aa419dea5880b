# Robin-Hold: build, simulate and test.
#   make sim      the whole IP at the typical corner (tah: power-up, self-trim, track and hold),
#                 the nominal part only (the mismatch samples run in make signoff)
#   make test     install what the tests need, build, run pytest (what .ci/run calls)
#   make signoff  the project's sign-off, every configuration in signoff/ (minutes; see README)
#   make tables   sweep the gm/ID tables in sizing/tables/ again from the kit's models
#   make sizing   print the OTA's first-cut sizing table that ip/rh_ota.sp cites
#   make plots    the datasheet's curves (doc/*.png) from the decks of the last make signoff
#   make slow_ramp  the whole IP with avdd ramping in 100 us to 3.0 V and to 3.6 V (tah at tt,
#                 tramp = 100 us; about an hour each on one core), recorded runs outside CI

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout layout_png sim test deps signoff tables sizing slow_ramp plots clean

all: rtl

build/rtl/rh_cal: rtl/rh_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/rh_cal

layout: deps
	$(PYTHON) -m layout.rh_layout build/gds

layout_png: layout
	$(PYTHON) layout/plot.py build/gds doc

sim: rtl layout
	$(SIGNOFF) sim signoff/robin_hold.toml tah --corner tt --samples 0

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps rtl layout
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for c in $(CONFIGS); do echo "== $$c"; $(SIGNOFF) run $$c || exit 1; done

tables:
	$(PYTHON) -m sizing.sweep

sizing:
	$(PYTHON) -m sizing.ota

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

slow_ramp: rtl layout
	$(SIGNOFF) sim signoff/robin_hold.toml tah_slow --corner tt --at tramp=1e-4 --at vdd=3.0 -j 1 --out build/runs/slow_ramp_3v0
	$(SIGNOFF) sim signoff/robin_hold.toml tah_slow --corner tt --at tramp=1e-4 --at vdd=3.6 -j 1 --out build/runs/slow_ramp_3v6

clean:
	rm -rf build
