# kabru-bank

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/kabru_bank.toml
CORNER ?= tt

.PHONY: setup all generated cosim layout check-generated test signoff check macro-tt macro-short bench dr5 dr5-mismatch trim-mismatch trim-calibration-address trim-drift trim-drift-window plots crossings crossing kickback noise trim-noise layout-picture clean

all: generated cosim layout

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

# draw the sense column; the GDS stays in build/
MAGIC ?= magic
layout: build/layout/sense_column.gds

build/layout/sense_column.gds: layout/sense_column.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sense_column.tcl > build/layout/magic.log 2>&1 < /dev/null || (tail -20 build/layout/magic.log; exit 1)
	@if grep -q "^Error" build/layout/magic.log; then grep "^Error" build/layout/magic.log; rm -f $@; exit 1; fi
	test -s $@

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

# model bench at tt, then on a copy with the 2-weight trim unit built from the LSB's devices
# (schematic and layout, GDS rebuilt), whose trim step the model must show
MODEL_FAULT := trim_two_weight_unit
.PHONY: model-tt
model-tt: cosim layout
	@mkdir -p build/model; status=0; \
	echo "== model at tt"; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model/tt -j 1 > build/model/tt.log 2>&1 || status=1; \
	cat build/model/tt.log; \
	copy=build/model/$(MODEL_FAULT); rm -rf $$copy; mkdir -p $$copy; \
	rsync -a --exclude build --exclude .git --exclude work ./ $$copy/; \
	patch -p1 -d $$copy < tests/faults/$(MODEL_FAULT).patch || exit 1; \
	$(MAKE) -C $$copy cosim layout || exit 1; \
	echo "== model at tt with $(MODEL_FAULT)"; \
	(cd $$copy && $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model/tt -j 1) \
		> build/model/$(MODEL_FAULT).log 2>&1 || status=1; \
	cat build/model/$(MODEL_FAULT).log; \
	grep -H "trim_step_mv" build/model/tt.log build/model/$(MODEL_FAULT).log || status=1; \
	exit $$status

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
		(cd $$copy && TRIM_MISMATCH_SEED=$(DR5_SEED) $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --schematic -j 1) 2>&1 | tee build/dr5/$$fault.log; \
	done

# trim rows over the fixed mismatch samples at the slow, fast and skewed extremes, outside CI;
# TRIM_VIEW=--schematic runs the schematic sense column in place of the extracted one
# This target and dr5-mismatch run the bench with TRIM_SAMPLE_STEPS=1, so that every sample
# also bisects each trim position and the summary can give the largest step over the samples.
# CI leaves it unset, and the step is then measured only on each corner's nominal run, which
# trim_step judges.
TRIM_CORNERS ?= ss_cold sf_cold ff_hot fs_hot
TRIM_SAMPLES ?= 30
TRIM_JOBS ?= 3
TRIM_VIEW ?=
trim-mismatch: all
	@mkdir -p build/trim_mismatch; status=0; \
	for corner in $(TRIM_CORNERS); do \
		echo "== trim at $$corner, $(TRIM_SAMPLES) samples"; \
		log=build/trim_mismatch/$$corner.log; \
		TRIM_SAMPLE_STEPS=1 $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples $(TRIM_SAMPLES) $(TRIM_VIEW) \
			--out build/trim_mismatch/$$corner -j $(TRIM_JOBS) > $$log 2>&1 || status=1; \
		$(PYTHON) scripts/trim_summary.py build/trim_mismatch/$$corner/spec $$corner --samples $(TRIM_SAMPLES) >> $$log 2>&1 || status=1; \
		cat $$log; \
	done; exit $$status

