# Logic mapping with the written libraries

MAP_DESIGNS ?= $(sort $(wildcard tests/cases/map/*.v))
MAP_LIBS ?= $(CAL_LIB) $(SCALE_LIBS)
MAP_DIR ?= $(BUILD)/map
MAP_SCRIPT := tcl/map.tcl
MAP_PENDING ?= signoff/pending
YOSYS ?= yosys

# name a job by the library's file name and the design's, which is also its top module
map_library = $(basename $(notdir $(1)))
map_design = $(basename $(notdir $(1)))
map_folder = $(MAP_DIR)/$(call map_library,$(1))/$(call map_design,$(2))
map_result = $(call map_folder,$(1),$(2))/result.txt
MAP_RESULTS = $(foreach lib,$(MAP_LIBS),$(foreach design,$(MAP_DESIGNS),$(call map_result,$(lib),$(design))))

.PHONY: map map-always

# Each job runs every time, because the libraries are read as they are and not rebuilt
# here. The job records PASS or FAIL in its result file and leaves the verdict to make map.
# Yosys runs with TMPDIR=/tmp, because its ABC hangs when the temporary folder's path is long.
define map_rule
$(call map_result,$(1),$(2)): map-always
	@rm -rf $$(@D)
	@mkdir -p $$(@D)
	@start=$$$$(date +%s%N); \
	if [ -f $(1) ]; then \
		(cd $$(@D) && MAP_DESIGN=$(abspath $(2)) MAP_TOP=$(call map_design,$(2)) MAP_LIBERTY=$(abspath $(1)) \
			MAP_STAT=$(abspath $(call map_folder,$(1),$(2)))/stat.json TMPDIR=/tmp $(YOSYS) -c $(abspath $(MAP_SCRIPT)) > yosys.log 2>&1); \
		status=$$$$?; \
	else \
		echo "no library $(1); run make library and make scale first" > $$(@D)/yosys.log; \
		status=missing; \
	fi; \
	ms=$$$$(( ($$$$(date +%s%N) - start) / 1000000 )); \
	took=$$$$(printf '%d.%02d s' $$$$((ms / 1000)) $$$$((ms % 1000 / 10))); \
	line=$$$$(grep -m1 '^map: $(call map_design,$(2)) equal to its source in ' $$(@D)/yosys.log); \
	if [ "$$$$status" = 0 ] && [ -n "$$$$line" ]; then \
		echo "PASS $(call map_library,$(1)) $(call map_design,$(2)): $$$${line#map: $(call map_design,$(2)) equal to its source in }, $$$$took"; \
	else \
		reason=$$$$( { grep -m1 -E '^ERROR|^[^ ]+:[0-9]+: ERROR' $$(@D)/yosys.log || grep -m1 -E '^no library|Segmentation|Aborted' $$(@D)/yosys.log; } \
			| sed 's/^ERROR: TCL interpreter returned an error: map: //'); \
		note=$$$$(grep -m1 -E '^map: note: |Assertion .* failed' $$(@D)/yosys.log | sed 's/^map: note: //; s/.*\(Assertion\)/\1/; s/^/ (/; s/$$$$/)/'); \
		echo "FAIL $(call map_library,$(1)) $(call map_design,$(2)): $$$${reason:-yosys exited with status $$$$status and no result line}$$$$note, $$$$took"; \
	fi > $$@.partial; \
	cat $$@.partial; \
	mv $$@.partial $$@
endef

$(foreach lib,$(MAP_LIBS),$(foreach design,$(MAP_DESIGNS),$(eval $(call map_rule,$(lib),$(design)))))

map-always:

# Every job must pass, but for the libraries that the check:yosys_map row of the
# pending list names (lastcorner__CORNER), each of which must fail. A library is
# summed up by its designs, cells and time.
map: $(MAP_RESULTS)
	@[ -n "$(MAP_DESIGNS)" ] || { echo "map: no design in MAP_DESIGNS"; exit 1; }
	@[ -n "$(MAP_LIBS)" ] || { echo "map: no library in MAP_LIBS"; exit 1; }
	@[ $(words $(MAP_RESULTS)) -eq $(words $(sort $(MAP_RESULTS))) ] || \
		{ echo "map: two libraries or two designs share a name"; exit 1; }
	@[ -f $(MAP_PENDING) ] || { echo "map: the pending list $(MAP_PENDING) is missing"; exit 1; }
	@echo "=== map summary"
	@for lib in $(foreach lib,$(MAP_LIBS),$(call map_library,$(lib))); do \
		cat $(foreach design,$(MAP_DESIGNS),$(MAP_DIR)/$$lib/$(call map_design,$(design))/result.txt) | awk -v lib=$$lib ' \
			/^PASS / { passed++; cells += $$4 } \
			{ seconds += $$(NF - 1) } \
			END { printf "map %s: %d of %d designs mapped, %d cells, %.2f s\n", lib, passed, NR, cells, seconds }'; \
	done
	@total=$$(cat $(MAP_RESULTS) | wc -l); \
	passed=$$(cat $(MAP_RESULTS) | grep -c '^PASS '); \
	echo "map: $$passed of $(words $(MAP_RESULTS)) jobs pass ($(words $(MAP_DESIGNS)) designs, $(words $(MAP_LIBS)) libraries)"; \
	[ "$$total" -eq $(words $(MAP_RESULTS)) ] || { echo "map: $$total results for $(words $(MAP_RESULTS)) jobs"; exit 1; }; \
	failing=$$(for lib in $(foreach lib,$(MAP_LIBS),$(call map_library,$(lib))); do \
		cat $(foreach design,$(MAP_DESIGNS),$(MAP_DIR)/$$lib/$(call map_design,$(design))/result.txt) | grep -q '^FAIL ' && echo $$lib; \
	done | sort -u | tr '\n' ' '); \
	listed=$$(awk '$$1 == "check:yosys_map" { for (i = 2; i <= NF; i++) if ($$i ~ /^lastcorner__/) { sub(/[^A-Za-z0-9_]+$$/, "", $$i); print $$i } }' \
		$(MAP_PENDING) | sort -u | tr '\n' ' '); \
	if [ "$$failing" != "$$listed" ]; then \
		echo "map: the libraries that fail ($${failing:-none}) are not those that $(MAP_PENDING) lists under check:yosys_map ($${listed:-none})"; \
		exit 1; \
	fi; \
	[ -z "$$failing" ] || echo "map: $${failing% } fail as $(MAP_PENDING) lists them under check:yosys_map"
