# lastcorner flow

VARIANT ?= sample
BUILD := build/$(VARIANT)
CALIBRATION := tt_025C_1v80
PREFIX := sky130_fd_sc_hd__
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LEF := $(KIT)/lef/sky130_fd_sc_hd.lef
LASTCORNER := target/release/lastcorner
CARGO ?= cargo

include mk/cells.mk
CELLS := $(if $(filter full,$(VARIANT)),$(CELLS_FULL),$(CELLS_SAMPLE))

# cells whose characterisation is built so far
CHARACTERIZED := inv_1 buf_1 nand2_1 nor2_1 a21o_1 mux2_1
CHAR_CELLS := $(filter $(CHARACTERIZED),$(CELLS))

CAL_DIR := $(BUILD)/cells/$(CALIBRATION)
CAL_LIB := $(BUILD)/lib/$(CALIBRATION)/lastcorner__$(CALIBRATION).lib
export OMP_NUM_THREADS := 1

.PHONY: all binary characterize library clean-variant
.DELETE_ON_ERROR:

all: library

include mk/extract.mk
include mk/roundtrip.mk
include mk/model.mk
include mk/scale.mk

binary: $(LASTCORNER)

$(LASTCORNER): Cargo.toml $(shell find src decks -type f 2>/dev/null)
	$(CARGO) build --release --locked
	touch $@

# input pins of each cell, as make variables
$(BUILD)/pins.mk: $(LASTCORNER) mk/cells.mk
	@mkdir -p $(@D)
	$(LASTCORNER) pins --kit-lib $(KIT_LIB) $(addprefix $(PREFIX),$(CHAR_CELLS)) > $@.partial
	mv $@.partial $@

ifeq ($(filter test clean-variant binary roundtrip roundtrip-ci roundtrip-check bench-liberty model model-reports,$(MAKECMDGOALS)),)
include $(BUILD)/pins.mk
endif

# level-2 rules need the pins of each cell
include mk/level2.mk
include mk/rescale.mk

# one job per cell and related pin, each in its own run folder
define part_rule
$(CAL_DIR)/parts/$(PREFIX)$(1)/$(2).lib: $(BUILD)/extract/$(PREFIX)$(1).spice $(LASTCORNER) signoff/lastcorner.limits.toml
	@mkdir -p $(BUILD)/run/$(1)/$(2) $$(@D)
	@echo "characterize $(1) $(2)"
	@start=$$$$(date +%s); \
	cd $(BUILD)/run/$(1)/$(2) && $(CURDIR)/$(LASTCORNER) characterize --cell $(PREFIX)$(1) --pin $(2) \
		--netlist $(CURDIR)/$(BUILD)/extract/$(PREFIX)$(1).spice --kit-lib $(KIT_LIB) --lef $(KIT_LEF) \
		--limits $(CURDIR)/signoff/lastcorner.limits.toml --corner $(CALIBRATION) --cache $(CURDIR)/build/cache \
		--out $(CURDIR)/$(CAL_DIR)/parts/$(PREFIX)$(1)/$(2) > report.txt 2> characterize.log \
		|| { tail -20 characterize.log; exit 1; }; \
	sed 's/^/  $(1) $(2): /' report.txt; \
	echo "  $(1) $(2): wall $$$$(( $$$$(date +%s) - start )) s"
$(CAL_DIR)/parts/$(PREFIX)$(1)/$(2).stages.toml: $(CAL_DIR)/parts/$(PREFIX)$(1)/$(2).lib
endef

define cell_rule
$(foreach pin,$(PINS_$(PREFIX)$(1)),$(eval $(call part_rule,$(1),$(pin))))
$(CAL_DIR)/$(PREFIX)$(1).lib: $(foreach pin,$(PINS_$(PREFIX)$(1)),$(CAL_DIR)/parts/$(PREFIX)$(1)/$(pin).lib)
	$(LASTCORNER) join --cell $(PREFIX)$(1) --kit-lib $(KIT_LIB) --out $(CAL_DIR)/$(PREFIX)$(1) $$^
endef

$(foreach cell,$(CHAR_CELLS),$(eval $(call cell_rule,$(cell))))
include mk/audit.mk
include mk/gate.mk

characterize: $(foreach cell,$(CHAR_CELLS),$(CAL_DIR)/$(PREFIX)$(cell).lib)

$(CAL_LIB): $(foreach cell,$(CHAR_CELLS),$(CAL_DIR)/$(PREFIX)$(cell).lib)
	@mkdir -p $(@D)
	$(LASTCORNER) merge --out $@ $^

library: $(CAL_LIB)

# small Liberty sample for the documents, copied from the sample build
SAMPLE_DOC := doc/samples/lastcorner__$(CALIBRATION)__inv_1_buf_1.lib
.PHONY: samples
samples: $(CAL_DIR)/$(PREFIX)inv_1.lib $(CAL_DIR)/$(PREFIX)buf_1.lib
	@mkdir -p $(dir $(SAMPLE_DOC))
	$(LASTCORNER) merge --out $(SAMPLE_DOC) $^

clean-variant:
	rm -rf $(BUILD)

# the project's tests
.PHONY: test
test:
	$(CARGO) test --release --locked
	bash tests/extract_check.sh
	bash tests/ci_jobs.sh
