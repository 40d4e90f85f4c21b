# Scaled corners

MODEL_DIR ?= build/model
SCALE_LIMITS ?= signoff/lastcorner.limits.toml
SCALE_CACHE ?= build/cache
SCALE_FROM = $(BUILD)/cells/$(CALIBRATION)
SCALE_FITS = $(MODEL_DIR)/nfet_01v8.toml $(MODEL_DIR)/pfet_01v8_hvt.toml
SCALE_CORNERS := $(filter-out $(CALIBRATION),$(shell sed -n 's/^name *= *"\([^"]*\)".*/\1/p' $(SCALE_LIMITS)))
SCALE_LIBS = $(foreach corner,$(SCALE_CORNERS),$(BUILD)/lib/$(corner)/lastcorner__$(corner).lib)

# verdicts of make scale-audit, the pending list and the sign-off configuration of the variant
SCALE_AUDIT_VERDICTS ?= reports/verdicts/$(VARIANT).toml
SCALE_PENDING ?= signoff/pending
SCALE_SIGNOFF ?= $(if $(filter full,$(VARIANT)),signoff/lastcorner.toml,signoff/lastcorner-$(VARIANT).toml)
scaled_fragments = $(foreach cell,$(CHAR_CELLS),$(BUILD)/scaled/level2/$(1)/$(PREFIX)$(cell).lib)

# cells, corners and slew laws compared with ngspice by scale-measure
SCALE_MEASURE_CELLS ?= inv_1 buf_1
SCALE_MEASURE_CORNERS ?= tt_125C_1v60 tt_n40C_1v95
SCALE_MEASURE_LAWS ?= derate split
SCALE_REPORTS = $(foreach cell,$(SCALE_MEASURE_CELLS),$(foreach corner,$(SCALE_MEASURE_CORNERS), \
	$(foreach law,$(SCALE_MEASURE_LAWS),$(BUILD)/reports/scale/$(PREFIX)$(cell).$(corner).$(law).md)))

.PHONY: scale scale-check scale-measure

scale: $(SCALE_LIBS)

# Write every corner (each written arc against the hash of its verdict, on the
# verdict's grid) and
# compare the arc rows of the pending list with the verdicts.
scale-check: $(SCALE_LIBS) $(LASTCORNER)
	$(LASTCORNER) check-pending --verdicts $(SCALE_AUDIT_VERDICTS) --pending $(SCALE_PENDING) \
		--limits $(SCALE_LIMITS) --calibration $(CALIBRATION) $(addprefix --cell=$(PREFIX),$(CHAR_CELLS)) \
		--faults $(SCALE_SIGNOFF)

scale-measure: $(SCALE_REPORTS)

# the stages file is written with the fragment
define scale_stages_rule
$(SCALE_FROM)/$(PREFIX)$(1).stages.toml: $(SCALE_FROM)/$(PREFIX)$(1).lib
endef

# The library of a target corner holds the arcs whose level-2 verdict passed
define scale_write_rule
$(BUILD)/lib/$(1)/lastcorner__$(1).lib: $(call scaled_fragments,$(1)) $(SCALE_AUDIT_VERDICTS) $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D)
	@echo "write-corner $(1)"
	@$(LASTCORNER) write-corner --corner $(1) --limits $(SCALE_LIMITS) --verdicts $(SCALE_AUDIT_VERDICTS) \
		--out $$@ $(call scaled_fragments,$(1))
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

# one library per corner, from the level-2 fragments of mk/level2.mk
$(foreach cell,$(CHAR_CELLS),$(eval $(call scale_stages_rule,$(cell))))
$(foreach corner,$(SCALE_CORNERS),$(eval $(call scale_write_rule,$(corner))))
$(foreach cell,$(SCALE_MEASURE_CELLS),$(foreach corner,$(SCALE_MEASURE_CORNERS), \
	$(foreach law,$(SCALE_MEASURE_LAWS),$(eval $(call scale_measure_rule,$(cell),$(corner),$(law))))))

