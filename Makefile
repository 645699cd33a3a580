# alfchargepreamp: build, tests and sign-off.
#   make run     the whole-circuit transient at typical (function bench), its figures and
#                doc/function_tt.png
#   make test    pytest, then `signoff run` on every configuration in signoff/, then the
#                pending list; fails on a failed test or SIGNOFF FAIL
#   make dcplan  operating points at ss_cold (DR4, DR5), recorded in doc/dcplan_ss_cold.txt
#   make crossings  each block's bench at the five crossings of the specification's ranges
#                (outside CI), recorded in doc/crossings.md
#   make layout  the drawn core: build/layout/csa_core.gds from layout/csa_core.tcl (Magic)
#   make extract Magic's extraction of that core with each transistor's fingers merged
#                (layout/merge_fingers.py): the netlist that the benches simulate
#   make layout-png  doc/csa_core_layout.png from that GDS (KLayout)
#   make nodeset the whole IP settled after a 3 ms power-up transient (benches/nodeset_dump.sp)
#                at each process, supply and resistor corner that a deck can meet,
#                written by benches/gen_nodeset.py into benches/include/nodeset_op.sp: the
#                first guesses of every bench's .op, picked by the kit's parameters and
#                the supply (committed; rerun after a circuit change)
#   make flow    the reset controller (rtl/reset_ctrl.sv) through the stock OpenROAD flow on
#                sky130hd (flow/run.sh, all under build/flow): slow and fast corners, then
#                its worst setup and hold slack and its routing DRC and antenna counts
#   make flow-png  doc/reset_ctrl_layout.png, the routed controller, from the flow's picture
#   make power-blocks  supply current and power of each block, idle, at tt, ss_cold and
#                ff_hot (benches/power_blocks.sp), recorded in doc/power_blocks.md
#   make datasheet-plots OUT=DIR RUN="..."  the datasheet's curves (imon against code, gain
#                and INL, the output pulse) from the run folders of a signoff run in DIR
#   make model-records  the model bench at tt, ss_cold, ff_hot, then the model's ENC against
#                C_det and peaking time and its INL, with transistor points beside them:
#                doc/model_records.md and doc/enc_model.png (model/records.py)
#   make powerup the powerup bench at every corner: supply ramps of 1 us to 1 ms, and the
#                CI case (50 us power-off, trim write); recorded in doc/powerup.md
#   make logic   the logic bench of the reset controller (rtl/tb/logic.sh: Icarus, the
#                RTL against its model, and the reset test); prints failures and
#                unknown_outputs, as the sign-off's command bench `logic` does
# Both set up what they need: the reset controller (Icarus) and a Python environment
# in build/venv with requirements.txt.  The sign-off tool `signoff` must be on PATH.

SHELL   := /bin/bash
ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VENV    := $(ROOT)/build/venv
PY      := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
NPROC   := $(shell nproc 2>/dev/null || echo 2)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl venv run test pytest signoff pending dcplan crossings layout extract layout-png nodeset powerup logic flow flow-png power-blocks datasheet-plots model-records clean

all: rtl venv

include rtl/Makefile

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

run: rtl venv layout extract
	signoff sim signoff/alfchargepreamp.toml function --corner tt
	$(PY) measure/plot_function.py build/signoff/alfchargepreamp.sim.function/spec/function/tt \
	    doc/function_tt.png

# the logic bench: compiled from source into build/logic and run (about 6 s)
logic:
	@rtl/tb/logic.sh

pytest: rtl venv
	$(PY) -m pytest -q tests

signoff: rtl venv layout extract
	@mkdir -p build
	@set -o pipefail; for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c -j $(NPROC) 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: pytest signoff pending