# the same over the mismatch samples at tt, on the patched copies
# A patched copy is meant to miss rows, so signoff's exit status is only logged. The summary
# still fails the target when a sample or the nominal run left no figures.
dr5-mismatch: all
	@mkdir -p build/dr5_mismatch; status=0; \
	for fault in $(DR5_PATCHES); do \
		copy=build/dr5_mismatch/$$fault; rm -rf $$copy; mkdir -p $$copy; \
		rsync -a --exclude build --exclude .git --exclude work ./ $$copy/; \
		patch -p1 -d $$copy < tests/faults/$$fault.patch || exit 1; \
		$(MAKE) -C $$copy cosim || exit 1; \
		echo "== $$fault at tt, $(TRIM_SAMPLES) samples"; \
		log=build/dr5_mismatch/$$fault.log; \
		(cd $$copy && TRIM_SAMPLE_STEPS=1 $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(TRIM_SAMPLES) --schematic \
			--out build/trim -j $(TRIM_JOBS)) > $$log 2>&1 || echo "signoff sim exited with $$?" >> $$log; \
		$(PYTHON) scripts/trim_summary.py $$copy/build/trim/spec tt --samples $(TRIM_SAMPLES) >> $$log 2>&1 || status=1; \
		cat $$log; \
	done; exit $$status

plots:
	$(PYTHON) scripts/plots.py build/signoff/kabru_bank/spec

# The trim bench at tt over the first CALIBRATION_SAMPLES samples with the calibration address
# on each column in turn, and changing every cycle (0123), outside CI. Each sample's code and
# offset after trim through every column should come out the same under every setting.
CALIBRATION_SETTINGS ?= 0 1 2 3 0123
CALIBRATION_SAMPLES ?= 5
trim-calibration-address: all
	@mkdir -p build/trim_address; status=0; \
	for setting in $(CALIBRATION_SETTINGS); do \
		echo "== calibration through columns $$setting"; \
		TRIM_CALIBRATION_COLUMNS=$$setting $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(CALIBRATION_SAMPLES) \
			--out build/trim_address/$$setting -j $(TRIM_JOBS) > build/trim_address/$$setting.log 2>&1 || status=1; \
		for sample in $$(seq 1 $(CALIBRATION_SAMPLES)); do \
			log=build/trim_address/$$setting/spec/trim/tt_sample_$$sample/command.log; \
			code=$$(grep -h '^controller code' $$log) && after=$$(grep -h '^offset_after_mv' $$log) \
				&& echo "sample $$sample: $$code, $$after" || { echo "sample $$sample: no code or offset in $$log"; status=1; }; \
		done; \
	done; exit $$status

# trim code frozen from the opposite supply and temperature extreme, outside CI
trim-drift: all
	$(PYTHON) scripts/trim_drift.py 2>&1 | tee build/trim_drift.log

# Calibrate at DRIFT_AT (supply, temperature) and measure around the nominal point, for the
# datasheet's drift window.
DRIFT_AT ?= 1.8 27
DRIFT_SEEDS ?= 11 12 13 14 15
DRIFT_JOBS ?= 2
space := $(empty) $(empty)
trim-drift-window: all
	set -o pipefail; $(PYTHON) scripts/trim_drift.py --window --at $(DRIFT_AT) --seeds $(DRIFT_SEEDS) -j $(DRIFT_JOBS) 2>&1 \
		| tee "build/trim_drift_window_$(subst $(space),_,$(DRIFT_AT)).log"

# supply and temperature crossings of the corners, outside CI
CROSSINGS := ss_1v62_105c ff_1v62_105c ff_1v98_m40c

# Set both supply and temperature. A row's own at (the 1.5 V row of the macro bench) is
# otherwise kept, and would add a second macro run at 1.5 V.
CROSSING_ss_1v62_105c := --corner ss_cold --at vdd=1.62 --at temp=105
CROSSING_ff_1v62_105c := --corner ff_hot --at vdd=1.62 --at temp=105
CROSSING_ff_1v98_m40c := --corner ff_hot --at vdd=1.98 --at temp=-40
CROSSING_BENCHES := snm write_margin half_select trim macro

# nominal sample of each block, so the mismatch rows stay out
SAMPLES_snm := --samples 0
SAMPLES_write_margin := --samples 0
SAMPLES_half_select := --samples 0
SAMPLES_trim := --samples 0
CROSSING_CONFIG := build/crossings/signoff/kabru_bank_crossings.toml

# Give the macro bench 150 minutes in a copy of the configuration, because the full
# pattern at ff, 1.98 V and -40 C takes about 65 minutes, past the bench's 50.
$(CROSSING_CONFIG): $(CONFIG)
	mkdir -p $(dir $@)
	sed 's|^minutes = 50$$|minutes = 150|' $< > $@
	sed -i '1a name = "kabru_bank_crossings"' $@
	grep -q '^minutes = 150$$' $@

