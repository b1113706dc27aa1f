SHELL := /bin/bash
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all encoder layout flow model ramp noise sine staircase datasheet test tcltest signoff crossed tolerance clean

PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: encoder layout

# ENCODER
encoder: build/encoder/damfi_encoder_hd.spice build/encoder/damfi_encoder.vvp

build/encoder/damfi_encoder_hd.v build/encoder/damfi_encoder_hd.spice: rtl/damfi_encoder.sv scripts/synth_encoder.tcl
	yosys -q -c scripts/synth_encoder.tcl

build/encoder/damfi_encoder.vvp: rtl/damfi_encoder.sv
	mkdir -p build/encoder
	iverilog -g2012 -o $@ rtl/damfi_encoder.sv

# ENCODER PLACE AND ROUTE
# The stock flow runs in build/flow as its own work area and starts afresh whenever a source changes.
FLOW_SOURCES := rtl/damfi_encoder.sv $(wildcard flow/*)

flow: build/flow/flow.done

build/flow/flow.done: $(FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build/flow
	$(MAKE) -C build/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/build/flow DAMFI_ROOT=$(CURDIR) NUM_CORES=2 finish drc \
		> build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log; exit 1; }
	touch $@

# CORE LAYOUT
# Magic exits 0 after an error in a batch script, so the GDS is removed first and checked after
layout: build/layout/damfi_core.gds doc/damfi_core_layout.png

build/layout/damfi_core.gds: layout/damfi_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/damfi_core.tcl </dev/null >build/layout/magic.log 2>&1
	test -s $@

doc/damfi_core_layout.png: build/layout/damfi_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/damfi_core.gds $@

# MODEL AT TYPICAL
# characterises the blocks at tt (about 6 minutes), then runs the model on a ramp and a sine
model: all
	signoff sim signoff/damfi.toml model --corner tt
	cat build/signoff/damfi.sim.model/spec/model/tt/command.log

# WHOLE CONVERTER AT TYPICAL
ramp: all
	signoff sim signoff/damfi.toml ramp --corner tt
	cat build/signoff/damfi.sim.ramp/spec/ramp/tt/ramp_codes.txt

# NOISE ESTIMATE AT TYPICAL
# The noise bench has no row to judge it, so it is run here rather than left to a whole run.
noise: all
	signoff sim signoff/damfi.toml noise --corner tt

# SINE NEAR NYQUIST
# 64 samples of 31 cycles on the transistors and on the model, at ss_cold and tt. The bench runs
# its three converter segments side by side and has no row, so it is run here.
SINE_CORNERS := ss_cold tt

sine: all
	@for corner in $(SINE_CORNERS); do \
		signoff sim signoff/damfi.toml sine --corner $$corner -j 1 --out build/sim/sine_$$corner || exit 1; \
		cat build/sim/sine_$$corner/spec/sine/$$corner/sine_codes.txt; \
	done

# FINE THRESHOLDS ON THE CLOCKED STAIRCASE
# The 20 samples of the mismatch bench at typical, read through the strobed comparators on a
# quarter-LSB staircase of the held node, for comparison with the offsets method of the row.
staircase: all
	DAMFI_THRESHOLDS=staircase signoff sim signoff/damfi.toml mismatch --corner tt --samples 20 \
		--out build/sim/staircase

# DATASHEET
# Draws from the last whole run and needs gnuplot (Debian's gnuplot-nox), which CI does not install.
datasheet:
	@if [ -z "$(RUN)" ]; then echo "usage: make datasheet RUN=name-of-the-run" >&2; exit 2; fi
	tclsh scripts/datasheet_plots.tcl $(RUN) -folder build/signoff/damfi
	tclsh scripts/datasheet_table.tcl $(RUN) build/signoff/damfi

# CROSSED CORNERS
# Each block's shortest bench, without mismatch, at the crossings that the locked corners leave out.
CROSSED_BENCHES := ladder extref startup clkgen cmp_fine cmp_coarse th
CROSSED_CORNERS := ss_fast_supply_cold ff_slow_supply_hot ff_cold sf_cold sf_hot fs_cold fs_hot \
	ss_low_passives ff_high_passives

crossed: all
	mkdir -p build/crossed
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
		signoff sim signoff/crossed/damfi_crossed.toml $$bench --corner $$corner --samples 0 \
			> build/crossed/$$bench.$$corner.log 2>&1; \
		grep -h "^$$bench $$corner\|^row " build/crossed/$$bench.$$corner.log; \
	done; done
	@for corner in $(CROSSED_CORNERS); do \
		signoff sim signoff/crossed/damfi_core_crossed.toml core_ring --corner $$corner \
			> build/crossed/core_ring.$$corner.log 2>&1; \
		grep -h "^core_ring $$corner\|^row " build/crossed/core_ring.$$corner.log; \
	done

# SIMULATOR SETTINGS AGAINST TRTOL 1
# Each converter and core bench at trtol 1 and at candidate settings, into build/tolerance/, with
# every code and figure that differs and the Newton iterations of each run. BENCHES, CORNERS and
# CANDIDATES narrow it (BENCHES="motion:tt,ff_hot th:tt"), SAMPLES sets the mismatch samples
# (default 4, seeds 1 to 4) and make's -j the cores (default 8).
TOLERANCE_JOBS = $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),8)
SAMPLES ?= 4

tolerance: all
	tclsh scripts/tolerance.tcl -jobs $(TOLERANCE_JOBS) -benches "$(BENCHES)" -corners "$(CORNERS)" \
		-candidates "$(CANDIDATES)" -samples $(SAMPLES)

# TESTS
tcltest:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
