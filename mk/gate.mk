# Scale gate

# Cells and corners of the gate, and the library judged at each corner. {corner}
# and {cell} in SCALE_GATE_LIB are replaced, so that a level-2 fragment
# (build/sample/scaled/level2/{corner}/{cell}.lib) can stand in for the written library.
SCALE_GATE_CELLS ?= $(CHAR_CELLS)
SCALE_GATE_CORNERS ?= $(SCALE_CORNERS)
SCALE_GATE_LIB ?= $(BUILD)/lib/{corner}/lastcorner__{corner}.lib
SCALE_GATE_DIR := $(BUILD)/gate
# points where a written table once missed, judged beside the fixed points; every row must
# be judged, so empty it for a run on fewer cells or corners
SCALE_GATE_ROWS ?= tests/cases/gate/rows.toml
scale_gate_lib = $(subst {cell},$(PREFIX)$(1),$(subst {corner},$(2),$(SCALE_GATE_LIB)))

# corner: one job per cell, related pin and corner. pin: one job per cell and
# related pin that moves its bench through every corner, so that the device
# models are loaded once instead of once a corner.
SCALE_GATE_JOBS ?= corner
ifeq ($(SCALE_GATE_JOBS),corner)
SCALE_GATE_PASSES = $(foreach cell,$(SCALE_GATE_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(foreach corner,$(SCALE_GATE_CORNERS),$(SCALE_GATE_DIR)/$(PREFIX)$(cell).$(pin).$(corner).pass)))
else ifeq ($(SCALE_GATE_JOBS),pin)
SCALE_GATE_PASSES = $(foreach cell,$(SCALE_GATE_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(SCALE_GATE_DIR)/$(PREFIX)$(cell).$(pin).pass))
else
$(error SCALE_GATE_JOBS is '$(SCALE_GATE_JOBS)', and must be corner or pin)
endif

.PHONY: scale-gate

# Run the gate in the run folder of the job. The report of every point is
# written beside the pass file, and is kept when the gate fails.
# Arguments: cell, pin, run folder, corners, pass file.
define scale_gate_recipe
	@mkdir -p $(SCALE_GATE_DIR) $(3)
	@start=$$$$(date +%s); \
	cd $(3) && OMP_NUM_THREADS=1 $(abspath $(LASTCORNER)) gate --cell $(PREFIX)$(1) --pin $(2) \
		$(foreach corner,$(4),--corner $(corner) --lib $(abspath $(call scale_gate_lib,$(1),$(corner))) \
			--out $(abspath $(SCALE_GATE_DIR)/$(PREFIX)$(1).$(2).$(corner).toml)) \
		--netlist $(abspath $(BUILD)/extract/$(PREFIX)$(1).spice) --kit-lib $(KIT_LIB) \
		--limits $(abspath $(SCALE_LIMITS)) $(if $(SCALE_GATE_ROWS),--rows $(abspath $(SCALE_GATE_ROWS))) \
		--cache $(abspath $(SCALE_CACHE)) > report.txt 2> gate.log \
		|| { grep -v 'transients run so far' gate.log; \
			grep -E '^(pass|miss|nothing to judge) at |^row |corners on one bench' report.txt | sed 's/^/scale-gate $(1) $(2) /'; \
			echo "scale-gate $(1) $(2): failed, wall $$$$(( $$$$(date +%s) - start )) s"; \
			exit 1; }; \
	lines=$$$$(grep -E '^(pass|miss|nothing to judge) at |^row |corners on one bench' report.txt | sed 's/^/$(1) $(2) /'); \
	printf '%s, wall %s s\n' "$$$$lines" "$$$$(( $$$$(date +%s) - start ))" > $(abspath $(5)).partial; \
	sed 's/^/scale-gate /' $(abspath $(5)).partial; \
	mv $(abspath $(5)).partial $(abspath $(5))
endef

define scale_gate_corner_rule
$(SCALE_GATE_DIR)/$(PREFIX)$(1).$(2).$(3).pass: $(call scale_gate_lib,$(1),$(3)) \
		$(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_LIMITS) $(SCALE_GATE_ROWS) $(LASTCORNER)
$(call scale_gate_recipe,$(1),$(2),$(BUILD)/run/gate/$(1)/$(2)/$(3),$(3),$$@)
endef

define scale_gate_pin_rule
$(SCALE_GATE_DIR)/$(PREFIX)$(1).$(2).pass: $(foreach corner,$(SCALE_GATE_CORNERS),$(call scale_gate_lib,$(1),$(corner))) \
		$(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_LIMITS) $(SCALE_GATE_ROWS) $(LASTCORNER)
$(call scale_gate_recipe,$(1),$(2),$(BUILD)/run/gate/$(1)/$(2),$(SCALE_GATE_CORNERS),$$@)
endef

ifeq ($(SCALE_GATE_JOBS),corner)
$(foreach cell,$(SCALE_GATE_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(foreach corner,$(SCALE_GATE_CORNERS),$(eval $(call scale_gate_corner_rule,$(cell),$(pin),$(corner))))))
else
$(foreach cell,$(SCALE_GATE_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)),$(eval $(call scale_gate_pin_rule,$(cell),$(pin)))))
endif

scale-gate: $(SCALE_GATE_PASSES)
	@test -n "$(strip $(SCALE_GATE_CELLS))" || { echo "scale-gate: SCALE_GATE_CELLS is empty" >&2; exit 1; }
	@missing="$(strip $(foreach cell,$(SCALE_GATE_CELLS),$(if $(PINS_$(PREFIX)$(cell)),,$(cell))))"; \
	test -z "$$missing" || { echo "scale-gate: no input pins known for $$missing" >&2; exit 1; }
	@rows=$$(grep -c '^\[\[row\]\]' $(or $(SCALE_GATE_ROWS),/dev/null)); judged=$$(cat $(SCALE_GATE_PASSES) | grep -c ' row '); \
	test "$$rows" = "$$judged" || { echo "scale-gate: $$judged of the $$rows rows of $(SCALE_GATE_ROWS) judged" >&2; exit 1; }; \
	echo "scale-gate: jobs passed: $(words $(SCALE_GATE_PASSES)), rows judged: $$judged, reports in $(SCALE_GATE_DIR)"
