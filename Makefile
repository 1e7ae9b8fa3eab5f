# IGRAV build

DEVICE_CORNERS ?= tt ss ff
SIGMA_CORNERS ?= $(CORNERS)
BUILD := build
IGRAV := target/release/igrav
JOBS ?= $(or $(IGRAV_JOBS),$(shell nproc))
PYTHON ?= python3
VENV := $(BUILD)/venv

.PHONY: all lib devices drift baseline cell-baseline candidates report report-gates report-cases sigma-reference sigma-check grid-check test signoff sample refresh clean-cells clean-devices
.DELETE_ON_ERROR:
.DEFAULT_GOAL := lib

$(IGRAV): Cargo.toml $(wildcard Cargo.lock src/*.rs src/*/*.rs)
	cargo build --release
	@touch $@

# Read the cell lists, the library corners and the source lists from igrav, which
# checks the configuration and keeps the one copy of each. make builds the
# included file first and then starts again.
ifneq ($(MAKECMDGOALS),clean-cells)
include $(BUILD)/cells.mk
endif

$(BUILD)/cells.mk: config/igrav.toml $(IGRAV)
	@mkdir -p $(@D)
	$(IGRAV) cells --makefile > $@.tmp
	mv $@.tmp $@

CELLS ?= $(CONFIGURED_CELLS)
CORNERS ?= $(LIBRARY_CORNERS)

# make test characterises the fixed list of library.fresh_cells afresh and runs the
# reference of library.fresh_references again; every other cell file and reference
# is the committed one. make all sets SCOPE=all and builds every one afresh.
# The Python checks that read samples take their cells from IGRAV_SCOPE in the same way.
ifeq ($(SCOPE),all)
fresh_cells = $(CELLS)
fresh_references = $(CELLS)
export IGRAV_SCOPE := all
else
fresh_cells = $(filter $(CELLS),$(FRESH_CELLS_$(1)))
fresh_references = $(filter $(CELLS),$(FRESH_REFERENCES_$(1)))
export IGRAV_SCOPE := fresh
endif

# A source change reruns the Monte Carlo and rewrites the Liberty of the cells in
# RERUN_CELLS only. The others keep what they have, which suits a fault copy that
# alters one cell. The cells in NOMINAL_ONLY are run without their Monte Carlo and
# written with nominal tables alone, for a fault copy whose check reads nothing else.
RERUN_CELLS ?= $(CELLS)
NOMINAL_ONLY ?=
nominal_option = $(if $(filter $(1),$(NOMINAL_ONLY)),--nominal-only)

define cell_rules
$(BUILD)/cells/$(1)/$(2)/samples.csv: $(if $(filter $(2),$(RERUN_CELLS)),$(BENCH_SOURCES)) | $(IGRAV)
	$(IGRAV) cell --corner $(1) --cell $(2) --jobs $(JOBS) $(call nominal_option,$(2))

$(BUILD)/lib/$(1)/cells/$(2).lib: $(BUILD)/cells/$(1)/$(2)/samples.csv $(if $(filter $(2),$(RERUN_CELLS)),$(IGRAV)) | $(IGRAV)
	$(IGRAV) liberty --corner $(1) --cell $(2) $(call nominal_option,$(2))
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(call fresh_cells,$(corner)),$(eval $(call cell_rules,$(corner),$(cell)))))

# the cell file that a corner's library takes: the fresh one or the committed one
cell_file = $(if $(filter $(2),$(call fresh_cells,$(1))),$(BUILD)/lib/$(1)/cells/$(2).lib,liberty/$(1)/$(2).lib)

# merge the cell groups under the corner header, leaving out every cell
# that signoff/pending lists with a sigma miss or a grid miss at that corner
left_out = $(shell sed -n 's/^project:\(sigma_check\|grid\):$(1)\/\([^ ]*\).*/\2/p' signoff/pending)

