# IGRAV build

CORNERS ?= tt
DEVICE_CORNERS ?= tt ss ff
SIGMA_CORNERS ?= tt
BUILD := build
IGRAV := target/release/igrav
JOBS ?= $(or $(IGRAV_JOBS),$(shell nproc))
PYTHON ?= python3
VENV := $(BUILD)/venv

.PHONY: all lib devices drift baseline sigma-reference sigma-check grid-check test signoff sample clean-cells clean-devices
.DELETE_ON_ERROR:

all: lib

$(IGRAV): Cargo.toml $(wildcard Cargo.lock src/*.rs src/*/*.rs)
	cargo build --release
	@touch $@

# Read the cell list from config/igrav.toml through igrav, which checks the
# configuration. make builds the included file first and then starts again.
ifneq ($(MAKECMDGOALS),clean-cells)
include $(BUILD)/cells.mk
endif

$(BUILD)/cells.mk: config/igrav.toml | $(IGRAV)
	@mkdir -p $(@D)
	names=$$($(IGRAV) cells) && echo "CONFIGURED_CELLS :=" $$names > $@.tmp
	mv $@.tmp $@

CELLS ?= $(CONFIGURED_CELLS)

# Monte Carlo and Liberty per corner and cell. The samples depend on the
# bench's own sources and take the binary as an order-only prerequisite, so a
# change to the Liberty writer alone reruns only the Liberty step.
BENCH_SOURCES := config/igrav.toml templates/cell_bench.sp src/config.rs src/samples.rs src/main.rs src/workers.rs \
	$(wildcard src/cell/*.rs src/ngspice/*.rs src/kit/*.rs)

# A source change reruns the Monte Carlo of the cells in RERUN_CELLS only. The
# others keep the samples they have, which suits a fault copy that alters one cell.
RERUN_CELLS ?= $(CELLS)

define cell_rules
$(BUILD)/cells/$(1)/$(2)/samples.csv: $(if $(filter $(2),$(RERUN_CELLS)),$(BENCH_SOURCES)) | $(IGRAV)
	$(IGRAV) cell --corner $(1) --cell $(2) --jobs $(JOBS)

$(BUILD)/lib/$(1)/cells/$(2).lib: $(BUILD)/cells/$(1)/$(2)/samples.csv $(IGRAV)
	$(IGRAV) liberty --corner $(1) --cell $(2)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(corner),$(cell)))))

# merge the cell groups under the corner header, leaving out every cell
# that signoff/pending lists with a sigma miss or a grid miss
LEFT_OUT := $(shell sed -n 's/^project:\(sigma_check\|grid\):\([^ ]*\).*/\2/p' signoff/pending)

define library_rules
$(BUILD)/lib/$(1)/header.lib: config/igrav.toml $(IGRAV)
	$(IGRAV) header --corner $(1)

$(BUILD)/lib/$(1)/igrav_lpflow_$(1).lib: $(BUILD)/lib/$(1)/header.lib $(foreach cell,$(filter-out $(LEFT_OUT),$(CELLS)),$(BUILD)/lib/$(1)/cells/$(cell).lib) signoff/pending
	cat $$(filter %.lib,$$^) > $$@.tmp
	echo "}" >> $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call library_rules,$(corner))))

lib: $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner)/igrav_lpflow_$(corner).lib)

# Independent sigma reference per cell at its unseen points. The check reads every
# cell's own Liberty, left out of the merged library or not.
define sigma_rules
$(BUILD)/check/$(1)/$(2)/sigma_reference.csv: $(BUILD)/cells/$(1)/$(2)/samples.csv templates/sigma_reference.sp config/igrav.toml $(wildcard src/sigma/*.rs) | $(IGRAV)
	$(IGRAV) sigma-reference --corner $(1) --cell $(2) --jobs $(JOBS)
endef
$(foreach corner,$(SIGMA_CORNERS),$(foreach cell,$(CELLS),$(eval $(call sigma_rules,$(corner),$(cell)))))

sigma-reference: $(foreach corner,$(SIGMA_CORNERS),$(foreach cell,$(CELLS),\
	$(BUILD)/check/$(corner)/$(cell)/sigma_reference.csv $(BUILD)/lib/$(corner)/cells/$(cell).lib))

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

$(VENV)/ready: tests/python/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/python/requirements.txt
	touch $@

test: lib devices drift sigma-reference $(VENV)/ready
	cargo test --release
	$(VENV)/bin/python -m pytest -v tests/python

signoff: lib
	signoff run signoff/igrav.toml

# refresh the committed Liberty sample and sigma report from the build. The
# sigma check runs here with --committed, which refuses a tree with
# uncommitted changes, because the report names the commit it ran on.
sample: lib sigma-reference $(VENV)/ready
	set -e; $(foreach corner,$(SIGMA_CORNERS),$(VENV)/bin/python tests/python/sigma_check.py --corner $(corner) --committed;)
	mkdir -p liberty reports
	$(foreach corner,$(CORNERS),cp $(BUILD)/lib/$(corner)/igrav_lpflow_$(corner).lib liberty/;)
	$(foreach corner,$(SIGMA_CORNERS),cp $(BUILD)/check/$(corner)/sigma_check_$(corner).md reports/;)

clean-cells:
	rm -rf $(BUILD)/cells $(BUILD)/lib $(BUILD)/check $(BUILD)/runs

clean-devices:
	rm -rf $(BUILD)/devices $(BUILD)/runs/devices-* $(BUILD)/runs/device-check-*
