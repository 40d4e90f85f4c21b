# Scale gate

# Cells and corners of the gate, and the library judged at each corner. {corner}
# and {cell} in SCALE_GATE_LIB are replaced, so that a level-2 fragment
# (build/sample/scaled/level2/{corner}/{cell}.lib) can stand in for the written library.
SCALE_GATE_CELLS ?= $(CHAR_CELLS)
SCALE_GATE_CORNERS ?= $(SCALE_CORNERS)
SCALE_GATE_LIB ?= $(BUILD)/lib/{corner}/lastcorner__{corner}.lib
SCALE_GATE_DIR := $(BUILD)/gate
scale_gate_lib = $(subst {cell},$(PREFIX)$(1),$(subst {corner},$(2),$(SCALE_GATE_LIB)))
SCALE_GATE_PASSES = $(foreach cell,$(SCALE_GATE_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(foreach corner,$(SCALE_GATE_CORNERS),$(SCALE_GATE_DIR)/$(PREFIX)$(cell).$(pin).$(corner).pass)))

.PHONY: scale-gate

# One job per cell, related pin and corner, in its own run folder. The report
# of every point is written beside the pass file, and is kept when the gate fails.
define scale_gate_rule
$(SCALE_GATE_DIR)/$(PREFIX)$(1).$(2).$(3).pass: $(call scale_gate_lib,$(1),$(3)) \
		$(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D) $(BUILD)/run/gate/$(1)/$(2)/$(3)
	@start=$$$$(date +%s); \
	cd $(BUILD)/run/gate/$(1)/$(2)/$(3) && OMP_NUM_THREADS=1 $(abspath $(LASTCORNER)) gate \
		--cell $(PREFIX)$(1) --pin $(2) --corner $(3) --lib $(abspath $(call scale_gate_lib,$(1),$(3))) \
		--netlist $(abspath $(BUILD)/extract/$(PREFIX)$(1).spice) --kit-lib $(KIT_LIB) \
		--limits $(abspath $(SCALE_LIMITS)) --cache $(abspath $(SCALE_CACHE)) \
		--out $(abspath $(SCALE_GATE_DIR)/$(PREFIX)$(1).$(2).$(3).toml) > report.txt 2> gate.log \
		|| { grep -v 'transients run so far' gate.log; \
			echo "scale-gate $(1) $(2) $(3): failed, $$$$(tail -1 report.txt 2>/dev/null), wall $$$$(( $$$$(date +%s) - start )) s"; \
			exit 1; }; \
	line="$(1) $(2) $(3): $$$$(tail -1 report.txt), wall $$$$(( $$$$(date +%s) - start )) s"; \
	echo "scale-gate $$$$line"; \
	echo "$$$$line" > $(abspath $$@)
endef

$(foreach cell,$(SCALE_GATE_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(foreach corner,$(SCALE_GATE_CORNERS),$(eval $(call scale_gate_rule,$(cell),$(pin),$(corner))))))

scale-gate: $(SCALE_GATE_PASSES)
	@test -n "$(strip $(SCALE_GATE_CELLS))" || { echo "scale-gate: SCALE_GATE_CELLS is empty" >&2; exit 1; }
	@missing="$(strip $(foreach cell,$(SCALE_GATE_CELLS),$(if $(PINS_$(PREFIX)$(cell)),,$(cell))))"; \
	test -z "$$missing" || { echo "scale-gate: no input pins known for $$missing" >&2; exit 1; }
	@echo "scale-gate: jobs passed: $(words $(SCALE_GATE_PASSES)), reports in $(SCALE_GATE_DIR)"