define library_rules
$(BUILD)/lib/$(1)/header.lib: config/igrav.toml $(IGRAV)
	$(IGRAV) header --corner $(1)

$(BUILD)/lib/$(1)/igrav_lpflow_$(1).lib: $(BUILD)/lib/$(1)/header.lib $(foreach cell,$(filter-out $(call left_out,$(1)),$(CELLS)),$(call cell_file,$(1),$(cell))) signoff/pending
	cat $$(filter %.lib,$$^) > $$@.tmp
	echo "}" >> $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call library_rules,$(corner))))

# Write the file of every fresh cell, also of one that a pending row leaves out,
# because the sigma and grid checks read it to decide whether the row still stands
lib: $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner)/igrav_lpflow_$(corner).lib \
	$(foreach cell,$(call fresh_cells,$(corner)),$(BUILD)/lib/$(corner)/cells/$(cell).lib))

# Independent sigma reference at the unseen points, and its figures per point. The
# check reads the committed figures, which the rebuilt ones must equal.
define sigma_rules
$(BUILD)/check/$(1)/$(2)/sigma_reference.csv: $(BUILD)/cells/$(1)/$(2)/samples.csv $(REFERENCE_SOURCES) config/igrav.toml | $(IGRAV)
	$(IGRAV) sigma-reference --corner $(1) --cell $(2) --jobs $(JOBS)

$(BUILD)/check/$(1)/$(2)/reference_points.csv: $(BUILD)/check/$(1)/$(2)/sigma_reference.csv $(VENV)/ready
	$(VENV)/bin/python tests/python/reference_points.py --corner $(1) --cell $(2)
endef
$(foreach corner,$(SIGMA_CORNERS),$(foreach cell,$(call fresh_references,$(corner)),$(eval $(call sigma_rules,$(corner),$(cell)))))

sigma-reference: $(foreach corner,$(SIGMA_CORNERS),$(foreach cell,$(call fresh_references,$(corner)),\
	$(BUILD)/check/$(corner)/$(cell)/reference_points.csv))

sigma-check: lib sigma-reference $(VENV)/ready
	set -e; $(foreach corner,$(SIGMA_CORNERS),$(VENV)/bin/python tests/python/sigma_check.py --corner $(corner);)

grid-check: lib $(VENV)/ready
	set -e; $(foreach corner,$(CORNERS),$(VENV)/bin/python tests/python/grid_check.py --corner $(corner);)

