SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CTDSM_CELLS := ctdsm_dac1
PRIM_CELLS := prim_ptap_ring_small prim_ptap_ring_wide prim_ntap_ring_small prim_ntap_ring_wide \
              prim_current_array_small prim_current_array_mirror prim_mos_nmos prim_mos_pmos prim_passives \
              prim_diff_pair_small prim_diff_pair_large prim_mirror_nmos prim_mirror_pmos
SCHEMATICS := ctdsm_dac1
LAYOUT_SOURCES := $(wildcard gabbro/*.py gabbro/layout/*.py gabbro/blocks/*.py) scripts/draw_cell.py
GDS := $(foreach cell,$(CTDSM_CELLS) $(PRIM_CELLS),build/gds/$(cell).gds)
NETLISTS := $(foreach cell,$(SCHEMATICS),build/xschem/$(cell).spice)

.PHONY: all install views signoff signoff-ctdsm signoff-primitives pending test mc estimates stage1-options dac1-sizing dac1-gate-probe study calibration-draw memory-study thesis-fixtures clean

# Each step reports its own wall time, so that CI's log holds the budget's figures.
all:
	@for step in install views signoff; do \
	  start=$$SECONDS; \
	  $(MAKE) --no-print-directory $$step || { echo "time: $$step failed after $$((SECONDS - start)) s"; $(MAKE) --no-print-directory pending; exit 1; }; \
	  echo "time: $$step $$((SECONDS - start)) s"; \
	done
	@$(MAKE) --no-print-directory pending

# INSTALL
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@for tool in klayout xschem ngspice magic netgen signoff; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is missing; .ci/run installs the machine's packages"; exit 1; }; \
	done
	test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "make: no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
views: $(GDS) $(NETLISTS)

build/gds/%.gds: $(LAYOUT_SOURCES)
	mkdir -p build/gds
	klayout -zz -r scripts/draw_cell.py -rd cell=$* -rd out=$@

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/netlist.sh
	bash xschem/netlist.sh $* build/xschem

# SIGN-OFF
# Both configurations run whole, and a failure of either fails make after both have run.
signoff: views
	status=0; \
	start=$$SECONDS; signoff run signoff/primitives.toml || status=1; echo "time: signoff primitives $$((SECONDS - start)) s"; \
	start=$$SECONDS; signoff run signoff/ctdsm.toml || status=1; echo "time: signoff ctdsm $$((SECONDS - start)) s"; \
	exit $$status

signoff-ctdsm: views
	signoff run signoff/ctdsm.toml

signoff-primitives: views
	signoff run signoff/primitives.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# TESTS
# The models are small matrices, so BLAS threads only cost time.
# tests/test_mismatch.py and the hand checks read the sign-off reports. A missing report is made first,
# and an existing one is never remade here, because a whole run takes minutes and make has run it.
CTDSM_REPORT := build/signoff/ctdsm/report.json
PRIMITIVES_REPORT := build/signoff/primitives/report.json

test: install | $(CTDSM_REPORT) $(PRIMITIVES_REPORT)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

$(CTDSM_REPORT): | install
	$(MAKE) --no-print-directory views
	signoff run signoff/ctdsm.toml

$(PRIMITIVES_REPORT): | install
	$(MAKE) --no-print-directory views
	signoff run signoff/primitives.toml

# MONTE CARLO, OUTSIDE CI
mc: install views
	signoff sim signoff/ctdsm.toml dac --samples 300

# SYNTHESIS STUDY, OUTSIDE CI
# estimates runs ngspice on the kit and writes doc/synthesis/kit_estimates.json,
# stage1-options sweeps stage 1 on the kit into doc/synthesis/stage1_options.json,
# study reads both and writes doc/synthesis/study.json, tables.md and the plots.
estimates: install
	$(PYTHON) benches/kit_estimates.py

stage1-options: install
	$(PYTHON) benches/stage1_options.py

# dac1-sizing compares DAC1 unit options on the kit's models into doc/dac1/sizing.json and sizing.md.
dac1-sizing: install
	$(PYTHON) benches/dac1_sizing.py --workers 4

# dac1-gate-probe runs the signed-off dac_charge decks again with ibias held by a voltage source.
dac1-gate-probe: install | $(CTDSM_REPORT)
	$(PYTHON) benches/dac1_gate_probe.py --workers 4

study: install
	$(PYTHON) -m pip install -q -e '.[study]'
	$(PYTHON) scripts/synthesis_study.py

# calibration-draw searches loops drawn off the study's calibration grid with both metrics
# into doc/synthesis/calibration_draw.json and calibration_draw.md.
calibration-draw: install
	$(PYTHON) scripts/calibration_draw.py --workers 4

# memory-study writes DAC1 memory against its SNDR cost into doc/synthesis/memory.json, memory.md and memory.png.
memory-study: install
	$(PYTHON) -m pip install -q -e '.[study]'
	$(PYTHON) scripts/memory_study.py

# THESIS is the plain-text copy of the thesis on a wide-bandwidth CT sigma-delta modulator.
thesis-fixtures: install
	test -n "$(THESIS)" || { echo "make: set THESIS to the thesis text"; exit 1; }
	$(PYTHON) scripts/thesis_fixtures.py $(THESIS)

clean:
	rm -rf build/gds build/xschem build/signoff build/extracted
