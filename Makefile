# alfchargepreamp: build, tests and sign-off.
#   make run     the whole-circuit transient at typical (function bench), its figures and
#                doc/function_tt.png
#   make test    pytest, then `signoff run` on every configuration in signoff/, then the
#                pending list; fails on a failed test or SIGNOFF FAIL
#   make dcplan  operating points at ss_cold (DR4, DR5), recorded in doc/dcplan_ss_cold.txt
#   make crossings  each block's bench at the five crossings of the specification's ranges
#                (outside CI), recorded in doc/crossings.md
#   make layout  the drawn core: build/layout/csa_core.gds from layout/csa_core.tcl (Magic)
#   make layout-png  doc/csa_core_layout.png from that GDS (KLayout)
#   make powerup the powerup bench at every corner: supply ramps of 1 us to 1 ms, and the
#                CI case (50 us power-off, trim write); recorded in doc/powerup.md
# Both set up what they need: the reset controller (Icarus) and a Python environment
# in build/venv with requirements.txt.  The sign-off tool `signoff` must be on PATH.

SHELL   := /bin/bash
ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VENV    := $(ROOT)/build/venv
PY      := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
NPROC   := $(shell nproc 2>/dev/null || echo 2)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl venv run test pytest signoff pending dcplan crossings layout layout-png powerup clean

all: rtl venv

include rtl/Makefile

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

run: rtl venv
	signoff sim signoff/alfchargepreamp.toml function --corner tt
	$(PY) measure/plot_function.py build/signoff/alfchargepreamp.sim.function/spec/function/tt \
	    doc/function_tt.png

pytest: rtl venv
	$(PY) -m pytest -q tests

signoff: rtl venv layout
	@mkdir -p build
	@set -o pipefail; for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c -j $(NPROC) 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: pytest signoff pending

dcplan: rtl venv
	signoff sim crossings/crossings.toml dcplan --corner ss_cold --schematic --out build/signoff/alfchargepreamp.sim.dcplan
	@{ echo "# Operating points at ss_cold (ss, 1.62 V, -40 C), schematic: the output of"; \
	   echo "# 'make dcplan' (benches/dcplan.sp through signoff sim).  margin = V_DS - V_DSAT."; \
	   grep -E '^dc_[a-z0-9_]+ = ' build/signoff/alfchargepreamp.sim.dcplan/spec/dcplan/ss_cold/run.log; \
	 } > doc/dcplan_ss_cold.txt
	@test $$(grep -c '^dc_' doc/dcplan_ss_cold.txt) -eq $$(grep -c '^echo "dc_' benches/dcplan.sp) || \
	    { echo "dcplan: the run log lacks some of the deck's figures" >&2; exit 1; }
	cat doc/dcplan_ss_cold.txt

# The crossings (slow and cold; fast and hot at low supply; passives against transistors):
# each block's bench once at each, no mismatch samples, from crossings/crossings.toml
# (outside signoff/, so CI does not run it): on the extracted core, except the DC plan,
# which reads devices inside csa_core and so runs on the schematic.  The report names this
# run and lists misses and runs that gave no figure; it is written even when some fail,
# and make then fails too.
CROSS_CORNERS := ss_cold_plow,ff_hot_lowv,ff_hot_phigh,ss_hot_phigh,ff_cold_plow
CROSS_BENCHES := trim gain linearity enc rise reset comparator stability loopstep startup function
crossings: rtl venv layout
	@mkdir -p build
	-signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	    --samples 0 -j $(NPROC) --out build/crossings 2>&1 | tee build/crossings.log
	-signoff sim crossings/crossings.toml dcplan --corner $(CROSS_CORNERS) --schematic \
	    -j $(NPROC) --out build/crossings-dcplan 2>&1 | tee build/crossings-dcplan.log
	$(PY) crossings/report.py \
	    "the run of commit $$(git rev-parse --short HEAD) on $$(date -u +%F) ($$(signoff --version 2>&1 | head -1))" \
	    build/crossings build/crossings-dcplan > build/crossings.md; rc=$$?; \
	    cp build/crossings.md doc/crossings.md; exit $$rc

clean:
	rm -rf build spec
