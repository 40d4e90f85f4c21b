#!/usr/bin/env bash
# Logic mapping check on designs and libraries that must fail

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
scratch=$(mktemp -d /tmp/lastcorner-map-check.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
cases=tests/cases/map_check
nand4=tests/cases/map/nand4.v
library=tests/fixtures/map/lastcorner__tt_025C_1v80.lib
one_template=tests/fixtures/map/lastcorner__tt_025C_1v80_one_template.lib
no_inverter=tests/fixtures/map/lastcorner__tt_n40C_1v60.lib
failed=0
passed=0

# Run make map on designs and libraries, with any further make arguments, then check
# its status and one line of its output. The run folder is given relative to the
# checkout, as the default build/VARIANT/map is.
check() {
    local name=$1 expect=$2 line=$3 designs=$4 libs=$5
    shift 5
    local output status
    output=$(make --no-print-directory map MAP_DESIGNS="$designs" MAP_LIBS="$libs" \
        MAP_DIR="$(realpath --relative-to=. "$scratch")/$name" MAP_PENDING="$scratch/pending" "$@" 2>&1)
    status=$?
    if [ "$expect" = pass ] && [ "$status" -ne 0 ]; then
        echo "FAIL $name: make map exited with $status"
    elif [ "$expect" = fail ] && [ "$status" -eq 0 ]; then
        echo "FAIL $name: make map passed"
    elif ! grep -qF -- "$line" <<< "$output"; then
        echo "FAIL $name: no line with '$line'"
    else
        echo "PASS $name: exit $status, $(grep -F -m1 -- "$line" <<< "$output")"
        passed=$((passed + 1))
        return
    fi
    sed 's/^/    /' <<< "$output"
    failed=$((failed + 1))
}

# a pending list with no row of the check, and lists with one
: > "$scratch/pending"
printf '%s\n' 'check:yosys_map   lastcorner__tt_n40C_1v60 has no inverter' > "$scratch/pending_no_inverter"
printf '%s\n' 'check:yosys_map   lastcorner__tt_025C_1v80, listed while it maps' > "$scratch/pending_good"
printf '%s\n' 'cell:x   lastcorner__tt_n40C_1v60 named under another row' > "$scratch/pending_other_row"

check library pass "PASS lastcorner__tt_025C_1v80 nand4: 5 cells (sky130_fd_sc_hd__inv_1 1, sky130_fd_sc_hd__nand2_1 4)" \
    "$nand4" "$library"
check one_template fail "FAIL lastcorner__tt_025C_1v80_one_template nand4: ERROR: ABC failed with status 6" \
    "$nand4" "$one_template"
check no_inverter fail "(lastcorner__tt_n40C_1v60.lib has no inverter cell, which ABC needs)" "$nand4" "$no_inverter"
check print_cell fail "keeps cells that are not in the library: \$print (1)" "$cases/display.v" "$library"
check unknown_cell fail "keeps cells that are not in the library: sky130_fd_sc_hd__xor2_1 (1)" \
    "$cases/unknown_cell.v" "$library"
check registers fail "registers has registers (1), which no rule maps until sdfxbp_1 is built" \
    "$cases/registers.v" "$library"
check tristate fail "FAIL lastcorner__tt_025C_1v80 tristate: ERROR: Found 1 unproven \$equiv cells" \
    "$cases/tristate.v" "$library"
check missing_library fail "no library $scratch/absent.lib" "$nand4" "$scratch/absent.lib"
check one_of_two fail "map: 1 of 2 jobs pass (1 designs, 2 libraries)" "$nand4" "$library $one_template"
check missing_yosys fail "FAIL lastcorner__tt_025C_1v80 nand4: yosys exited with status 127 and no result line" "$nand4" "$library" \
    YOSYS=/nonexistent/yosys
check silent_yosys fail "FAIL lastcorner__tt_025C_1v80 nand4: yosys exited with status 0 and no result line" "$nand4" \
    "$library" YOSYS=true
head -n 400 "$library" > "$scratch/lastcorner__cut.lib"
check cut_library fail "FAIL lastcorner__cut nand4: ERROR: " "$nand4" "$scratch/lastcorner__cut.lib"
sed 's/assign y/assign y =/' "$nand4" > "$scratch/nand4.v"
check garbled_design fail "nand4.v:10: ERROR: syntax error" "$scratch/nand4.v" "$library"
check listed_fails pass "map: lastcorner__tt_n40C_1v60 fail as $scratch/pending_no_inverter lists them under check:yosys_map" \
    "$nand4" "$library $no_inverter" MAP_PENDING="$scratch/pending_no_inverter"
check listed_passes fail "map: the libraries that fail (none) are not those that $scratch/pending_good lists under check:yosys_map (lastcorner__tt_025C_1v80 )" \
    "$nand4" "$library" MAP_PENDING="$scratch/pending_good"
check listed_under_other_row fail "map: the libraries that fail (lastcorner__tt_n40C_1v60 ) are not those that" \
    "$nand4" "$library $no_inverter" MAP_PENDING="$scratch/pending_other_row"
check missing_pending fail "map: the pending list $scratch/absent_pending is missing" "$nand4" "$library" \
    MAP_PENDING="$scratch/absent_pending"
check no_design fail "map: no design in MAP_DESIGNS" "" "$library"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
