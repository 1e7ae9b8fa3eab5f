# IGRAV build

CORNERS ?= tt
BUILD := build
IGRAV := target/release/igrav
JOBS ?= $(or $(IGRAV_JOBS),$(shell nproc))
PYTHON ?= python3
VENV := $(BUILD)/venv

.PHONY: all lib test signoff sample clean-cells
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
BENCH_SOURCES := config/igrav.toml templates/cell_bench.sp src/config.rs src/samples.rs src/main.rs \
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

# merge the cell groups under the corner header
define library_rules
$(BUILD)/lib/$(1)/header.lib: config/igrav.toml $(IGRAV)
	$(IGRAV) header --corner $(1)

$(BUILD)/lib/$(1)/igrav_lpflow_$(1).lib: $(BUILD)/lib/$(1)/header.lib $(foreach cell,$(CELLS),$(BUILD)/lib/$(1)/cells/$(cell).lib)
	cat $$^ > $$@.tmp
	echo "}" >> $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call library_rules,$(corner))))

lib: $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner)/igrav_lpflow_$(corner).lib)

$(VENV)/ready: tests/python/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/python/requirements.txt
	touch $@

test: lib $(VENV)/ready
	cargo test --release
	$(VENV)/bin/python -m pytest -v tests/python

signoff: lib
	signoff run signoff/igrav.toml

# refresh the committed Liberty sample from the build
sample: lib
	mkdir -p liberty
	$(foreach corner,$(CORNERS),cp $(BUILD)/lib/$(corner)/igrav_lpflow_$(corner).lib liberty/;)

clean-cells:
	rm -rf $(BUILD)/cells $(BUILD)/lib $(BUILD)/runs
