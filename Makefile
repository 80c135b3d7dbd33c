# pulsoft build and test

PYTHON ?= python3
CONFIG := signoff/fdsm.toml
CORNER ?= tt
COSIM := build/cosim/fdsm_cal.vvp
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all convert test pytest signoff deps sim crossings clean

# Run the whole circuit at typical: calibrate, then convert 0.3, 0.6 and 0.9 V
all: convert

convert: $(COSIM)
	signoff sim $(CONFIG) convert --corner $(CORNER)

# Compile the calibration engine for ngspice's d_cosim
$(COSIM): rtl/fdsm_cal.sv rtl/fdsm_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/fdsm_cal_cosim.sv rtl/fdsm_cal.sv

deps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

test: pytest signoff

pytest: deps $(COSIM)
	$(PYTHON) -m pytest -v tests

# Judge every configuration in signoff/
signoff: $(COSIM)
	@set -e; for config in $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config; done

# Run one bench at one corner while designing (make sim BENCH=fold CORNER=ss_cold)
sim: $(COSIM)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
