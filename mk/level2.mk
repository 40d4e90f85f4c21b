# Level-2 scaling

# The switching threshold of every stage at every corner that level 2
# reads (the calibration, target, fit and audit corners), one DC sweep file for
# each cell and related pin
SCALE_LEVEL2_CELLS ?= $(CHAR_CELLS)
SCALE_FIT_CORNERS := $(foreach vdd,1v55 1v70 2v00,$(foreach temp,n45 060 130,tt_$(temp)C_$(vdd)))
SCALE_OFFSET_CORNERS := tt_000C_1v65 tt_110C_1v85
THRESHOLD_DIR := $(BUILD)/threshold
THRESHOLD_CORNERS := $(SCALE_CORNERS) $(SCALE_FIT_CORNERS) $(SCALE_OFFSET_CORNERS)
threshold_files = $(foreach pin,$(PINS_$(PREFIX)$(1)),$(THRESHOLD_DIR)/$(PREFIX)$(1).$(pin).toml)

.PHONY: thresholds
thresholds: $(foreach cell,$(SCALE_LEVEL2_CELLS),$(call threshold_files,$(cell)))

define threshold_rule
$(THRESHOLD_DIR)/$(PREFIX)$(1).$(2).toml: $(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D) $(BUILD)/run/threshold/$(1)/$(2)
	@echo "threshold $(1) $(2)"
	@cd $(BUILD)/run/threshold/$(1)/$(2) && OMP_NUM_THREADS=1 $(abspath $(LASTCORNER)) threshold \
		--cell $(PREFIX)$(1) --pin $(2) --netlist $(abspath $(BUILD)/extract/$(PREFIX)$(1).spice) \
		--kit-lib $(KIT_LIB) --limits $(abspath $(SCALE_LIMITS)) $(addprefix --corner ,$(THRESHOLD_CORNERS)) \
		--cache $(abspath $(SCALE_CACHE)) --out $(abspath $$@) > report.txt 2> threshold.log \
		|| { tail -20 threshold.log; exit 1; }
	@tail -1 $(BUILD)/run/threshold/$(1)/$(2)/report.txt
endef

$(foreach cell,$(SCALE_LEVEL2_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)),$(eval $(call threshold_rule,$(cell),$(pin)))))

# The residual of each cell, fitted on its fit runs and written beside its stages.
# A fit that misses its own points is kept and marked, and its cell's level-2
# fragments say so, because the audit decides what is written.
fit_runs_files = $(foreach pin,$(PINS_$(PREFIX)$(1)),$(BUILD)/fitruns/$(PREFIX)$(1).$(pin).fitruns.toml)

# options of the residual fit and of level-2 scaling of a cell, shared with make rescale
residual_options = --stages $(SCALE_FROM)/$(PREFIX)$(1).stages.toml --lib $(SCALE_FROM)/$(PREFIX)$(1).lib \
	--models $(MODEL_DIR) --limits $(SCALE_LIMITS) $(addprefix --thresholds ,$(call threshold_files,$(1))) \
	$(addprefix --runs ,$(call fit_runs_files,$(1))) --cubic --keep-misses
level2_options = --level 2 --stages $(SCALE_FROM)/$(PREFIX)$(1).stages.toml --lib $(SCALE_FROM)/$(PREFIX)$(1).lib \
	--models $(MODEL_DIR) --corner $(2) --limits $(SCALE_LIMITS) $(addprefix --thresholds ,$(call threshold_files,$(1)))

define residual_rule
$(SCALE_FROM)/$(PREFIX)$(1).residual.toml: $(SCALE_FROM)/$(PREFIX)$(1).stages.toml $(SCALE_FROM)/$(PREFIX)$(1).lib \
		$(call threshold_files,$(1)) $(call fit_runs_files,$(1)) $(MODEL_DIR)/fit.stamp $(SCALE_LIMITS) $(LASTCORNER)
	@echo "residual $(1)"
	@$(LASTCORNER) residual $(call residual_options,$(1)) --out $$@
endef

# Scaled fragments of both levels at every target and audit corner. Level 2
# reads the stack fits of make model, so it waits for the whole fit.
define scaled_rule
$(BUILD)/scaled/level1/$(2)/$(PREFIX)$(1).lib: $(SCALE_FROM)/$(PREFIX)$(1).lib $(SCALE_FROM)/$(PREFIX)$(1).stages.toml \
		$(SCALE_FITS) $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D)
	@$(LASTCORNER) scale --level 1 --stages $(SCALE_FROM)/$(PREFIX)$(1).stages.toml --lib $(SCALE_FROM)/$(PREFIX)$(1).lib \
		--models $(MODEL_DIR) --corner $(2) --limits $(SCALE_LIMITS) --out $$@ > /dev/null
$(BUILD)/scaled/level2/$(2)/$(PREFIX)$(1).lib: $(SCALE_FROM)/$(PREFIX)$(1).lib $(SCALE_FROM)/$(PREFIX)$(1).stages.toml \
		$(SCALE_FROM)/$(PREFIX)$(1).residual.toml $(call threshold_files,$(1)) $(MODEL_DIR)/fit.stamp \
		$(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D)
	@$(LASTCORNER) scale $(call level2_options,$(1),$(2)) --residual $(SCALE_FROM)/$(PREFIX)$(1).residual.toml \
		--out $$@ > $$@.report
endef

SCALED_CORNERS := $(SCALE_CORNERS) $(SCALE_OFFSET_CORNERS)
.PHONY: scaled residuals
residuals: $(foreach cell,$(SCALE_LEVEL2_CELLS),$(SCALE_FROM)/$(PREFIX)$(cell).residual.toml)
scaled: $(foreach level,1 2,$(foreach corner,$(SCALED_CORNERS),$(foreach cell,$(SCALE_LEVEL2_CELLS), \
	$(BUILD)/scaled/level$(level)/$(corner)/$(PREFIX)$(cell).lib)))

$(foreach cell,$(SCALE_LEVEL2_CELLS),$(eval $(call residual_rule,$(cell))))
$(foreach cell,$(SCALE_LEVEL2_CELLS),$(foreach corner,$(SCALED_CORNERS),$(eval $(call scaled_rule,$(cell),$(corner)))))
