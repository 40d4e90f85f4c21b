# Rescaling without characterisation

# The residual and the level-2 fragments of some cells, made again from the
# stages, switching thresholds and fit runs already built. The inputs are read
# as they are and are no prerequisites, because their rules depend on the
# binary and a rebuilt binary would characterise every cell again. The output
# goes under $(BUILD)/rescaled, so that the fragments of make scaled and the
# written libraries stay as they were.
RESCALE_CELLS ?= inv_1
RESCALE_CORNERS ?= tt_n40C_1v95
RESCALE_DIR := $(BUILD)/rescaled

# every input that one cell's rescaling reads
rescale_inputs = $(SCALE_FROM)/$(PREFIX)$(1).stages.toml $(SCALE_FROM)/$(PREFIX)$(1).lib \
	$(call threshold_files,$(1)) $(call fit_runs_files,$(1)) $(SCALE_FITS) $(SCALE_LIMITS)

define rescale_cell
	@test -n "$(PINS_$(PREFIX)$(1))" || { echo "rescale: $(1) has no input pins in $(BUILD)/pins.mk" >&2; exit 1; }
	@for file in $(call rescale_inputs,$(1)); do \
		test -f $$file || { echo "rescale: $$file is missing; build it with make VARIANT=$(VARIANT) first" >&2; exit 1; }; \
	done
	$(LASTCORNER) residual $(call residual_options,$(1)) --out $(RESCALE_DIR)/$(PREFIX)$(1).residual.toml
	$(foreach corner,$(RESCALE_CORNERS),$(call rescale_corner,$(1),$(corner)))
endef

define rescale_corner
@mkdir -p $(RESCALE_DIR)/$(2)
	$(LASTCORNER) scale $(call level2_options,$(1),$(2)) --residual $(RESCALE_DIR)/$(PREFIX)$(1).residual.toml --out $(RESCALE_DIR)/$(2)/$(PREFIX)$(1).lib

endef

.PHONY: rescale
rescale: $(LASTCORNER)
	@test -n "$(strip $(RESCALE_CELLS))" && test -n "$(strip $(RESCALE_CORNERS))" \
		|| { echo "rescale: name the cells in RESCALE_CELLS and the corners in RESCALE_CORNERS" >&2; exit 1; }
	@mkdir -p $(RESCALE_DIR)
	@echo "rescale $(RESCALE_CELLS) at $(RESCALE_CORNERS)"
	$(foreach cell,$(RESCALE_CELLS),$(call rescale_cell,$(cell)))
