# imslice: the verbs a user types. `make help` lists them.
SHELL      := /bin/bash
VENV       := .venv
PY         := $(VENV)/bin/python
BUILD      := build
JOBS       ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
KIT_PY     ?= /opt/eda/bin/python
# ngspice (OSDI models) spin-waits on a 2-core machine without this: 0.2 s runs took 61 s
export OMP_WAIT_POLICY := passive

.PHONY: all help setup build cells build-views test drc lvs magic-drc magic-lvs pex char sizing block report bench clean clocked-cells clocked-signoff clocked-char clocked-report carry-slice

all: setup build cells build-views ## set up the venv, compile the generator, build every cell and view

help: ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

# ---- set-up: everything a fresh machine needs, said as it happens -------------------------
setup: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	@echo "[setup] creating Python venv in $(VENV) and installing requirements.txt (z3-solver, klayout, ortools, pytest...)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	@command -v cmake >/dev/null || { echo "[setup] installing cmake and g++ from Debian"; apt-get update -qq && apt-get install -y -qq cmake g++; }
	touch $@

# ---- C++ generator -------------------------------------------------------------------------
build: setup ## compile the C++ generator (build/bin/imslice) and its unit tests
	@Z3_ROOT=$$($(PY) -c 'import z3, os; print(os.path.dirname(z3.__file__))'); \
	cmake -S . -B $(BUILD) -DZ3_ROOT=$$Z3_ROOT -DCMAKE_BUILD_TYPE=Release >/dev/null && \
	cmake --build $(BUILD) -j $(JOBS)

cells: build ## generate every cell's layout, CDL and PNG into build/cells (progress per cell)
	@if [ -f layout/build_cells.py ]; then $(PY) layout/build_cells.py --out $(BUILD)/cells; \
	else echo "[cells] no cell generator yet"; fi

build-views: cells ## LEF, Verilog and Liberty of every cell into build/views (views/lib holds the committed copy)
	$(PY) views/build_views.py --cells $(BUILD)/cells --out $(BUILD)/views --physical-data

include views/views.mk

# ---- tests -------------------------------------------------------------------------------
test: all kpex-setup ## run every test: C++ unit tests (ctest), then the flow tests (pytest)
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)
	$(PY) -m pytest -q tests

# ---- sign-off on any GDS: make drc GDS=file.gds CELL=top  (default: every built cell) -----
drc: setup ## kit KLayout DRC (--no_density): make drc [GDS=.. CELL=..]
	$(PY) signoff/drc.py $(if $(GDS),--gds $(GDS) --cell $(CELL),--all $(BUILD)/cells)

lvs: setup ## kit KLayout LVS, judged from the lvsdb: make lvs [GDS=.. CELL=.. NETLIST=..]
	$(PY) signoff/lvs.py $(if $(GDS),--gds $(GDS) --cell $(CELL) --netlist $(NETLIST),--all $(BUILD)/cells)

magic-drc: setup ## Magic full DRC as a second opinion: make magic-drc [GDS=.. CELL=..]
	$(PY) signoff/magic_drc.py $(if $(GDS),--gds $(GDS) --cell $(CELL),--all $(BUILD)/cells)

magic-lvs: setup ## Magic extraction + netgen LVS: make magic-lvs [GDS=.. CELL=.. NETLIST=..]
	$(PY) signoff/magic_lvs.py $(if $(GDS),--gds $(GDS) --cell $(CELL) --netlist $(NETLIST),--all $(BUILD)/cells)

report: cells ## regenerate the reports that need no long run: synthesis statistics, layout, sizing tables
	bash synthesis/synth_report.sh
	$(PY) layout/signoff_cells.py --jobs $(JOBS) && $(PY) layout/report.py
	$(PY) -m characterisation.sizing --report-only

# ---- parasitic extraction: Magic (C, R+C) and klayout-pex 2.5D (in its own Python 3.12 venv) ----
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV  := .venv-kpex

kpex-setup: $(KPEX_VENV)/.stamp ## klayout-pex venv (.venv-kpex, Python 3.12, requirements-kpex.txt)
$(KPEX_VENV)/.stamp: requirements-kpex.txt
	@if [ ! -x $(KPEX_PYTHON) ]; then \
	  echo "[kpex-setup] SKIPPED: $(KPEX_PYTHON) is missing; klayout-pex needs Python 3.12. The kpex extraction path will be skipped (make pex says so)."; \
	else \
	  echo "[kpex-setup] creating $(KPEX_VENV) with $(KPEX_PYTHON), installing requirements-kpex.txt (klayout-pex)"; \
	  $(KPEX_PYTHON) -m venv $(KPEX_VENV) && $(KPEX_VENV)/bin/pip install -q -r requirements-kpex.txt && touch $@; \
	fi

pex: setup kpex-setup ## extract every build/cells/dcvs_*.gds with Magic and klayout-pex; writes reports/extraction.md
	$(PY) extraction/run_all.py --func --timing -j $(JOBS)

block: cells ## OpenROAD block (every cell): place, route, STA typ/slow, merged-GDS DRC/LVS -> reports/block.md
	$(PY) flow/block.py --report reports/block.md

char: views-char ## characterise the library (Liberty typ/slow from extracted netlists) and the ten-stage NAND chains
	$(PY) -m demonstrators.chains --jobs $(JOBS)

sizing: setup ## DCVS latch/tree sizing sweep in ngspice -> reports/sizing.md (about 350 runs)
	$(PY) -m characterisation.sizing --jobs $(JOBS)

bench: build ## benchmarks (speed ratios side by side), written to reports/
	@for b in bench/*.sh; do [ -f $$b ] && bash $$b; done; true

# ---- clocked (precharged) DCVS cells and the 8-bit carry slice (issue 11; reports/clocked.md) ----
clocked-cells: build ## build cells/clocked/*.cell (+ tap/fill/end caps) into build/clocked/cells
	$(PY) layout/build_clocked.py

clocked-signoff: ## kit DRC, Magic DRC, kit LVS of every clocked cell and their array
	$(PY) layout/signoff_cells.py --out $(abspath $(BUILD))/clocked/cells --jobs 2

clocked-char: ## clocked cells: maj3 sizing sweep, Magic-C Liberty data, charge sharing, keeper hold; views
	$(PY) -m characterisation.clocked_run sizing --jobs 2
	$(PY) -m characterisation.clocked_run char --jobs 2
	$(PY) -m characterisation.clocked_run share --jobs 2
	$(PY) -m characterisation.clocked_run hold --jobs 2
	$(PY) -m views.clocked_views --out views/lib_clocked

carry-slice: ## 8-bit clocked carry slices (ripple, 2-bit lookahead): OpenROAD block, sign-off, extraction, bench beside the kit-cell adder
	$(PY) -m demonstrators.adder8 --carry ripple --block --report
	$(PY) -m demonstrators.adder8 --carry lookahead --block --sources block cells --report

clocked-report: ## reports/clocked.md from the committed data of clocked-char and carry-slice
	$(PY) -m characterisation.clocked_run report

clean: ## remove build outputs (keeps the venv)
	rm -rf $(BUILD)
