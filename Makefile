# Rastel: the pixel column slice, from kit file and templates to extracted sign-off.
#   make          the main job on sky130A: render, simulate, lay out, sign off, extract,
#                 re-simulate, then print the verdict table and the list of unmet figures
#   make KIT=ihp-sg13g2   the same on the second kit, as far as it is built: a kit whose kit file
#                 has no layout section (its pixel is not laid out yet) runs the schematic stage
#   make test     the main job on both kits at the CI points, then the tests (the planted faults
#                 included) and the list of unmet figures of both kits
#   make unmet    the list of unmet figures (runs what it needs first)
# POINTS=all (the default) runs every row at each device corner and temperature of the kit file's
# all_points (15 on sky130A); POINTS=ci the kit's CI corners (tt 27, ss 85, ff -20 C), which
# `make test` (and so CI) runs. The verdict names the points it judged.
# Each check writes a JSON report (kept for reading, pass or fail) and exits non-zero on a
# miss; its make target is a .ok stamp made only on a pass, so a failed check runs again.

KIT   ?= sky130A
PY    ?= python3
BUILD ?= build
B     := $(BUILD)/$(KIT)
CELL  := pixel
POINTS ?= all

# A kit whose kit file has a layout section is laid out, signed off and extracted; another runs
# its rows at the schematic stage only (benches/column_line.py reads the same section).
LAID_OUT := $(shell grep -qs '^layout:' kits/$(KIT).yaml && echo yes)
KITS := sky130A ihp-sg13g2
# The kit's second DRC deck beside the specification's (kit file drc.second_deck): the kit's
# KLayout deck beside Magic's full deck on sky130A; Magic beside the kit's KLayout deck (the
# specification's there, kit file drc.deck) on ihp-sg13g2.
SECOND_DRC := $(shell sed -n 's/^  second_deck: *\([a-z_]*\).*/\1/p' kits/$(KIT).yaml)

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
.PHONY: FORCE all netlists sim cds settling settling-full rows-schematic rows-extracted noise-budget layout drc drc-klayout drc-magic lvs shield rc sim-extracted fill-factor signoff unmet test clean

all: $(B)/verdict.txt
	@cat $<