# Device metrics of seed set A per corner, then the batch-mode .measure check.
# The check leaves check.csv for reading either way; the stamp marks a pass.
DEVICE_SOURCES := config/igrav.toml templates/device_bench.sp src/config.rs src/main.rs src/workers.rs \
	src/cell/deck.rs $(filter-out src/device/check.rs,$(wildcard src/device/*.rs)) $(wildcard src/ngspice/*.rs src/kit/*.rs)

define device_rules
$(BUILD)/devices/$(1)/A/samples.csv: $(DEVICE_SOURCES) | $(IGRAV)
	$(IGRAV) devices --corner $(1) --set A --jobs $(JOBS)

$(BUILD)/devices/$(1)/check.passed: $(BUILD)/devices/$(1)/A/samples.csv templates/device_measure.sp src/device/check.rs | $(IGRAV)
	rm -f $$@
	$(IGRAV) device-check --corner $(1) --set A
	touch $$@
endef
$(foreach corner,$(DEVICE_CORNERS),$(eval $(call device_rules,$(corner))))

devices: $(foreach corner,$(DEVICE_CORNERS),$(BUILD)/devices/$(corner)/check.passed)

# Seed set B of tt for the drift threshold, set C on other seeds, the fresh
# sets of the false-drift score, and tt set A with a tightened reltol
define seed_set_rules
$(BUILD)/devices/tt/$(1)/samples.csv: $(DEVICE_SOURCES) | $(IGRAV)
	$(IGRAV) devices --corner tt --set $(1) --jobs $(JOBS)
endef
$(foreach set,B C fresh,$(eval $(call seed_set_rules,$(set))))

$(BUILD)/devices/tt/reltol_1e-4/samples.csv: $(DEVICE_SOURCES) | $(IGRAV)
	$(IGRAV) devices --corner tt --set A --option reltol=1e-4 --name reltol_1e-4 --jobs $(JOBS)

# tt set A on a copy of the model library with vth0 of nshort_model.48 raised
# by 3 mV, made here and never committed
REVISION := nshort48_vth0_plus3mV
$(BUILD)/revisions/$(REVISION)/revision.json: | $(IGRAV)
	$(IGRAV) model-revision --corner tt --model nshort_model.48 --parameter vth0 --add 0.003 --out $(BUILD)/revisions/$(REVISION)

$(BUILD)/devices/tt/$(REVISION)/samples.csv: $(BUILD)/revisions/$(REVISION)/revision.json $(DEVICE_SOURCES) | $(IGRAV)
	$(IGRAV) devices --corner tt --set A --model-library $(BUILD)/revisions/$(REVISION)/libs.tech/combined/sky130.lib.spice --name $(REVISION) --jobs $(JOBS)

# Refresh the committed tt baseline from sets A and B; run by hand after a
# change that is meant to move the device metrics
baseline: $(BUILD)/devices/tt/A/samples.csv $(BUILD)/devices/tt/B/samples.csv | $(IGRAV)
	$(IGRAV) baseline --corner tt

# Drift gates against the committed baseline: case, candidate folder and what
# is expected (steady, drift, or drift on exactly the sizes of a model card).
# A size that disagrees fails the build unless signoff/pending lists it as a
# miss of that case.
DRIFT_CASES := tt_rerun:tt/A:steady tt_reltol_1e-4:tt/reltol_1e-4:steady tt_set_c:tt/C:steady \
	nshort48_vth0_plus3mV:tt/$(REVISION):bin=nshort_model.48 ss:ss/A:drift ff:ff/A:drift
drift_name = $(word 1,$(subst :, ,$(1)))
drift_folder = $(word 2,$(subst :, ,$(1)))
drift_expect = $(word 3,$(subst :, ,$(1)))
drift_option = $(if $(filter bin=%,$(1)),--expect-bin $(patsubst bin=%,%,$(1)),--expect $(1))

define drift_rules
$(BUILD)/drift/$(call drift_name,$(1)).json: baselines/tt.json $(BUILD)/devices/$(call drift_folder,$(1))/samples.csv signoff/pending $(IGRAV)
	$(IGRAV) drift baselines/tt.json $(BUILD)/devices/$(call drift_folder,$(1))/samples.csv \
		--case $(call drift_name,$(1)) $(call drift_option,$(call drift_expect,$(1))) --misses signoff/pending --json $$@
endef
$(foreach case,$(DRIFT_CASES),$(eval $(call drift_rules,$(case))))
DRIFT_RESULTS := $(foreach case,$(DRIFT_CASES),$(BUILD)/drift/$(call drift_name,$(case)).json)

# False drifts over the fresh sets, a score and never a gate
$(BUILD)/drift/fresh.json: baselines/tt.json $(BUILD)/devices/tt/fresh/samples.csv $(IGRAV)
	$(IGRAV) drift baselines/tt.json $(BUILD)/devices/tt/fresh/samples.csv --fresh-sets --case fresh --json $@

reports/drift.md: $(DRIFT_RESULTS) $(BUILD)/drift/fresh.json $(IGRAV)
	$(IGRAV) drift-report --out $@ --fresh $(BUILD)/drift/fresh.json $(DRIFT_RESULTS)

drift: reports/drift.md

# Cell baseline: the first arc of every cell at the corners of its tt grid, run
# by hand after a change that is meant to move the cell figures
PDK_ROOT ?= /opt/pdk
cell-baseline: $(foreach cell,$(CELLS),$(BUILD)/cells/tt/$(cell)/samples.csv) | $(IGRAV)
	$(IGRAV) cell-baseline --corner tt --jobs $(JOBS)

# Cell candidates at the baseline's points, each with its change. The reltol candidate leaves out the
# latch, whose runs took about 30% of its time, to keep CI within its budget.
comma := ,
space := $() $()
CELL_CASES := tt_rerun reltol_1e-4 gear ngspice_models $(REVISION) mismatch_1.3
cell_change_tt_rerun :=
cell_change_reltol_1e-4 := --option reltol=1e-4 --cells $(subst $(space),$(comma),$(filter-out sky130_fd_sc_hd__lpflow_inputisolatch_1,$(CELLS)))
cell_change_gear := --option method=gear
cell_change_ngspice_models := --model-library $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice
cell_change_$(REVISION) := --model-library $(BUILD)/revisions/$(REVISION)/libs.tech/combined/sky130.lib.spice
cell_change_mismatch_1.3 := --param mismatch_factor=1.3 --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1

define candidate_rules
$(BUILD)/candidates/$(1)/run.json: baselines/cells_tt/run.json $(REFERENCE_SOURCES) $(CANDIDATE_SOURCES) $(if $(filter $(1),$(REVISION)),$(BUILD)/revisions/$(REVISION)/revision.json) | $(IGRAV)
	$(IGRAV) candidate --corner tt --name $(1) --baseline baselines/cells_tt $(cell_change_$(1)) --jobs $(JOBS)
endef
$(foreach case,$(CELL_CASES),$(eval $(call candidate_rules,$(case))))

candidates: $(foreach case,$(CELL_CASES),$(BUILD)/candidates/$(case)/run.json)

# tt set A under the gear method, reported by the regression report and never a gate
$(BUILD)/devices/tt/gear/samples.csv: $(DEVICE_SOURCES) | $(IGRAV)
	$(IGRAV) devices --corner tt --set A --option method=gear --name gear --jobs $(JOBS)

$(BUILD)/drift/tt_gear.json: baselines/tt.json $(BUILD)/devices/tt/gear/samples.csv $(IGRAV)
	$(IGRAV) drift baselines/tt.json $(BUILD)/devices/tt/gear/samples.csv --case tt_gear --json $@

# Regression report cases as NAME:KIND:EXPECT:FILE[:FILE][:estimate=VOLTS | :pending=PATH]. CI runs the gated
# cases into build/report; make report runs them all into the committed reports/regression.md.
cell_case = cells_$(1):cells:$(2):$(CELL_BASELINE):$(BUILD)/candidates/$(1)
corner_case = tt_$(1):corner:flagged:$(BUILD)/lib/tt/igrav_lpflow_tt.lib:$(BUILD)/lib/$(1)/igrav_lpflow_$(1).lib:pending=signoff/pending
CELL_BASELINE := baselines/cells_tt
REPORT_GATES := tt_reltol_1e-4:devices:steady:$(BUILD)/drift/tt_reltol_1e-4.json \
	$(REVISION):devices:bin=nshort_model.48:$(BUILD)/drift/$(REVISION).json \
	ss:devices:flagged:$(BUILD)/drift/ss.json ff:devices:flagged:$(BUILD)/drift/ff.json \
	$(call corner_case,ss) $(call corner_case,ff) \
	$(call cell_case,reltol_1e-4,steady) $(call cell_case,mismatch_1.3,sigma-flagged)
REPORT_CASES := $(REPORT_GATES) tt_gear:devices:reported:$(BUILD)/drift/tt_gear.json \
	$(call cell_case,tt_rerun,steady) $(call cell_case,gear,reported) $(call cell_case,ngspice_models,reported) \
	$(call cell_case,$(REVISION),reported):estimate=0.003

# the files that a case list reads: every field after the third, less an estimate and a pending list
report_inputs = $(sort $(foreach case,$(1),$(filter-out estimate=% pending=%,$(wordlist 4,9,$(subst :, ,$(case))))))
report_files = $(patsubst $(BUILD)/candidates/%,$(BUILD)/candidates/%/run.json,$(filter-out $(CELL_BASELINE),$(call report_inputs,$(1))))

$(BUILD)/report/regression.md: $(call report_files,$(REPORT_GATES)) signoff/pending $(IGRAV)
	@mkdir -p $(@D)
	$(IGRAV) report --out $@ --figures $(BUILD)/report/regression --run "make report-gates" $(addprefix --case ,$(REPORT_GATES))

report-gates: $(BUILD)/report/regression.md

# the case list of the committed report, one a line, for its staleness test
report-cases:
	@printf '%s\n' $(REPORT_CASES)

# The committed report names the commit it ran on, so commit the sources first
report: $(call report_files,$(REPORT_CASES)) signoff/pending $(IGRAV)
	@git diff --quiet HEAD -- src Makefile config baselines liberty signoff/pending || { echo "commit the sources before make report" >&2; exit 1; }
	$(IGRAV) report --out reports/regression.md --figures reports/regression \
		--run "make report at commit $$(git rev-parse --short HEAD)" $(addprefix --case ,$(REPORT_CASES))

$(VENV)/ready: tests/python/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/python/requirements.txt
	touch $@

test: lib devices drift sigma-reference report-gates $(VENV)/ready
	cargo test --release
	$(VENV)/bin/python -m pytest -v tests/python

signoff: lib
	signoff run signoff/igrav.toml

# Characterise every cell and run every reference afresh at every library corner,
# refresh the committed cell files, reference figures and cell baseline from the build, and run
# the checks that read samples or simulate a cell on every cell, which make test
# runs on the fresh cells alone
SCOPE_TESTS := test_liberty_handcheck.py test_cell_logic.py test_hand_capacitance.py test_hand_leakage.py test_hand_latch.py

all: $(VENV)/ready
	$(MAKE) SCOPE=all lib sigma-reference
	$(MAKE) SCOPE=all refresh
	$(MAKE) SCOPE=all cell-baseline
	$(MAKE) SCOPE=all sigma-check grid-check
	IGRAV_SCOPE=all $(VENV)/bin/python -m pytest -v $(addprefix tests/python/,$(SCOPE_TESTS))

refresh:
	set -e; $(foreach corner,$(CORNERS),mkdir -p liberty/$(corner) references/$(corner); \
		$(foreach cell,$(call fresh_cells,$(corner)),cp $(BUILD)/lib/$(corner)/cells/$(cell).lib liberty/$(corner)/;) \
		$(foreach cell,$(call fresh_references,$(corner)),cp $(BUILD)/check/$(corner)/$(cell)/reference_points.csv references/$(corner)/$(cell).csv;))

# Refresh the committed sigma check reports over every cell. They run here with
# --committed, which refuses a tree with uncommitted changes, because a report names
# the commit it ran on, so commit the files of make all first.
sample: $(VENV)/ready
	$(MAKE) SCOPE=all lib sigma-reference
	set -e; $(foreach corner,$(SIGMA_CORNERS),IGRAV_SCOPE=all $(VENV)/bin/python tests/python/sigma_check.py --corner $(corner) --committed;)
	mkdir -p reports
	$(foreach corner,$(SIGMA_CORNERS),cp $(BUILD)/check/$(corner)/sigma_check_$(corner).md reports/;)

clean-cells:
	rm -rf $(BUILD)/cells $(BUILD)/lib $(BUILD)/check $(BUILD)/runs

clean-devices:
	rm -rf $(BUILD)/devices $(BUILD)/runs/devices-* $(BUILD)/runs/device-check-*
