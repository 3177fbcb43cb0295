# ----------------------------------------------------------------------------
# Makefile: build, sign-off and tests of the Apsis library
# ----------------------------------------------------------------------------
SHELL        := /bin/bash
.SHELLFLAGS  := -eu -o pipefail -c

PYTHON_SYS   ?= /usr/bin/python3
VENV         := .venv
Z3_VERSION   := 4.15.4.0
BUILD        := build
CMAKE_DIR    := $(BUILD)/cmake
APSIS        := $(CMAKE_DIR)/apsis
KLAYOUT_PY   ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

APT_PACKAGES := cmake g++ make catch2 libtomlplusplus-dev nlohmann-json3-dev python3-venv rsync patch

# Cells that apsis lays out so far; the rest stand in signoff/pending.
LAYOUT_CELLS := sap_drv_x1 sap_ptn4 dly_se_x1 sap_bsa_x1
CASES        := $(wildcard tests/cases/*.cdl)
PDK_ROOT     ?= /opt/pdk
KIT_LEF      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

.PHONY: all deps apsis cells extract signoff check unit enum routes accept pending second-sim carry4-compare doc test-minmax clean

all: deps apsis cells signoff

# ---- set-up -----------------------------------------------------------------
deps: $(VENV)/.z3-$(Z3_VERSION)
	@missing=""; for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; apt-get update -qq; DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@command -v signoff >/dev/null || { echo "signoff is not installed; it is required (see README)"; exit 1; }

$(VENV)/.z3-$(Z3_VERSION):
	@dpkg -s python3-venv >/dev/null 2>&1 || { apt-get update -qq; DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv; }
	rm -rf $(VENV)
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q z3-solver==$(Z3_VERSION)
	touch $@

# ---- apsis ------------------------------------------------------------------
# A build tree configured for another source folder (a copy of the project)
# is thrown away, so a copy never rebuilds into the original tree.
apsis: $(VENV)/.z3-$(Z3_VERSION)
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  rm -rf $(CMAKE_DIR); fi
	z3_root=$$($(VENV)/bin/python -c 'import os, z3; print(os.path.dirname(z3.__file__))'); \
	cmake -S . -B $(CMAKE_DIR) -DZ3_ROOT=$$z3_root >/dev/null
	cmake --build $(CMAKE_DIR) -j $$(nproc)

# ---- cells ------------------------------------------------------------------
cells: apsis
	$(APSIS) cell $(foreach c,$(LAYOUT_CELLS),cells/$(c)/$(c).cdl) --out $(BUILD)

extract: cells
	signoff extract signoff/saptl.toml $(LAYOUT_CELLS)

signoff: cells
	signoff run signoff/saptl.toml

# ---- tests ------------------------------------------------------------------
unit: apsis
	cd $(CMAKE_DIR) && KLAYOUT_PY=$(KLAYOUT_PY) ctest --output-on-failure -j $$(nproc)

# The rebuilt list of placement mismatches and case table must equal the
# committed ones; after a change, `make accept` copies them into doc/ to be
# committed with the reason.
enum: apsis
	$(APSIS) enum $(CASES) $(foreach c,$(LAYOUT_CELLS),cells/$(c)/$(c).cdl) --out $(BUILD)
	@echo "placement mismatches (listed, never hidden):"; grep -v '^#' $(BUILD)/reports/placement_mismatch.txt || echo "  none"
	@diff -u doc/placement_mismatch.txt $(BUILD)/reports/placement_mismatch.txt || \
	  { echo "make enum: the placement mismatches differ from doc/placement_mismatch.txt"; exit 1; }

# Every test case is laid out in full and the drawn checks run on those with
# a layout; a case that fails is a listed miss and does not stop the build.
routes: apsis
	@rm -rf $(BUILD)/cases; mkdir -p $(BUILD)/reports $(BUILD)/cases/gds $(BUILD)/cases/out
	@printf '%s\n' $(CASES) | xargs -P $$(nproc) -I{} sh -c \
	  'name=$$(basename {} .cdl); $(APSIS) cell {} --out $(BUILD)/cases > $(BUILD)/cases/out/$$name.txt 2>&1 || \
	   echo "$$name: $$(grep "^apsis:" $(BUILD)/cases/out/$$name.txt)" > $(BUILD)/cases/out/$$name.miss'
	@find $(BUILD)/cases/out -name '*.miss' -exec cat {} + | sort > $(BUILD)/reports/route_misses.txt
	@[ -n "$$(ls $(BUILD)/cases/gds)" ] || { echo "make routes: no case has a layout"; exit 1; }
	@grep -hE '^[a-z0-9_]+ +placement |the optimum' $(BUILD)/cases/out/*.txt | sort > $(BUILD)/reports/case_placements.txt
	@grep -E 'not proven|best found' $(BUILD)/reports/case_placements.txt > $(BUILD)/reports/placement_misses.txt || true
	@cat $(BUILD)/reports/case_placements.txt
	@echo "placements of the test cases not proven optimal (listed, not gating):"; cat $(BUILD)/reports/placement_misses.txt
	@cells=$$(cd $(BUILD)/cases/gds && ls | sed -n 's/^\(.*\)\.gds$$/"\1"/p' | paste -sd, -); \
	printf 'include = "signoff/cases.toml"\nname    = "cases"\n\n[library]\ncells = [%s]\n' "$$cells" > $(BUILD)/cases/cases.toml
	@signoff run $(BUILD)/cases/cases.toml --only drc,lvs,abutment,lef,original > $(BUILD)/cases/signoff.out 2>&1 || [ $$? -eq 1 ]
	python3 tools/layout_cases.py $(BUILD)/signoff/cases/report.json tests/cases $(BUILD)/cases/lef $(KIT_LEF) \
	  $(BUILD)/reports/route_misses.txt $(BUILD)/reports/layout_cases.rst
	@diff -u doc/layout_cases.rst $(BUILD)/reports/layout_cases.rst || \
	  { echo "make routes: the case table differs from doc/layout_cases.rst"; exit 1; }

accept:
	cp $(BUILD)/reports/placement_mismatch.txt doc/placement_mismatch.txt
	cp $(BUILD)/reports/layout_cases.rst doc/layout_cases.rst

pending:
	@echo "==== signoff/pending ===="; cat signoff/pending

# Each step prints its time, which doc/budget.rst records.
check: deps
	@for target in unit enum routes cells pending; do \
	  start=$$SECONDS; $(MAKE) --no-print-directory $$target; echo "==== make $$target took $$((SECONDS - start)) s"; \
	done
	@start=$$SECONDS; signoff run signoff/saptl.toml; echo "==== signoff run saptl took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory second-sim; echo "==== make second-sim took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory carry4-compare; echo "==== make carry4-compare took $$((SECONDS - start)) s"

# bsa.nb_min_mv of the signoff run against the schematic with the extracted
# capacitance on NB and NN, at tt_0p30V_25C; a ratio outside 0.8 to 1.25
# fails.
second-sim:
	signoff extract signoff/saptl.toml sap_bsa_x1
	python3 tools/nb_second_sim.py --values $(BUILD)/signoff/saptl/spec/values.csv

# The carry4 bench's d_ptn_ns and leak_standby_nw at tt_0p30V_25C against a
# second simulation of the stack's schematic with the extracted capacitance
# lumped on each node (ratio 0.7 to 1.4), and against the sum of the off and
# input gate currents of the block's devices at the standby operating point
# (within a factor of 1.5).
CARRY4_RUN := $(BUILD)/signoff/saptl/spec/carry4/tt_0p30V_25C

carry4-compare:
	signoff extract signoff/saptl.toml $(LAYOUT_CELLS)
	python3 tools/ptn_second_sim.py --run $(CARRY4_RUN)
	python3 tools/leak_hand.py --run $(CARRY4_RUN)

# Waveforms of the carry4 worst vector at each corner of the last signoff run,
# as SVG in build/doc (not committed).
doc:
	@runs=$$(ls -d $(BUILD)/signoff/saptl/spec/carry4/*/ 2>/dev/null); [ -n "$$runs" ] || \
	  { echo "make doc: no carry4 run in $(BUILD)/signoff/saptl; run make signoff first"; exit 1; }; \
	missed=0; for run in $$runs; do corner=$$(basename $$run); \
	  if python3 tools/carry4_plot.py $$run $(BUILD)/doc/carry4_$$corner.svg; then echo "wrote $(BUILD)/doc/carry4_$$corner.svg"; \
	  else echo "make doc: no plot at $$corner"; missed=$$((missed + 1)); fi; \
	done; [ $$missed -eq 0 ]

test-minmax:
	@echo "the minimum and maximum test comes with the characteriser, which is not built yet"; exit 1

clean:
	rm -rf $(BUILD)
