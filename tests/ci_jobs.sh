#!/usr/bin/env bash
# Job count of CI

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cores=$(env -u OMP_NUM_THREADS nproc)
failed=0
passed=0

# compare the job count with the cores under each setting
for setting in unset 1 3; do
    if [ "$setting" = unset ]; then
        got=$(env -u OMP_NUM_THREADS bash "$root/.ci/jobs")
    else
        got=$(OMP_NUM_THREADS=$setting bash "$root/.ci/jobs")
    fi
    if [ "$got" = "$cores" ]; then
        echo "PASS OMP_NUM_THREADS=$setting gives $got jobs on $cores cores"
        passed=$((passed + 1))
    else
        echo "FAIL OMP_NUM_THREADS=$setting gives '$got' jobs on $cores cores"
        failed=$((failed + 1))
    fi
done

# check that CI takes its count from the script before it sets the variable
count_line=$(grep -n 'jobs=$(bash .ci/jobs)' "$root/.ci/run" | cut -d: -f1)
export_line=$(grep -n '^export OMP_NUM_THREADS=1' "$root/.ci/run" | cut -d: -f1)
if [ -n "$count_line" ] && [ -n "$export_line" ] && [ "$count_line" -lt "$export_line" ]; then
    echo "PASS .ci/run counts the cores (line $count_line) before it sets OMP_NUM_THREADS (line $export_line)"
    passed=$((passed + 1))
else
    echo "FAIL .ci/run does not count the cores with .ci/jobs before it sets OMP_NUM_THREADS"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
