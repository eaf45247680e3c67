# Every cell rebuilt from source (tests/run.py clears build/gds, build/check and build/scell and runs
# `make check-each-cell` once before the flow tests) and checked by the kit's DRC deck and KLayout LVS (a transistor
# cell alone, flat and deep; a cell without devices in a probe harness: flow/klayout/check_cell.py), plus the
# abutment array, which this test makes (`make check-cells`) beside the other flow tests: its kit DRC runs on one
# core for about six minutes, and no other test reads it. One PASS/FAIL line per cell: every cell of cells/
# (hand-written .scell or placed from fingers).
set -uo pipefail
mkdir -p build/test-logs
make --no-print-directory check-cells >> build/test-logs/cells_make.log 2>&1 || true
fail=0
cells=$(ls cells/*/*.cdl | xargs -n1 dirname | xargs -n1 basename | sort -u)
for c in $cells array; do
  r=build/check/$c/result.txt
  if [ -f $r ] && grep -qx "drc 0" $r && grep -Eqx "lvs (match|n/a)" $r; then echo "PASS $c"
  else echo "FAIL $c: $(tr '\n' ' ' < $r 2>/dev/null || echo 'no result')"; fail=1; fi
done
cat build/test-logs/cells_make.log
exit $fail
