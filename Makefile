# kabru-bank

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/kabru_bank.toml
CORNER ?= tt

.PHONY: all generated cosim check-generated test signoff check macro-tt bench dr5 clean

all: generated cosim

# regenerate typed-out netlists and decks
generated:
	$(PYTHON) scripts/array.py
	$(PYTHON) scripts/macro_bench.py

# compile the controller for d_cosim
cosim: build/cosim/calibration_controller.vvp

build/cosim/calibration_controller.vvp: rtl/calibration_controller.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# fail when a committed generated file differs from its generator
check-generated: generated
	git diff --exit-code -- circuits/array.spice benches/macro.sp

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: check-generated cosim test signoff

# one bench at one corner while designing
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

macro-tt: all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

clean:
	rm -rf build
