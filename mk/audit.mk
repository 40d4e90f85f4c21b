# Fit runs of the residual and the whole-table audit

# cells and corners of the fit runs, none of them a corner of the limits file
FIT_RUN_CELLS ?= $(SCALE_LEVEL2_CELLS)
FIT_RUN_CORNERS ?= tt_n45C_1v55 tt_060C_1v55 tt_130C_1v55 tt_n45C_1v70 tt_060C_1v70 tt_130C_1v70 \
	tt_n45C_2v00 tt_060C_2v00 tt_130C_2v00
FIT_RUNS = $(foreach cell,$(FIT_RUN_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(BUILD)/fitruns/$(PREFIX)$(cell).$(pin).fitruns.toml))

# cells, levels and corners of the audit; the last two corners are neither target nor fit corners
SCALE_AUDIT_CELLS ?= $(SCALE_LEVEL2_CELLS)
SCALE_AUDIT_LEVELS ?= 1 2
SCALE_AUDIT_CORNERS = $(SCALE_CORNERS) tt_000C_1v65 tt_110C_1v85
SCALE_AUDIT_REPORT ?= reports/scale-audit.md
SCALE_AUDIT_PARTS = $(foreach cell,$(SCALE_AUDIT_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(foreach corner,$(SCALE_AUDIT_CORNERS),$(BUILD)/audit/$(PREFIX)$(cell).$(pin).$(corner).toml)))
SCALE_AUDIT_COMMAND = make scale-audit VARIANT=$(VARIANT) SCALE_AUDIT_CELLS="$(SCALE_AUDIT_CELLS)" \
	SCALE_AUDIT_LEVELS="$(SCALE_AUDIT_LEVELS)"

ifneq ($(filter $(FIT_RUN_CORNERS),$(SCALE_AUDIT_CORNERS)),)
$(error the audit corners $(filter $(FIT_RUN_CORNERS),$(SCALE_AUDIT_CORNERS)) are fit corners too)
endif

.PHONY: fit-runs scale-audit

fit-runs: $(FIT_RUNS)

# One job per cell and related pin. It loads the models once and moves its
# bench from corner to corner.
define fit_runs_rule
$(BUILD)/fitruns/$(PREFIX)$(1).$(2).fitruns.toml: $(SCALE_FROM)/$(PREFIX)$(1).stages.toml \
		$(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D) $(BUILD)/run/fitruns/$(1)/$(2)
	@echo "fit-runs $(1) $(2)"
	@start=$$$$(date +%s); \
	cd $(BUILD)/run/fitruns/$(1)/$(2) && OMP_NUM_THREADS=1 $(CURDIR)/$(LASTCORNER) fit-runs \
		--cell $(PREFIX)$(1) --pin $(2) --netlist $(CURDIR)/$(BUILD)/extract/$(PREFIX)$(1).spice \
		--kit-lib $(KIT_LIB) --limits $(CURDIR)/$(SCALE_LIMITS) \
		--stages $(CURDIR)/$(SCALE_FROM)/$(PREFIX)$(1).stages.toml $(addprefix --corner ,$(FIT_RUN_CORNERS)) \
		--cache $(CURDIR)/$(SCALE_CACHE) --out $(CURDIR)/$$@ > report.txt 2> fit-runs.log \
		|| { tail -20 fit-runs.log; exit 1; }; \
	sed 's/^/  $(1) $(2): /' report.txt; \
	echo "  $(1) $(2): wall $$$$(( $$$$(date +%s) - start )) s"
endef

# One job per cell, related pin and corner, in its own run folder. The scaled
# fragments of every level come from the scaling rules.
define scale_audit_rule
$(BUILD)/audit/$(PREFIX)$(1).$(2).$(3).toml: \
		$(foreach level,$(SCALE_AUDIT_LEVELS),$(BUILD)/scaled/level$(level)/$(3)/$(PREFIX)$(1).lib) \
		$(BUILD)/extract/$(PREFIX)$(1).spice $(SCALE_LIMITS) $(LASTCORNER)
	@mkdir -p $$(@D) $(BUILD)/run/audit/$(1)/$(2)/$(3)
	@echo "scale-audit $(1) $(2) $(3)"
	@start=$$$$(date +%s); \
	cd $(BUILD)/run/audit/$(1)/$(2)/$(3) && OMP_NUM_THREADS=1 $(CURDIR)/$(LASTCORNER) audit \
		--cell $(PREFIX)$(1) --pin $(2) --corner $(3) --netlist $(CURDIR)/$(BUILD)/extract/$(PREFIX)$(1).spice \
		--kit-lib $(KIT_LIB) --limits $(CURDIR)/$(SCALE_LIMITS) \
		$(foreach level,$(SCALE_AUDIT_LEVELS),--scaled $(level)=$(CURDIR)/$(BUILD)/scaled/level$(level)/$(3)/$(PREFIX)$(1).lib) \
		--cache $(CURDIR)/$(SCALE_CACHE) --out $(CURDIR)/$$@ > report.txt 2> audit.log \
		|| { tail -20 audit.log; exit 1; }; \
	tail -1 report.txt | sed 's/^/  $(1) $(2) $(3): /'; \
	echo "  $(1) $(2) $(3): wall $$$$(( $$$$(date +%s) - start )) s"
endef

$(foreach cell,$(FIT_RUN_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)),$(eval $(call fit_runs_rule,$(cell),$(pin)))))
$(foreach cell,$(SCALE_AUDIT_CELLS),$(foreach pin,$(PINS_$(PREFIX)$(cell)), \
	$(foreach corner,$(SCALE_AUDIT_CORNERS),$(eval $(call scale_audit_rule,$(cell),$(pin),$(corner))))))

# Name the commit of the sources in both files, and say so when they differ from it.
scale-audit: $(SCALE_AUDIT_PARTS) $(LASTCORNER)
	@test -n "$(strip $(SCALE_AUDIT_PARTS))" || { echo "scale-audit: no cell pins for $(SCALE_AUDIT_CELLS)" >&2; exit 1; }
	@mkdir -p $(dir $(SCALE_AUDIT_VERDICTS)) $(dir $(SCALE_AUDIT_REPORT))
	@commit=$$(git rev-parse --short=12 HEAD) || exit 1; \
	git diff --quiet HEAD -- src decks mk Makefile signoff Cargo.toml Cargo.lock \
		|| commit="$$commit with uncommitted changes"; \
	$(LASTCORNER) audit-report --out-verdicts $(SCALE_AUDIT_VERDICTS) --out-report $(SCALE_AUDIT_REPORT) \
		--limits $(SCALE_LIMITS) --command '$(SCALE_AUDIT_COMMAND)' --commit "$$commit" \
		--index-points $(INDEX_POINTS_DIR) $(SCALE_AUDIT_PARTS)
