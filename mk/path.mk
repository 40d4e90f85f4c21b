# Timed path

# The ten-cell chain in OpenSTA on the whole level-2 output of each corner (the
# calibration library at tt_025C_1v80) and in ngspice on the extracted netlists,
# at -40, 25 and 125 C and each target supply
PATH_CORNERS ?= $(foreach vdd,1v60 1v80 1v95,$(foreach temp,n40 025 125,tt_$(temp)C_$(vdd)))
PATH_DIR := $(BUILD)/path
PATH_NETLIST := tests/cases/path/chain.v
PATH_CELLS := inv_1 nand2_1 nor2_1 a21o_1 buf_1 mux2_1
path_library = $(if $(filter $(CALIBRATION),$(1)),$(CAL_LIB),$(PATH_DIR)/$(1)/lastcorner_path__$(1).lib)
path_fragments = $(foreach cell,$(PATH_CELLS),$(BUILD)/scaled/level2/$(1)/$(PREFIX)$(cell).lib)

.PHONY: path

# every arc of the scaler's output, never merged into the written libraries
define path_library_rule
$(PATH_DIR)/$(1)/lastcorner_path__$(1).lib: $(call path_fragments,$(1)) $(SCALE_AUDIT_VERDICTS) $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D)
	@$(LASTCORNER) path library --corner $(1) --limits $(SCALE_LIMITS) --verdicts $(SCALE_AUDIT_VERDICTS) \
		--out $$@ $(call path_fragments,$(1)) > $$@.report
endef
$(foreach corner,$(filter-out $(CALIBRATION),$(PATH_CORNERS)),$(eval $(call path_library_rule,$(corner))))

# one ngspice job for every corner, since the device models load once
$(PATH_DIR)/ngspice.toml: $(foreach cell,$(PATH_CELLS),$(BUILD)/extract/$(PREFIX)$(cell).spice) decks/path.sp $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $(@D) $(BUILD)/run/path
	@echo "path ngspice at $(PATH_CORNERS)"
	@cd $(BUILD)/run/path && OMP_NUM_THREADS=1 $(abspath $(LASTCORNER)) path spice --netlists $(abspath $(BUILD)/extract) \
		--kit-lib $(KIT_LIB) --limits $(abspath $(SCALE_LIMITS)) $(addprefix --corner ,$(PATH_CORNERS)) \
		--cache $(abspath $(SCALE_CACHE)) --out $(abspath $@) 2> spice.log || { tail -20 spice.log; exit 1; }

$(PATH_DIR)/opensta.toml: $(foreach corner,$(PATH_CORNERS),$(call path_library,$(corner))) $(PATH_NETLIST) tcl/path.tcl $(LASTCORNER)
	@mkdir -p $(@D)
	@$(LASTCORNER) path sta --netlist $(PATH_NETLIST) --script tcl/path.tcl --kit-lib $(KIT_LIB) \
		$(foreach corner,$(PATH_CORNERS),--lib $(corner)=$(call path_library,$(corner))) \
		--logs $(PATH_DIR)/opensta --out $@ > /dev/null

# the report is written whether the path holds or not, and a miss fails make
path: $(PATH_DIR)/ngspice.toml $(PATH_DIR)/opensta.toml $(SCALE_AUDIT_VERDICTS) $(LASTCORNER)
	@$(LASTCORNER) path check --spice $(PATH_DIR)/ngspice.toml --sta $(PATH_DIR)/opensta.toml \
		--verdicts $(SCALE_AUDIT_VERDICTS) --calibration $(CALIBRATION) --out $(PATH_DIR)/report.md > /dev/null
	@tail -1 $(PATH_DIR)/report.md
