# ALCUB build and checks
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff top clean layout layout-png crossings load-sweep datasheet logic flow

all: build/deps build/gmid/stamp build/alcub_cal_cosim.so layout

# Python packages the scripts import
build/deps: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

# gm/ID tables from the kit
build/gmid/stamp: alcub/gmid.py build/deps
	$(PYTHON) -m alcub.gmid build/gmid
	touch $@

sizing: build/gmid/stamp
	$(PYTHON) -m alcub.sizing build/gmid

include rtl/rtl.mk

# drawn amplifier core, from the kit's PCells (build/gds/alcub_ota.gds)
layout:
	$(KLAYOUT_PYTHON) layout/alcub_ota.py

layout-png:
	$(KLAYOUT_PYTHON) layout/alcub_ota.py --png doc/alcub_ota_layout.png

# whole circuit at typical, with its plot
top: all
	signoff sim signoff/alcub.toml top --corner tt --samples 0 --out build/top
	$(PYTHON) -m alcub.plot_top build/top/spec/top/tt/top.dat build/top/top.png

# calibration logic's bench and reset test, and its stock flow
logic: all
	$(PYTHON) -m alcub.logic_bench

flow: all
	flow/run.sh

test: all
	$(PYTHON) -m pytest -q tests

# each block's shortest bench and the top bench at the corner crossings, outside CI
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := loop ring settle small_step step_sweep trim det power bias top
crossings: all
	@status=0; signoff sim crossings/alcub_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 --out build/crossings > build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; exit $$status

# loads between the rows and beyond each range, extracted core, outside CI
# This is a record for the datasheet, not a gate. The rows outside the ranges are reported as
# missed, so each group's exit status is only logged, and the target fails only when a group
# leaves no values.csv.
LOAD_SWEEP_GROUPS := range0_inside range1_inside range1_below range0_above range0_above_step
LOAD_SWEEP_range0_inside := step_sweep --corner tt,ss_cold,ff_hot,ss_cold_bcs --at cload=22p,47p,150p --at load_range=0
LOAD_SWEEP_range1_inside := step_sweep --corner tt,ss_cold,ff_hot,ss_cold_bcs --at cload=150p,330p,470p,680p --at load_range=1
LOAD_SWEEP_range1_below := ring loop --corner tt,ss_cold_bcs,ff_hot --at cload=2p,10p,47p --at load_range=1 --at vin=0.6,0.9
LOAD_SWEEP_range0_above := ring loop --corner tt,ss_cold_bcs,ff_hot --at cload=330p,470p,1n --at load_range=0 --at vin=0.6,0.9
LOAD_SWEEP_range0_above_step := step_sweep --corner tt,ss_cold_bcs,ff_hot --at cload=470p,1n --at load_range=0
LOAD_SWEEP_JOBS ?= 2

load-sweep: all
	@rm -rf build/load_sweep; mkdir -p build/load_sweep
	@$(foreach group,$(LOAD_SWEEP_GROUPS),\
		echo "== $(group)"; \
		signoff sim signoff/alcub.toml $(LOAD_SWEEP_$(group)) --samples 0 -j $(LOAD_SWEEP_JOBS) --out build/load_sweep/$(group) \
			> build/load_sweep/$(group).log 2>&1; \
		echo "$(group) exit $$?" >> build/load_sweep/status;)
	@status=0; for group in $(LOAD_SWEEP_GROUPS); do \
		test -f build/load_sweep/$$group/spec/values.csv || { echo "load-sweep: $$group left no values.csv"; status=1; }; \
	done; cat build/load_sweep/status; exit $$status

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The pytest cases run beside the sign-off, on one core of the eight that it keeps busy.
check: all
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	wait $$tests || status=1; echo "== pytest"; cat build/pytest.log; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# datasheet and its plots from the last signoff run (build/signoff) and make load-sweep
datasheet: build/deps
	$(PYTHON) -m alcub.datasheet

clean:
	rm -rf build