# The dumps: one at each (process, supply, resistor corner) of the eight corners.  The
# expression that picks among them cannot read the temperature (doc/failures.md F37), so
# ss_hot_phigh (ss, 1.62 V, res high) takes ss_cold's point and ff_cold_plow (ff, 1.98 V,
# res low) ff_hot's: dumped too, they would fail the generator.  Three at a time, two rounds.
comma   := ,
space   := $(subst ,, )
NODESET_CORNERS := tt ss_cold ff_hot ss_cold_plow ff_hot_lowv ff_hot_phigh
nodeset: rtl venv layout extract
	signoff sim crossings/crossings.toml nodeset_dump --corner $(subst $(space),$(comma),$(NODESET_CORNERS)) \
	    -j 3 --out build/signoff/alfchargepreamp.sim.nodeset
	$(PY) benches/gen_nodeset.py $(foreach c,$(NODESET_CORNERS),build/signoff/alfchargepreamp.sim.nodeset/spec/nodeset_dump/$(c))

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
crossings: rtl venv layout extract
	@mkdir -p build
	-signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	    --samples 0 -j $(NPROC) --out build/crossings 2>&1 | tee build/crossings.log
	-signoff sim crossings/crossings.toml dcplan --corner $(CROSS_CORNERS) --schematic \
	    -j $(NPROC) --out build/crossings-dcplan 2>&1 | tee build/crossings-dcplan.log
	$(PY) crossings/report.py \
	    "the run of commit $$(git rev-parse --short HEAD) on $$(date -u +%F) ($$(signoff --version 2>&1 | head -1))" \
	    build/crossings build/crossings-dcplan > build/crossings.md; rc=$$?; \
	    if [ -s build/crossings.md ]; then cp build/crossings.md doc/crossings.md; fi; exit $$rc

# ---- the drawn core: one Magic script, run headless; each step prints its time
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/csa_core.gds
PYTHON_EXE ?= python3

layout: $(LAYOUT_GDS)
$(LAYOUT_GDS): layout/csa_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	@t0=$$(date +%s.%N); \
	 magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl < /dev/null > build/layout/magic.log 2>&1; \
	 t1=$$(date +%s.%N); \
	 if grep -q '^Error' build/layout/magic.log || [ ! -s $@ ]; then \
	     grep -B2 -A2 '^Error' build/layout/magic.log; echo "layout: Magic failed (build/layout/magic.log)" >&2; rm -f $@; exit 1; fi; \
	 grep '^csa_core:' build/layout/magic.log; \
	 printf 'layout: Magic built %s in %.1f s\n' $@ $$(awk "BEGIN{print $$t1 - $$t0}")

# Magic's extraction (signoff extract) with each transistor's fingers merged into one
# multi-finger device: the netlist that the models configuration simulates
EXTRACTED := build/extracted/csa_core_merged.spice
extract: $(EXTRACTED)
$(EXTRACTED): $(LAYOUT_GDS) layout/merge_fingers.py ip/csa_core.spice ip/csa_amp.spice \
              ip/csa_feedback.spice ip/reset_switch.spice signoff/csa_core.toml
	@rm -f $@ build/extracted/csa_core.spice
	@t0=$$(date +%s.%N); \
	 signoff extract signoff/csa_core.toml csa_core || exit 1; \
	 python3 layout/merge_fingers.py build/extracted/csa_core.spice $@ || exit 1; \
	 t1=$$(date +%s.%N); \
	 printf 'extract: Magic extraction and finger merge in %.1f s\n' $$(awk "BEGIN{print $$t1 - $$t0}")

layout-png: $(LAYOUT_GDS)
	@t0=$$(date +%s.%N); \
	 $(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) doc/csa_core_layout.png; \
	 t1=$$(date +%s.%N); \
	 printf 'layout-png: doc/csa_core_layout.png in %.1f s\n' $$(awk "BEGIN{print $$t1 - $$t0}")
# Each signoff sim runs PU_J simulations at a time (default 2); a missed row is recorded, not
# hidden: the doc gets every line that signoff prints, and the target fails after writing it.
PU_RAMPS := tr=1u,10u,100u,200u,1m
PU_J     ?= 2
powerup: venv layout extract
	@mkdir -p build
	@rc=0; \
	 signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot \
	    --at $(PU_RAMPS) --at toff=0 --at tw=0 -j $(PU_J) --out build/powerup-ramps \
	    > build/powerup-ramps.log 2>&1 || rc=1; \
	 signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot \
	    -j $(PU_J) --out build/powerup-cycle > build/powerup-cycle.log 2>&1 || rc=1; \
	 { echo "# Power-up bench: the output of 'make powerup'"; echo; \
	   echo "csa_core is its extracted layout, the other blocks their schematics (the last line of each block below names the netlists used)."; \
	   echo "Run on $$(date -u '+%Y-%m-%d %H:%M UTC') from commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches || echo ' with uncommitted changes to ip/ or benches/')."; \
	   echo "benches/powerup.sp through signoff sim; figures as the deck prints them; rows of"; \
	   echo "signoff/alfchargepreamp.toml (powerup_*). Exit status of the two commands: $$rc (0: both passed)."; \
	   echo; echo "## Ramps: tr = 1 us, 10 us, 100 us, 200 us, 1 ms; no power-off, no trim write"; echo; \
	   echo "Row powerup_trim_close has no figure in these runs: they have no trim write."; echo; \
	   echo '```'; echo "signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot --at $(PU_RAMPS) --at toff=0 --at tw=0"; \
	   cat build/powerup-ramps.log; echo '```'; echo; \
	   echo "## CI case: 10 us ramp, 50 us power-off, 10 us ramp, trim write (one LSB)"; echo; \
	   echo '```'; echo "signoff sim signoff/alfchargepreamp.toml powerup --corner tt,ss_cold,ff_hot"; \
	   cat build/powerup-cycle.log; echo '```'; \
	 } > doc/powerup.md; \
	 cat doc/powerup.md; exit $$rc

