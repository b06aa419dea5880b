PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout layout_png sim test deps signoff tables sizing slow_ramp orders crossings plots sine_sweep sine_plot retrim drift clean

all: rtl

build/rtl/rh_cal: rtl/rh_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/rh_cal

layout: deps
	$(PYTHON) -m layout.rh_layout build/gds
	$(SIGNOFF) extract signoff/rh_ota.toml rh_ota
	$(SIGNOFF) extract signoff/rh_trimdac.toml rh_trimdac
	$(PYTHON) -m layout.merge build/extracted/rh_ota.spice build/extracted/rh_ota.merged.spice
	$(PYTHON) -m layout.merge build/extracted/rh_trimdac.spice build/extracted/rh_trimdac.merged.spice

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

orders: rtl layout
	$(SIGNOFF) sim signoff/robin_hold.toml order_avdd_first --corner tt -j 1 --out build/runs/orders/order_avdd_first
	$(SIGNOFF) sim signoff/robin_hold.toml order_rst_mid --corner tt -j 1 --out build/runs/orders/order_rst_mid
	$(SIGNOFF) sim signoff/robin_hold.toml order_ok_lost --corner tt -j 1 --out build/runs/orders/order_ok_lost

# SINAD and SFDR over the input frequency: cycles periods in 64 samples at 8 MS/s (0.125..3.875 MHz),
# one core a corner; make -j3 sine_sweep runs the three corners side by side.
SINE_CYCLES := 1,3,7,15,31
COMMA := ,
SINE_CORNERS := tt ss_hot ss_cold

sine_sweep: $(addprefix sine_sweep_,$(SINE_CORNERS))

# Row sine_sinad holds at 0.375 MHz only, so signoff's verdict over the sweep is not the target's;
# every run must give its SINAD.
sine_sweep_%: rtl layout
	rm -rf build/runs/sine_sweep/$*
	-$(SIGNOFF) sim signoff/robin_hold.toml sine --corner $* --at cycles=$(SINE_CYCLES) -j 1 --out build/runs/sine_sweep/$*
	@for m in $(subst $(COMMA), ,$(SINE_CYCLES)); do \
	  grep -q '^sinad_db = ' build/runs/sine_sweep/$*/spec/sine/$*_cycles_$$m.0/post.log || \
	  { echo "sine_sweep: no SINAD at $* cycles=$$m"; exit 1; }; done

sine_plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/sine_plot.py build/runs/sine_sweep doc/sine_sinad.png

CROSS_BENCHES := lsup lsdn cmp loop settle tah
CROSS_CORNERS := ff_hot ss_bcs_cold ff_wcs_hot sf fs a36_d108 a30_d132

# Every run goes ahead when one fails, so that the set is complete; the target fails at the end.
crossings: rtl layout
	@mkdir -p build/runs/crossings; status=0; \
	for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo "== $$b $$c"; \
	  $(SIGNOFF) sim signoff/crossings.toml $$b --corner $$c -j 2 --out build/runs/crossings/$${b}_$$c || status=1; \
	done; done; exit $$status

# A fresh trim on request (cal_req) on the whole IP at tt, a recorded run outside CI.
retrim: rtl layout
	$(SIGNOFF) sim signoff/robin_hold.toml retrim --corner tt --at retrim=1 -j 1 --out build/runs/retrim

# The trim step against temperature and avdd at tt (the kept code's drift in the datasheet).
drift: rtl layout
	$(SIGNOFF) sim signoff/robin_hold.toml trim --corner tt --at temp=-40,27,85 -j 1 --out build/runs/drift/temp
	$(SIGNOFF) sim signoff/robin_hold.toml trim --corner tt --at vdd=2.7,3.0,3.3,3.6 -j 1 --out build/runs/drift/vdd

clean:
	rm -rf build
