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

# Cells that apsis lays out and characterises so far; the rest stand in
# signoff/pending.
LAYOUT_CELLS := sap_drv_x1 sap_ptn4 dly_se_x1 sap_bsa_x1
CHAR_CELLS   := sap_drv_x1 dly_se_x1
CASES        := $(wildcard tests/cases/*.cdl)
PDK_ROOT     ?= /opt/pdk
export PDK_ROOT
KIT_LEF      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

.PHONY: all deps apsis cells extract lib signoff check unit enum routes accept accept-views pending second-sim \
        carry4-compare char-hand doc test-minmax clean

all: deps apsis cells extract lib signoff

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
# is thrown away, so a copy never rebuilds into the original tree. Where the
# copy's sources hash to those that built the binary, the binary is kept and
# only the foreign CMake files go.
CONFIGURE   = cmake -S . -B $(CMAKE_DIR) -DZ3_ROOT=$$($(VENV)/bin/python -c 'import os, z3; print(os.path.dirname(z3.__file__))') >/dev/null
SOURCE_HASH = cat CMakeLists.txt $$(find src -type f | LC_ALL=C sort) | sha256sum | cut -c1-32

apsis: $(VENV)/.z3-$(Z3_VERSION)
	@same=no; [ -x $(APSIS) ] && [ "$$(cat $(CMAKE_DIR)/sources.sha 2>/dev/null)" = "$$($(SOURCE_HASH))" ] && same=yes; \
	if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  if [ $$same = yes ]; then find $(CMAKE_DIR) -mindepth 1 -maxdepth 1 ! -name apsis ! -name sources.sha -exec rm -rf {} +; \
	  else rm -rf $(CMAKE_DIR); fi; fi; \
	if [ ! -f $(CMAKE_DIR)/CMakeCache.txt ] && [ $$same = yes ]; then \
	  echo "apsis: $(APSIS) was built from these sources"; exit 0; fi; \
	[ -f $(CMAKE_DIR)/CMakeCache.txt ] || rm -rf $(CMAKE_DIR); \
	$(CONFIGURE); \
	cmake --build $(CMAKE_DIR) -j $$(nproc) --target apsis; \
	$(SOURCE_HASH) > $(CMAKE_DIR)/sources.sha

# ---- cells ------------------------------------------------------------------
# One apsis process a cell, at most one a core; the reports follow in order.
cells: apsis
	@mkdir -p $(BUILD)/reports
	@printf '%s\n' $(LAYOUT_CELLS) | xargs -P $$(nproc) -I{} sh -c \
	  '$(APSIS) cell cells/{}/{}.cdl --out $(BUILD) > $(BUILD)/reports/cell_{}.txt 2>&1' || failed=1; \
	for c in $(LAYOUT_CELLS); do cat $(BUILD)/reports/cell_$$c.txt; done; [ -z "$${failed:-}" ]

# NODEPS=1 runs a step alone, as make check does after the step before it.
extract: $(if $(NODEPS),,cells)
	signoff extract signoff/saptl.toml $(LAYOUT_CELLS)

# Liberty of every corner of the lock and the Verilog models, from the
# netlists that signoff extract wrote
lib: $(if $(NODEPS),,extract)
	$(APSIS) char $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).char) --corners signoff/saptl.limits.toml --out $(BUILD)

signoff: lib
	signoff run signoff/saptl.toml

# ---- tests ------------------------------------------------------------------
# The test program is built here only, so the copies that the faults check
# makes build the layout program alone. The channel cases of sap_ptn4 and
# sap_bsa_x1 read the placements and routings that make cells saved in
# build/, so make cells runs first.
unit: apsis $(if $(NODEPS),,cells)
	[ -f $(CMAKE_DIR)/CMakeCache.txt ] || $(CONFIGURE)
	cmake --build $(CMAKE_DIR) -j $$(nproc) --target apsis_tests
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
# Cases with the most devices start first, so that a slow one does not run
# alone at the end. The table also carries the layout figures of the library
# cells that make cells printed.
routes: apsis $(if $(NODEPS),,cells)
	@rm -rf $(BUILD)/cases; mkdir -p $(BUILD)/reports $(BUILD)/cases/gds $(BUILD)/cases/out
	@for f in $(CASES); do echo "$$(grep -c '^M' $$f) $$f"; done | sort -k1,1nr -k2,2 | cut -d' ' -f2 | \
	  xargs -P $$(nproc) -I{} sh -c \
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
	python3 tools/layout_cases.py $(BUILD)/signoff/cases/report.json tests/cases $(BUILD)/cases/lef $(BUILD)/cases/out \
	  $(KIT_LEF) $(BUILD)/reports/route_misses.txt $(BUILD)/reports/layout_cases.rst \
	  --cells $(LAYOUT_CELLS) --cell-outputs $(BUILD)/reports --cell-lefs $(BUILD)/lef
	@diff -u -F '^   \* - ' doc/layout_cases.rst $(BUILD)/reports/layout_cases.rst || \
	  { echo "make routes: the case table differs from doc/layout_cases.rst"; exit 1; }

accept:
	cp $(BUILD)/reports/placement_mismatch.txt doc/placement_mismatch.txt
	cp $(BUILD)/reports/layout_cases.rst doc/layout_cases.rst

# The rebuilt LEF, Liberty and Verilog models into the committed views,
# which signoff's rebuilt check compares
accept-views:
	cp $(BUILD)/lef/*.lef lef/
	for corner in $$(ls $(BUILD)/lib); do mkdir -p lib/$$corner; cp $(BUILD)/lib/$$corner/*.lib lib/$$corner/; done
	cp $(foreach c,$(CHAR_CELLS),$(BUILD)/verilog/$(c).v) verilog/

pending:
	@echo "==== signoff/pending ===="; cat signoff/pending

# Each step prints its time, which doc/budget.rst records. make cells runs
# ahead of the tests, whose channel cases take its layouts.
check: deps
	@for target in cells unit test-minmax enum routes extract lib pending; do \
	  start=$$SECONDS; $(MAKE) --no-print-directory NODEPS=1 $$target; echo "==== make $$target took $$((SECONDS - start)) s"; \
	done
	@start=$$SECONDS; signoff run signoff/saptl.toml; echo "==== signoff run saptl took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory second-sim; echo "==== make second-sim took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory carry4-compare; echo "==== make carry4-compare took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory char-hand; echo "==== make char-hand took $$((SECONDS - start)) s"

# bsa.nb_min_mv of the signoff run against the schematic with the extracted
# capacitance on NB and NN, at tt_0p30V_25C; a ratio outside 0.8 to 1.25
# fails.
second-sim:
	python3 tools/nb_second_sim.py --values $(BUILD)/signoff/saptl/spec/values.csv

# The carry4 bench's d_ptn_ns and leak_standby_nw at tt_0p30V_25C against a
# second simulation of the stack's schematic with the extracted capacitance
# lumped on each node (ratio 0.7 to 1.4), and against the sum of the off and
# input gate currents of the block's devices at the standby operating point
# (within a factor of 1.5).
CARRY4_RUN := $(BUILD)/signoff/saptl/spec/carry4/tt_0p30V_25C

carry4-compare:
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

# The characteriser's choice of the slowest side state, built on its own so
# that a copy of the project needs no z3
test-minmax:
	@mkdir -p $(BUILD)/minmax
	g++ -std=c++17 -O1 -Wall -Wextra -Werror -Isrc src/char/score.cpp tests/unit/test_minmax.cpp -lCatch2Main -lCatch2 -o $(BUILD)/minmax/test_minmax
	$(BUILD)/minmax/test_minmax --rng-seed 1

# Liberty figures against hand calculations: sap_drv_x1 leakage against its
# devices' off currents, GO to ROOT against C V / I, the kit inverter's
# leakage from our deck against the kit's Liberty, area against width times
# 3.78 um, and the EN fall_transition of dly_se_x1 at ss_0p27V_m40C against a
# second simulation with a tenth of the characteriser's first step
char-hand:
	$(KLAYOUT_PY) tools/char_hand.py --lib $(BUILD)/lib --extracted $(BUILD)/extracted --gds $(BUILD)/gds --out $(BUILD)/char_hand

clean:
	rm -rf $(BUILD)
