# Scaled corners

MODEL_DIR ?= build/model
SCALE_LIMITS ?= signoff/lastcorner.limits.toml
SCALE_SLEW_LAW ?= derate
SCALE_CACHE ?= build/cache
SCALE_FROM = $(BUILD)/cells/$(CALIBRATION)
SCALE_FITS = $(MODEL_DIR)/nfet_01v8.toml $(MODEL_DIR)/pfet_01v8_hvt.toml
SCALE_CORNERS := $(filter-out $(CALIBRATION),$(shell sed -n 's/^name *= *"\([^"]*\)".*/\1/p' $(SCALE_LIMITS)))
SCALE_LIBS = $(foreach corner,$(SCALE_CORNERS),$(BUILD)/lib/$(corner)/lastcorner__$(corner).lib)

# cells, corners and slew laws compared with ngspice by scale-measure
SCALE_MEASURE_CELLS ?= inv_1 buf_1
SCALE_MEASURE_CORNERS ?= tt_125C_1v60 tt_n40C_1v95
SCALE_MEASURE_LAWS ?= derate split
SCALE_REPORTS = $(foreach cell,$(SCALE_MEASURE_CELLS),$(foreach corner,$(SCALE_MEASURE_CORNERS), \
	$(foreach law,$(SCALE_MEASURE_LAWS),$(BUILD)/reports/scale/$(PREFIX)$(cell).$(corner).$(law).md)))

.PHONY: scale scale-measure

scale: $(SCALE_LIBS)

scale-measure: $(SCALE_REPORTS)

# the stages file is written with the fragment
define scale_stages_rule
$(SCALE_FROM)/$(PREFIX)$(1).stages.toml: $(SCALE_FROM)/$(PREFIX)$(1).lib
endef

define scale_cell_rule
$(BUILD)/cells/$(1)/$(PREFIX)$(2).lib: $(SCALE_FROM)/$(PREFIX)$(2).lib $(SCALE_FROM)/$(PREFIX)$(2).stages.toml \
		$(SCALE_FITS) $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D)
	$(LASTCORNER) scale --stages $(SCALE_FROM)/$(PREFIX)$(2).stages.toml --lib $(SCALE_FROM)/$(PREFIX)$(2).lib \
		--models $(MODEL_DIR) --corner $(1) --limits $(SCALE_LIMITS) --slew-law $(SCALE_SLEW_LAW) --out $$@
endef

define scale_merge_rule
$(BUILD)/lib/$(1)/lastcorner__$(1).lib: $(foreach cell,$(CHAR_CELLS),$(BUILD)/cells/$(1)/$(PREFIX)$(cell).lib)
	@mkdir -p $$(@D)
	$(LASTCORNER) merge --out $$@ $$^
endef

# Each comparison runs in a folder of its own, so that no .spiceinit of the
# checkout is read, and writes its scaled fragment there.
define scale_measure_rule
$(BUILD)/reports/scale/$(PREFIX)$(1).$(2).$(3).md: $(SCALE_FROM)/$(PREFIX)$(1).lib $(SCALE_FROM)/$(PREFIX)$(1).stages.toml \
		$(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_FITS) $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D) $(BUILD)/run/scale/$(1)
	@echo "scale-measure $(1) $(2) $(3)"
	@cd $(BUILD)/run/scale/$(1) && OMP_NUM_THREADS=1 $(abspath $(LASTCORNER)) scale \
		--stages $(abspath $(SCALE_FROM)/$(PREFIX)$(1).stages.toml) --lib $(abspath $(SCALE_FROM)/$(PREFIX)$(1).lib) \
		--models $(abspath $(MODEL_DIR)) --corner $(2) --limits $(abspath $(SCALE_LIMITS)) --slew-law $(3) \
		--out $(PREFIX)$(1).$(2).$(3).lib --measure $(abspath $(BUILD)/extract/$(PREFIX)$(1).spice) \
		--cache $(abspath $(SCALE_CACHE)) > $(abspath $(BUILD)/reports/scale/$(PREFIX)$(1).$(2).$(3).md).partial 2> measure.$(2).$(3).log \
		|| { tail -20 measure.$(2).$(3).log; exit 1; }
	@mv $$@.partial $$@
	@tail -1 $$@
endef

# one job per cell and corner, one merge per corner
$(foreach cell,$(CHAR_CELLS),$(eval $(call scale_stages_rule,$(cell))))
$(foreach corner,$(SCALE_CORNERS),$(foreach cell,$(CHAR_CELLS),$(eval $(call scale_cell_rule,$(corner),$(cell)))))
$(foreach corner,$(SCALE_CORNERS),$(eval $(call scale_merge_rule,$(corner))))
$(foreach cell,$(SCALE_MEASURE_CELLS),$(foreach corner,$(SCALE_MEASURE_CORNERS), \
	$(foreach law,$(SCALE_MEASURE_LAWS),$(eval $(call scale_measure_rule,$(cell),$(corner),$(law))))))