KIT_FILE  := kits/$(KIT).yaml kits/load.py
TEMPLATES := $(wildcard cells/templates/*.j2) cells/render.py
BENCHES   := $(wildcard benches/*.py benches/*.yaml benches/templates/*)
LAYOUT    := $(wildcard layout/*.py)

# Python packages the project imports (the EDA tools come with the machine image).
DEPS := $(BUILD)/.deps-installed
$(DEPS): requirements.txt
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# The point set of the last run, rewritten only when it changes: a run at another set re-runs
# every bench.
PTS := $(B)/points
$(PTS): FORCE
	@mkdir -p $(B); echo $(POINTS) | cmp -s - $@ || echo $(POINTS) > $@

netlists: $(B)/netlists/$(CELL).spice
$(B)/netlists/$(CELL).spice: $(DEPS) $(KIT_FILE) $(TEMPLATES)
	$(PY) -m cells.render $(KIT) $(B)/netlists

sim: $(B)/results/chain_gain-schematic.json
$(B)/results/chain_gain-schematic.json: $(B)/netlists/$(CELL).spice $(BENCHES) $(PTS)
	rm -f $(B)/results/chain_gain-schematic.json $(B)/results/bias_current-schematic.json
	$(PY) -m benches.run $(KIT) --stage schematic --points $(POINTS) --build $(BUILD) \
	    || [ $$? -eq 1 ]
	test -f $@

layout: $(B)/layout/$(CELL).gds
$(B)/layout/$(CELL).gds: $(DEPS) $(KIT_FILE) $(LAYOUT)
	$(PY) -m layout.build $(KIT) $(B)/layout

# DRC: the specification's deck of the kit (kit file drc.deck: Magic's full deck on sky130A, the
# kit's KLayout deck through its run_drc.py on ihp-sg13g2), then the kit's second deck.
drc: $(B)/signoff/$(CELL)-drc.ok
$(B)/signoff/$(CELL)-drc.ok: $(B)/layout/$(CELL).gds signoff/drc.py signoff/klayout_drc_script.py \
                             signoff/klayout_drc.py signoff/magic_run.py $(KIT_FILE)
	$(PY) -m signoff.drc $(KIT) $(CELL) --layout $(B)/layout --out $(B)/signoff
	touch $@

# Magic's DRC beside the kit's KLayout deck (ihp-sg13g2): a gate only when both are clean.
drc-magic: $(B)/signoff/$(CELL)-drc_magic.ok
$(B)/signoff/$(CELL)-drc_magic.ok: $(B)/signoff/$(CELL)-drc.ok signoff/drc_magic.py signoff/drc.py \
                                   signoff/magic_run.py $(KIT_FILE)
	$(PY) -m signoff.drc_magic $(KIT) $(CELL) --layout $(B)/layout --out $(B)/signoff
	touch $@

drc-klayout: $(B)/signoff/$(CELL)-drc_klayout.ok
$(B)/signoff/$(CELL)-drc_klayout.ok: $(B)/layout/$(CELL).gds signoff/klayout_drc.py $(KIT_FILE)
	$(PY) -m signoff.klayout_drc $(KIT) $(CELL) --layout $(B)/layout --out $(B)/signoff
	touch $@

# LVS and the RC extraction read the same modules (the RC run re-extracts the sizes with LVS's
# code and checks connectivity with netgen).
LVS_CODE := signoff/lvs.py signoff/klayout_lvs.py signoff/netgen_json.py signoff/spice_read.py \
            signoff/magic_run.py

lvs: $(B)/signoff/$(CELL)-lvs.ok
$(B)/signoff/$(CELL)-lvs.ok: $(B)/layout/$(CELL).gds $(B)/netlists/$(CELL).spice $(LVS_CODE) \
                             $(KIT_FILE)
	$(PY) -m signoff.lvs $(KIT) $(CELL) --layout $(B)/layout \
	    --reference $(B)/netlists/$(CELL).spice --out $(B)/signoff
	touch $@

shield: $(B)/signoff/$(CELL)-shield.ok
$(B)/signoff/$(CELL)-shield.ok: $(B)/layout/$(CELL).gds signoff/shield.py signoff/gds_layers.py $(KIT_FILE)
	$(PY) -m signoff.shield $(KIT) $(CELL) --layout $(B)/layout --out $(B)/signoff
	touch $@

# The RC extraction: Magic on sky130A; klayout-pex on ihp-sg13g2 (kit file rc.tool), which runs in
# its own Python 3.12 venv (flow/kpex_env.py installs the release the kit file pins).
KPEX_ENV := $(shell grep -qs '^  tool: kpex' kits/$(KIT).yaml && echo $(BUILD)/.kpex-venv)
$(BUILD)/.kpex-venv: flow/kpex_env.py
	$(PY) -m flow.kpex_env --kit $(KIT)
	mkdir -p $(BUILD) && touch $@

rc: $(B)/signoff/$(CELL)-rc.spice
$(B)/signoff/$(CELL)-rc.spice: $(B)/layout/$(CELL).gds $(B)/netlists/$(CELL).spice \
                               signoff/rc_extract.py signoff/rc_kpex.py $(LVS_CODE) $(KIT_FILE) \
                               $(KPEX_ENV)
	$(PY) -m signoff.rc_extract $(KIT) $(CELL) --layout $(B)/layout \
	    --reference $(B)/netlists/$(CELL).spice --out $(B)/signoff

sim-extracted: $(B)/results/chain_gain-extracted.json
$(B)/results/chain_gain-extracted.json: $(B)/signoff/$(CELL)-rc.spice $(B)/results/chain_gain-schematic.json
	rm -f $(B)/results/chain_gain-extracted.json $(B)/results/bias_current-extracted.json
	$(PY) -m benches.run $(KIT) --stage extracted --pixel $(B)/signoff/$(CELL)-rc.spice \
	    --points $(POINTS) --build $(BUILD) || [ $$? -eq 1 ]
	test -f $@

# cds_swing: the readout of one row time over a light sweep (benches/readout.py).
cds: $(B)/results/cds_swing-extracted.json
$(B)/results/cds_swing-schematic.json: $(B)/netlists/$(CELL).spice $(BENCHES) $(PTS) spec/table.yaml
	rm -f $@
	$(PY) -m benches.readout $(KIT) --stage schematic --points $(POINTS) --build $(BUILD) \
	    || [ $$? -eq 1 ]
	test -f $@
$(B)/results/cds_swing-extracted.json: $(B)/signoff/$(CELL)-rc.spice $(B)/results/cds_swing-schematic.json
	rm -f $@
	$(PY) -m benches.readout $(KIT) --stage extracted --pixel $(B)/signoff/$(CELL)-rc.spice \
	    --points $(POINTS) --build $(BUILD) || [ $$? -eq 1 ]
	test -f $@

# settling (benches/settling.py): the column line of 256 pixels, a row change on both edges.
# Judged on the reduced line (the idle pixels as four instances with m= on every element), at
# every point of POINTS; checked against the full 256-instance line at tt 27 C: at both stages
# in `make` (one full line of RC-extracted pixels took 28 min on one core), at the schematic
# stage only in CI (POINTS=ci), which says so in its result. `make settling-full` runs the full
# line at every point of POINTS and writes its results under $(BUILD)/settling-full/ (not judged
# by the verdict).
# SETTLING_FULL_CHECK=no leaves the full-line check out at the schematic stage too (the planted-
# fault copies of tests/fault_harness.py: their rows are judged on the reduced line; each result
# says the check did not run).
SETTLING_FULL_CHECK ?= yes
SETTLING_EXT_CHECK = $(if $(filter ci,$(POINTS)),--full-check no,--full-check $(SETTLING_FULL_CHECK))
settling: $(B)/results/settling-extracted.json
$(B)/results/settling-schematic.json: $(B)/netlists/$(CELL).spice $(if $(LAID_OUT),$(B)/layout/$(CELL).gds) \
                                      $(BENCHES) $(PTS) spec/table.yaml
	rm -f $@
	$(PY) -m benches.settling $(KIT) --stage schematic --points $(POINTS) --line reduced \
	    --full-check $(SETTLING_FULL_CHECK) --build $(BUILD) || [ $$? -eq 1 ]
	test -f $@
$(B)/results/settling-extracted.json: $(B)/signoff/$(CELL)-rc.spice $(B)/results/settling-schematic.json
	rm -f $@
	$(PY) -m benches.settling $(KIT) --stage extracted --pixel $(B)/signoff/$(CELL)-rc.spice \
	    --points $(POINTS) --line reduced $(SETTLING_EXT_CHECK) --build $(BUILD) || [ $$? -eq 1 ]
	test -f $@
settling-full: $(B)/signoff/$(CELL)-rc.spice $(B)/netlists/$(CELL).spice
	$(PY) -m benches.settling $(KIT) --stage schematic --gds $(B)/layout/$(CELL).gds \
	    --points $(POINTS) --line full --full-check no --build $(BUILD)/settling-full
	$(PY) -m benches.settling $(KIT) --stage extracted --pixel $(B)/signoff/$(CELL)-rc.spice \
	    --gds $(B)/layout/$(CELL).gds --points $(POINTS) --line full --full-check no \
	    --build $(BUILD)/settling-full

# The noise budget at the CDS output (kT/C of SN and the hold caps, the followers from .noise),
# printed beside the rows and held to the temporal_noise limit until that row is built.
noise-budget: $(B)/budget/noise_budget-extracted.json
$(B)/budget/noise_budget-schematic.json: $(B)/netlists/$(CELL).spice $(BENCHES) $(PTS) spec/table.yaml
	$(PY) -m benches.noise_budget $(KIT) --stage schematic --points $(POINTS) --build $(BUILD) \
	    || [ $$? -eq 1 ]
	test -f $@
$(B)/budget/noise_budget-extracted.json: $(B)/signoff/$(CELL)-rc.spice $(B)/budget/noise_budget-schematic.json
	$(PY) -m benches.noise_budget $(KIT) --stage extracted --pixel $(B)/signoff/$(CELL)-rc.spice \
	    --points $(POINTS) --build $(BUILD) || [ $$? -eq 1 ]
	test -f $@

fill-factor: $(B)/results/fill_factor-extracted.json
$(B)/results/fill_factor-extracted.json: $(B)/signoff/$(CELL)-rc.spice signoff/fill_factor.py \
                                         signoff/shield.py signoff/gds_layers.py
	$(PY) -m signoff.fill_factor $(KIT) $(CELL) --layout $(B)/layout \
	    --rc $(B)/signoff/$(CELL)-rc.spice --build $(BUILD)

signoff: drc $(subst _,-,$(SECOND_DRC)) lvs shield

# Every binding row built, at one stage (the planted-fault tests run these in a copy).
ROWS_SCHEMATIC := $(B)/results/chain_gain-schematic.json $(B)/results/cds_swing-schematic.json \
                  $(B)/results/settling-schematic.json
ROWS_EXTRACTED := $(B)/results/chain_gain-extracted.json $(B)/results/cds_swing-extracted.json \
                  $(B)/results/settling-extracted.json
rows-schematic: $(ROWS_SCHEMATIC)
rows-extracted: $(ROWS_EXTRACTED)

# The verdict of this kit's job: table, stretch rows and the list of unmet figures (the other
# kit's items listed as not run in this job). Rows met now are recorded in spec/met.yaml; a
# recorded row of this kit that is missed fails here.
ifeq ($(LAID_OUT),yes)
VERDICT_INPUTS := $(B)/signoff/$(CELL)-drc.ok $(B)/signoff/$(CELL)-$(SECOND_DRC).ok \
                  $(B)/signoff/$(CELL)-lvs.ok $(B)/signoff/$(CELL)-shield.ok $(ROWS_EXTRACTED) \
                  $(B)/results/fill_factor-extracted.json $(B)/budget/noise_budget-extracted.json
else
VERDICT_INPUTS := $(ROWS_SCHEMATIC) $(B)/budget/noise_budget-schematic.json
endif
$(B)/verdict.txt: $(VERDICT_INPUTS) $(PTS) $(wildcard spec/*.py spec/*.yaml)
	$(PY) -m spec.unmet --build $(BUILD) --main-job --kits $(KIT) --points $(POINTS) --record \
	    --check-regressions > $@.part \
	    || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

unmet: $(B)/verdict.txt
	$(PY) -m spec.unmet --build $(BUILD) --main-job --kits $(KIT) --points $(POINTS)

# CI time is counted from .ci/run's start (RASTEL_CI_START), else from this target's start.
# Both kits' jobs run (each prints its verdict); the last verdict judges both kits together.
test:
	start=$${RASTEL_CI_START:-$$(date +%s)}; \
	for kit in $(KITS); do $(MAKE) all POINTS=ci KIT=$$kit; done; \
	tests=0; $(PY) -m pytest tests -q -p no:cacheprovider || tests=$$?; \
	$(PY) -m flow.ci_minutes --start $$start --out $(BUILD)/ci-minutes.json; \
	$(PY) -m spec.unmet --build $(BUILD) --points ci --check-regressions; \
	if [ $$tests -ne 0 ]; then echo "make test: pytest failed (exit $$tests)"; exit $$tests; fi

clean:
	rm -rf $(BUILD)