# one bench at one crossing, timed
crossing: cosim $(CROSSING_CONFIG)
	@test -n "$(CROSSING_$(CROSSING))" -a -n "$(BENCH)" || \
		{ echo "set BENCH and CROSSING (one of $(CROSSINGS))"; exit 1; }
	mkdir -p build/crossings/$(CROSSING)
	/usr/bin/time -v $(SIGNOFF) sim $(CROSSING_CONFIG) $(BENCH) $(CROSSING_$(CROSSING)) $(SAMPLES_$(BENCH)) \
		--out build/crossings/$(CROSSING)/$(BENCH) -j 1 > build/crossings/$(CROSSING)/$(BENCH).log 2>&1; \
		status=$$?; cat build/crossings/$(CROSSING)/$(BENCH).log; exit $$status

crossings: all $(CROSSING_CONFIG)
	@status=0; for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $$crossing"; \
		$(MAKE) --no-print-directory crossing CROSSING=$$crossing BENCH=$$bench || status=1; \
	done; done; exit $$status
# kickback and floating-input offset of the extracted column, outside CI
KICKBACK_CORNERS := tt ss_cold
kickback: cosim layout
	@mkdir -p build/kickback; status=0; \
	for corner in $(KICKBACK_CORNERS); do \
		echo "== trim bench at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples 0 --out build/kickback/trim_$$corner -j 1 || status=1; \
		echo "== kickback at $$corner"; \
		$(PYTHON) scripts/kickback.py build/kickback/trim_$$corner/spec/trim/$$corner --out build/kickback/$$corner \
			> build/kickback/$$corner.log 2>&1 || status=1; \
		cat build/kickback/$$corner.log; \
	done; exit $$status

# input-referred noise of the extracted amplifier at two corners, an estimate, outside CI
NOISE_CORNERS := tt ss_cold
noise: cosim layout
	@mkdir -p build/noise; status=0; folders=""; \
	for corner in $(NOISE_CORNERS); do \
		echo "== trim bench at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples 0 --out build/noise/trim_$$corner -j 1 \
			> build/noise/trim_$$corner.log 2>&1 || status=1; \
		tail -4 build/noise/trim_$$corner.log; \
		folders="$$folders build/noise/trim_$$corner/spec/trim/$$corner"; \
	done; \
	echo "== noise estimate"; \
	$(PYTHON) scripts/noise_estimate.py $$folders --out build/noise > build/noise/noise.log 2>&1 || status=1; \
	cat build/noise/noise.log; exit $$status

# Calibration at tt over the mismatch samples, without and then with the estimated amplifier
# noise, outside CI. NOISE_UV is the rms at the amplifier input, by default the tt estimate of
# make noise.
NOISE_UV ?= 437.6
NOISE_JOBS ?= 4
trim-noise: cosim layout
	@mkdir -p build/trim_noise; status=0; \
	echo "== trim at tt, $(TRIM_SAMPLES) samples, quiet"; \
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(TRIM_SAMPLES) --out build/trim_noise/quiet -j $(NOISE_JOBS) \
		> build/trim_noise/quiet.log 2>&1 || status=1; \
	tail -4 build/trim_noise/quiet.log; \
	echo "== trim at tt, $(TRIM_SAMPLES) samples, $(NOISE_UV) uV rms of calibration noise, an estimate"; \
	TRIM_NOISE_UV=$(NOISE_UV) $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(TRIM_SAMPLES) \
		--out build/trim_noise/noisy -j $(NOISE_JOBS) > build/trim_noise/noisy.log 2>&1 || status=1; \
	tail -4 build/trim_noise/noisy.log; \
	$(PYTHON) scripts/trim_noise.py build/trim_noise/quiet/spec build/trim_noise/noisy/spec tt --samples $(TRIM_SAMPLES) \
		> build/trim_noise/summary.log 2>&1 || status=1; \
	cat build/trim_noise/summary.log; exit $$status

# picture of the drawn column for the docs, with KLayout's Python module
layout-picture: layout
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE must name a Python with the klayout module"; exit 1)
	$(PYTHON_EXE) scripts/layout_picture.py

clean:
	rm -rf build

# route the controller through the stock flow, figures at its slow and fast Liberty corners
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py
