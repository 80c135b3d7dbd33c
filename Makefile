# pulsoft build and test

CONFIG := signoff/fdsm.toml
CORNER ?= tt
COSIM := build/cosim/fdsm_cal.vvp
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# Python tools live in a virtual environment of their own, because a system Python may refuse pip
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all convert test pytest signoff deps sim crossings long layout plots datasheet-plots clean

# Run the whole circuit at typical: calibrate, then convert 0.3, 0.6 and 0.9 V
all: convert

convert: deps $(COSIM)
	signoff sim $(CONFIG) convert --corner $(CORNER)

# Compile the calibration engine for ngspice's d_cosim
$(COSIM): rtl/fdsm_cal.sv rtl/fdsm_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/fdsm_cal_cosim.sv rtl/fdsm_cal.sv

# Make the environment, with the system's packages visible
$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk
	touch $@

deps: $(VENV)/ready

test: pytest signoff

pytest: deps $(COSIM)
	$(PYTHON) -m pytest -v tests

# Draw the analog blocks from the kit's PCells
GDS := build/gds/fdsm_gm.gds build/gds/fdsm_ring.gds build/gds/fdsm_softrail.gds build/gds/fdsm_dac.gds
layout: $(GDS)

build/gds/%.gds: layout/draw.py $(VENV)/ready
	$(PYTHON) layout/draw.py $*

# Draw the README's pictures of the layouts
plots: $(patsubst build/gds/%.gds,doc/plots/%_layout.png,$(GDS))

doc/plots/%_layout.png: build/gds/%.gds layout/plot.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/plot.py $< $* $@

# Draw the datasheet's plots from their committed data, outside CI
DATASHEET_PLOTS := doc/plots/linearity.png doc/plots/calibration.png doc/plots/spectrum.png
datasheet-plots: $(DATASHEET_PLOTS)

doc/plots/%.png: doc/plots/%.py doc/plots/%.txt $(VENV)/ready
	$(PYTHON) doc/plots/$*.py plot $@

# Judge every configuration in signoff/, side by side, each with its own log
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
signoff: deps $(COSIM) layout
	@mkdir -p build/logs; set -e; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "signoff run $$config (log in build/logs/$$name.log)"; \
	    ( signoff run $$config > build/logs/$$name.log 2>&1 && echo 0 > build/logs/$$name.rc || echo $$? > build/logs/$$name.rc; \
	      echo "finished signoff run $$config" ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo; echo "== signoff run $$config"; cat build/logs/$$name.log; \
	    rc=$$(cat build/logs/$$name.rc 2>/dev/null || echo missing); \
	    if [ "$$rc" != 0 ]; then echo "signoff run $$config ended with status $$rc"; status=1; fi; \
	done; exit $$status

# Run one bench at one corner while designing (make sim BENCH=fold CORNER=ss_cold)
sim: deps $(COSIM)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the shortest benches once at the crossings of the ranges, outside CI
CROSS := runs/crossings.toml
crossings: deps
	mkdir -p build
	( for corner in tt ss_cold ff_hot ss_cold_passives_bcs ff_hot_passives_wcs; do \
	    signoff sim $(CROSS) fold --corner $$corner --samples 0 --out build/crossings/fold_$$corner; done; \
	  signoff sim $(CROSS) fold --corner tt --samples 0 --at temp=-40,27,85 --out build/crossings/fold_temp; \
	  signoff sim $(CROSS) fold --corner tt --samples 0 --at vdd=1.08,1.32 --out build/crossings/fold_vdd; \
	  for corner in tt ss_cold ff_hot sf fs; do \
	    signoff sim $(CROSS) ring_freq --corner $$corner --out build/crossings/ring_$$corner; done; \
	  signoff sim $(CROSS) ring_freq --corner ff_hot --at vdd=1.08 --out build/crossings/ring_ff_low; \
	  for corner in tt ss_cold ff_hot sf fs ss_cold_passives_bcs ff_hot_passives_wcs; do \
	    signoff sim $(CROSS) terms --corner $$corner --out build/crossings/terms_$$corner; done; \
	  signoff sim $(CROSS) terms --corner tt --at temp=-40,27,85 --out build/crossings/terms_temp; \
	  for corner in ss_cold_passives_bcs ff_hot_passives_wcs; do \
	    signoff sim $(CROSS) swing --corner $$corner --out build/crossings/swing_$$corner; done \
	) 2>&1 | tee build/crossings.log

# Take a long transistor record of the converter at one corner and measure its SNDR, outside CI.
# The default length is the SNDR measurement's minimum, which takes days of CPU (see the README).
LONG_CLOCKS ?= 256000
long: deps layout
	LONG_CLOCKS=$(LONG_CLOCKS) signoff sim $(CONFIG) long --corner $(CORNER) --out build/long_$(CORNER)

clean:
	rm -rf build spec
