# Worst-corner finder

# Range of lastcorner worst. CI gives a coarser one, see .ci/run.
WORST_VDD ?= 1.60:1.95
WORST_STEP_VDD ?= 0.05
WORST_TEMP ?= -40:125
WORST_STEP_TEMP ?= 5
WORST_CELLS ?= $(SCALE_LEVEL2_CELLS)
WORST_DIR := $(BUILD)/worst
WORST_RANGE = --vdd $(WORST_VDD) --step-vdd $(WORST_STEP_VDD) --temp=$(WORST_TEMP) --step-temp $(WORST_STEP_TEMP)
worst_threshold_files = $(foreach pin,$(PINS_$(PREFIX)$(1)),$(WORST_DIR)/threshold/$(PREFIX)$(1).$(pin).toml)

.PHONY: worst worst-thresholds worst-range

# The grid's threshold arguments, replaced only when the range changes, so that
# the sweeps are run again only then
worst-range:
$(WORST_DIR)/grid.args: $(LASTCORNER) worst-range
	@mkdir -p $(@D)
	@$(LASTCORNER) worst-grid $(WORST_RANGE) > $@.partial
	@if cmp -s $@.partial $@; then rm $@.partial; else mv $@.partial $@; fi

worst-thresholds: $(foreach cell,$(WORST_CELLS),$(call worst_threshold_files,$(cell)))

# DC sweeps of one cell and related pin at every point of the range
define worst_threshold_rule
$(WORST_DIR)/threshold/$(PREFIX)$(1).$(2).toml: $(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_LIMITS) $(LASTCORNER) $(WORST_DIR)/grid.args
	@mkdir -p $$(@D) $(BUILD)/run/worst/$(1)/$(2)
	@echo "worst-threshold $(1) $(2): $$$$(wc -l < $(WORST_DIR)/grid.args) points"
	@start=$$$$(date +%s); \
	cd $(BUILD)/run/worst/$(1)/$(2) && OMP_NUM_THREADS=1 $(abspath $(LASTCORNER)) threshold \
		--cell $(PREFIX)$(1) --pin $(2) --netlist $(abspath $(BUILD)/extract/$(PREFIX)$(1).spice) \
		--kit-lib $(KIT_LIB) --limits $(abspath $(SCALE_LIMITS)) $$$$(cat $(abspath $(WORST_DIR)/grid.args)) \
		--cache $(abspath $(SCALE_CACHE)) --out $(abspath $$@) > report.txt 2> threshold.log \
		|| { tail -20 threshold.log; exit 1; }; \
	echo "  $$$$(tail -1 report.txt), wall $$$$(( $$$$(date +%s) - start )) s"
endef

# Text, TOML and summary of one cell
define worst_rule
$(WORST_DIR)/$(PREFIX)$(1).txt: $(SCALE_FROM)/$(PREFIX)$(1).stages.toml $(SCALE_FROM)/$(PREFIX)$(1).lib \
		$(SCALE_FROM)/$(PREFIX)$(1).residual.toml $(call worst_threshold_files,$(1)) $(MODEL_DIR)/fit.stamp \
		$(SCALE_LIMITS) $(SCALE_PENDING) $(LASTCORNER)
	@$(LASTCORNER) worst --stages $(SCALE_FROM)/$(PREFIX)$(1).stages.toml --lib $(SCALE_FROM)/$(PREFIX)$(1).lib \
		--models $(MODEL_DIR) --limits $(SCALE_LIMITS) $(addprefix --thresholds ,$(call worst_threshold_files,$(1))) \
		--residual $(SCALE_FROM)/$(PREFIX)$(1).residual.toml --pending $(SCALE_PENDING) $(WORST_RANGE) \
		--out $$@ --toml $(WORST_DIR)/$(PREFIX)$(1).toml --summary $(WORST_DIR)/$(PREFIX)$(1).summary.md
endef

$(foreach cell,$(WORST_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)),$(eval $(call worst_threshold_rule,$(cell),$(pin)))))
$(foreach cell,$(WORST_CELLS),$(eval $(call worst_rule,$(cell))))

# One table of every cell, the header once, then the tables that are hot-worst and
# cold-worst at different points. It waits for the text reports, because the
# summary of each cell is written by the same recipe.
WORST_SUMMARIES = $(foreach cell,$(WORST_CELLS),$(WORST_DIR)/$(PREFIX)$(cell).summary.md)
$(WORST_DIR)/summary.md: $(foreach cell,$(WORST_CELLS),$(WORST_DIR)/$(PREFIX)$(cell).txt)
	@{ echo "Worst temperatures by level 2 over $(WORST_RANGE)"; echo; \
		awk 'NR == FNR && FNR <= 2 { print; next } FNR <= 2 { next } /^\|/ { print; next } /./ { both[n++] = $$0 } \
			END { if (n) print ""; for (i = 0; i < n; i++) print both[i] }' $(WORST_SUMMARIES); } > $@.partial
	@mv $@.partial $@

worst: $(WORST_DIR)/summary.md
	@cat $<
