# Tests

# make test builds the test programs, then runs each one as a job of a sub-make,
# so that make -j keeps every core busy. libngspice holds one instance per
# process, so each program keeps a process of its own. The longest start first,
# and the programs not named in TEST_FIRST follow in cargo's order.
TEST_MK := $(lastword $(MAKEFILE_LIST))
CARGO ?= cargo
TEST_DIR ?= target/release/test-runs
TEST_FIRST ?= model_devices threshold pincap stage_crossings scale_measure audit_entry gate \
	scale_level2 spice_cache worst_ngspice_inv_1 spice_engine worst_ngspice_buf_1
TEST_SCRIPTS := extract_check ci_jobs map_check

.PHONY: test test-programs

# The unit tests of the library are compiled at opt-level 0, in a quarter of the
# time of opt-level 3. The other programs use the library and binary of the
# release build.
TEST_UNIT_CONFIG := --config profile.release.package.lastcorner.opt-level=0

# Write each test program as a make variable. cargo names the programs of the
# library and the binary after the crate, so they are named lib and main here.
test:
	@mkdir -p $(TEST_DIR)
	$(CARGO) test --release --locked $(TEST_UNIT_CONFIG) --lib --no-run --message-format=json-render-diagnostics \
		> $(TEST_DIR)/build.json
	$(CARGO) test --release --locked --bins --test '*' --no-run --message-format=json-render-diagnostics \
		>> $(TEST_DIR)/build.json
	@grep '"reason":"compiler-artifact".*"profile":{[^}]*"test":true' $(TEST_DIR)/build.json \
		| sed -n 's/.*"src_path":"[^"]*\/\([^"/]*\)\.rs".*"executable":"\([^"]*\)".*/TEST_PROGRAMS += \1\nTEST_PROGRAM_\1 := \2/p' \
		> $(TEST_DIR)/programs.mk.partial
	@grep -q '^TEST_PROGRAMS += lib$$' $(TEST_DIR)/programs.mk.partial \
		|| { echo "test: cargo named no test program of the library in $(TEST_DIR)/build.json" >&2; exit 1; }
	@mv $(TEST_DIR)/programs.mk.partial $(TEST_DIR)/programs.mk
	@echo "test: $$(grep -c '^TEST_PROGRAMS' $(TEST_DIR)/programs.mk) programs, the doc tests and $(words $(TEST_SCRIPTS)) scripts"
	@$(MAKE) --no-print-directory -f $(TEST_MK) TEST_DIR=$(TEST_DIR) CARGO="$(CARGO)" TEST_RUN=yes test-programs

ifeq ($(TEST_RUN),yes)
include $(TEST_DIR)/programs.mk

TEST_ORDER := $(filter $(TEST_PROGRAMS),$(TEST_FIRST)) $(filter-out $(TEST_FIRST),$(TEST_PROGRAMS))
TEST_JOBS := $(TEST_ORDER:%=test-program-%) test-doc $(TEST_SCRIPTS:%=test-script-%)

test-programs: $(TEST_JOBS)
	@echo "test: $(words $(TEST_JOBS)) jobs passed"

.PHONY: $(TEST_JOBS)

# Run one job from the checkout, as cargo does, and show its output once it ends,
# so that the lines of two jobs do not mix.
# Arguments: name, command.
define test_recipe
	@echo "test $(1): started"
	@start=$$$$(date +%s); \
	$(2) > $(TEST_DIR)/$(1).log 2>&1; status=$$$$?; \
	cat $(TEST_DIR)/$(1).log; \
	echo "test $(1): exit $$$$status, wall $$$$(( $$$$(date +%s) - start )) s"; \
	exit $$$$status
endef

define test_rule
$(1):
$(call test_recipe,$(2),$(3))
endef

$(foreach name,$(TEST_ORDER),$(eval $(call test_rule,test-program-$(name),$(name),$(TEST_PROGRAM_$(name)))))

# the doc tests of the library, which cargo runs after the programs
$(eval $(call test_rule,test-doc,doc,$(CARGO) test --release --locked --doc))

# The scripts run make themselves. They get no job slots of this make, as
# under a plain make test.
$(foreach name,$(TEST_SCRIPTS),$(eval $(call test_rule,test-script-$(name),$(name), \
	env -u MAKEFLAGS -u MFLAGS bash tests/$(name).sh)))
endif