# The reset controller through the stock OpenROAD flow (NUM_CORES from the environment,
# default 2); the script prints the figures of the flow bench.
flow:
	flow/run.sh

# Power by block for the datasheet: the top with an ammeter in each block's supply is
# written into build/ at run time (never committed), then one .op a corner
PB_CORNERS := tt,ss_cold,ff_hot
power-blocks: venv layout extract
	@mkdir -p build/power_blocks
	python3 benches/gen_top_ammeters.py ip/alfchargepreamp.spice build/power_blocks/top_ammeters.spice
	signoff sim crossings/crossings.toml power_blocks --corner $(PB_CORNERS) -j 3 \
	    --out build/power-blocks
	$(PY) doc/power_blocks_record.py build/power-blocks \
	    "the run of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches || echo ' with uncommitted changes to ip/ or benches/') on $$(date -u +%F) ($$(signoff --version 2>&1 | head -1))" \
	    $(subst $(comma),$(space),$(PB_CORNERS)) > build/power_blocks.md
	cp build/power_blocks.md doc/power_blocks.md
	cat doc/power_blocks.md

# The datasheet's curves from a signoff run's folders (e.g. a CI clone's
# build/signoff/alfchargepreamp), named by RUN in each plot
datasheet-plots: venv
	@test -n "$(OUT)" && test -n "$(RUN)" || { echo 'usage: make datasheet-plots OUT=DIR RUN="..."' >&2; exit 2; }
	$(PY) doc/datasheet_plots.py $(OUT) "$(RUN)"
# The model's records: the model bench at the three corners (MODEL_JOBS at a time, 3 by
# default; MODEL_JOBS=2 on a shared machine), then model/records.py: curves from the
# fitted parameters, transistor points from the same core deck with C_det stepped (one
# ngspice at a time).  The record names its run, and is written with its misses even when
# a run fails; make then fails too.
MODEL_REC  := build/model-records
MODEL_JOBS ?= 3
model-records: venv layout extract
	@rm -rf $(MODEL_REC); mkdir -p $(MODEL_REC)
	-signoff sim signoff/alfchargepreamp.toml model --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS) \
	    --out $(MODEL_REC)/sim 2>&1 | tee $(MODEL_REC)/sim.log
	$(PY) model/records.py --sim $(MODEL_REC)/sim --work $(MODEL_REC)/cdet \
	    --md doc/model_records.md --png doc/enc_model.png \
	    --run "\`make model-records\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip model benches measure layout signoff Makefile || echo ' with uncommitted changes'), $$(date -u '+%Y-%m-%d %H:%M UTC'), $$(signoff --version 2>&1 | head -1): \`signoff sim signoff/alfchargepreamp.toml model --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS)\`, then model/records.py"

clean:
	rm -rf build spec

# A small picture of the routed controller, from the one the flow leaves (OpenROAD's GUI
# renders it at the final step), shrunk to a few tens of kB (ImageMagick).
FLOW_PNG := build/flow/reports/sky130hd/reset_ctrl/base/final_routing.webp.png
flow-png:
	@test -s $(FLOW_PNG) || { echo "flow-png: no $(FLOW_PNG); run make flow first" >&2; exit 1; }
	convert $(FLOW_PNG) -resize 480x480 -colors 64 -strip PNG8:doc/reset_ctrl_layout.png
