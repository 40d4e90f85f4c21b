# Device fits and inversion voltages

# The two-device stacks are fitted beside the devices. The three-device stacks
# are left out, because the rising output of pfet_01v8_hvt_x3 needs two to four
# times the transient window at every point. With them the fit took 174 s
# against 55 s (doc/results.md).
MODEL_DEVICES ?= nfet_01v8 pfet_01v8 pfet_01v8_hvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_x2 pfet_01v8_hvt_x2
MODEL_DIR ?= build/model
MODEL_CACHE ?= build/cache
MODEL_LASTCORNER ?= target/release/lastcorner
MODEL_FITS := $(MODEL_DEVICES:%=$(MODEL_DIR)/%.toml)

.PHONY: model model-reports

model: $(MODEL_FITS) $(MODEL_DIR)/devices.md $(MODEL_DIR)/inversion.md

# One process fits every device and stack, because each transient holds the
# test structures of all of them. It runs in a folder of its own, so that no
# .spiceinit of the checkout is read. A missed target of a device that is
# not a contrast makes the fit exit non-zero after it has written its files,
# so the stamp stays old and make stops.
$(MODEL_DIR)/fit.stamp: $(MODEL_LASTCORNER) mk/model.mk
	@mkdir -p $(MODEL_DIR)/run/fit
	@echo "fit $(MODEL_DEVICES)"
	@start=$$(date +%s); \
	cd $(MODEL_DIR)/run/fit && OMP_NUM_THREADS=1 $(abspath $(MODEL_LASTCORNER)) fit $(MODEL_DEVICES) \
		--cache $(abspath $(MODEL_CACHE)) --out $(abspath $(MODEL_DIR)) \
		--report $(abspath $(MODEL_DIR))/devices.md > report.txt 2> fit.log \
		|| { sed 's/^/  /' report.txt; tail -20 fit.log; exit 1; }; \
	sed 's/^/  /' report.txt; \
	echo "  fit: wall $$(( $$(date +%s) - start )) s"
	@touch $@

$(MODEL_FITS) $(MODEL_DIR)/devices.md: $(MODEL_DIR)/fit.stamp
	@test -f $@ || { echo "$@ is missing after the fit"; exit 1; }

$(MODEL_DIR)/inversion.md: $(MODEL_LASTCORNER) mk/model.mk
	@mkdir -p $(MODEL_DIR)/run/inversion
	@echo "inversion $(MODEL_DEVICES)"
	@start=$$(date +%s); \
	cd $(MODEL_DIR)/run/inversion && OMP_NUM_THREADS=1 $(abspath $(MODEL_LASTCORNER)) inversion $(MODEL_DEVICES) \
		--cache $(abspath $(MODEL_CACHE)) --report $(abspath $@) > report.txt 2> inversion.log \
		|| { tail -20 inversion.log; exit 1; }; \
	sed 's/^/  /' report.txt; \
	echo "  inversion: wall $$(( $$(date +%s) - start )) s"

# refresh the committed copies, naming the commit of the code that made them
model-reports: $(MODEL_DIR)/devices.md $(MODEL_DIR)/inversion.md
	@mkdir -p reports
	@commit=$$(git rev-parse --short HEAD) || { echo "model-reports: no git commit to name"; exit 1; }; \
	git diff --quiet HEAD -- src decks mk Makefile Cargo.toml Cargo.lock || commit="$$commit with uncommitted changes"; \
	for report in devices inversion; do \
		{ head -n 1 $(MODEL_DIR)/$$report.md; \
		  echo "<!-- copied by make model-reports from a build at commit $$commit -->"; \
		  tail -n +2 $(MODEL_DIR)/$$report.md; } > reports/$$report.md.partial \
		&& mv reports/$$report.md.partial reports/$$report.md \
		&& echo "reports/$$report.md: commit $$commit" \
		|| exit 1; \
	done
