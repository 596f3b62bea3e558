# kabru-bank

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/kabru_bank.toml
CORNER ?= tt

.PHONY: setup all generated cosim check-generated test signoff check macro-tt macro-short bench dr5 trim-drift plots clean

all: generated cosim

# regenerate typed-out netlists and decks
generated:
	$(PYTHON) scripts/array.py
	$(PYTHON) scripts/macro_bench.py
	$(PYTHON) scripts/timing_check.py

# compile the controller for d_cosim
cosim: build/cosim/calibration_controller.vvp

build/cosim/calibration_controller.vvp: rtl/calibration_controller.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# fail when a committed generated file differs from its generator
check-generated: generated
	git diff --exit-code -- circuits/array.spice benches/macro.sp benches/timing_check.sp

test:
	$(PYTHON) -m pytest -v tests

# Runs at once: one a core, and about 4.5 GB of free memory for each, because a macro
# run holds about 3.8 GB. Set JOBS to override.
RUN_MEMORY_KB := 4718592
CORES := $(shell nproc 2>/dev/null || echo 1)
MEMORY_KB := $(shell awk '/^MemAvailable:/ { print $$2 }' /proc/meminfo 2>/dev/null)
JOBS ?= $(shell awk -v cores=$(CORES) -v memory=$(or $(MEMORY_KB),0) -v run=$(RUN_MEMORY_KB) \
	'BEGIN { jobs = int(memory / run); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }')

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

check: check-generated cosim test signoff

# one bench at one corner while designing
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Python packages that the measurement scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

macro-tt: setup all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

# time a short macro run, same stimulus cut after CYCLES cycles
CYCLES ?= 10
macro-short: all
	$(PYTHON) scripts/macro_bench.py --cycles $(CYCLES) --out build/short/benches/macro.sp
	mkdir -p build/short/signoff
	sed 's|benches/macro.sp|build/short/benches/macro.sp|' $(CONFIG) > build/short/signoff/macro_short.toml
	sed -i '1a name = "macro_short"' build/short/signoff/macro_short.toml
	/usr/bin/time -v $(SIGNOFF) sim build/short/signoff/macro_short.toml macro --corner tt 2>&1 | tee build/short/macro.log

# trim bit order and sign reversed on copies, run once at tt outside CI
DR5_PATCHES := trim_bits_reversed trim_sign_reversed
# a mismatch sample whose code is sign 1, magnitude 3 at tt, so a reversed bit order shows
DR5_SEED ?= 23
dr5: all
	@for fault in $(DR5_PATCHES); do \
		copy=build/dr5/$$fault; rm -rf $$copy; mkdir -p $$copy; \
		rsync -a --exclude build --exclude .git --exclude work ./ $$copy/; \
		patch -p1 -d $$copy < tests/faults/$$fault.patch || exit 1; \
		$(MAKE) -C $$copy cosim || exit 1; \
		echo "== $$fault"; \
		(cd $$copy && TRIM_MISMATCH_SEED=$(DR5_SEED) $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 -j 1) 2>&1 | tee build/dr5/$$fault.log; \
	done

# trim code frozen from the opposite supply and temperature extreme, outside CI
plots:
	$(PYTHON) scripts/plots.py build/signoff/kabru_bank/spec

trim-drift: all
	$(PYTHON) scripts/trim_drift.py 2>&1 | tee build/trim_drift.log

clean:
	rm -rf build
