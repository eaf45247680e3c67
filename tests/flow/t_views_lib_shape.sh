#!/bin/bash
# Every entry of the CLK->Y delay and transition tables of the committed Liberty files against its neighbours
# (tests/flow/lib_shape_check.py: within a limit of the linear prediction from the two neighbours along the load and
# along the slew axis), which reaches the points the independent simulation does not. Planted, each must fail:
#  - tests/fixtures/c-liberty-inner-halved: characterisation records with one inner entry halved (typ maj3 cell_rise,
#    slow seed4 cell_fall), each written into a Liberty by the project's writer (flow/liberty/write_lib.py) with the
#    committed records of the other cell, as after a characterisation;
#  - every single entry of every checked table of the three committed files halved, and apart doubled;
#  - on a table linear in slew and load (the kit's index values), one inner entry moved just past each limit, up and
#    down; just inside passes;
#  - a missing file and a file without the tables.
set -uo pipefail
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
d=build/test/lib_shape
rm -rf $d && mkdir -p $d
rc=0
libs=$(for k in $(python3 flow/spec.py keys corners); do
  echo lib/scv_$(python3 flow/spec.py get corners.$k.liberty).lib
done)
python3 tests/flow/lib_shape_check.py $libs || rc=1
make --no-print-directory check-each-cell > /dev/null 2>&1 || true   # build/gds: the writer reads the cells' areas
# halved CELL CORNER RECORD PATTERN: the Liberty written from RECORD and the other cell's committed record fails,
# naming PATTERN
halved() {
  local cell=$1 k=$2 rec=$3 pat=$4 other
  other=$(ls lib/char/scv_tlff*_$k.json | grep -v "/${cell}_$k.json")
  if ! $PYTHON_EXE flow/liberty/write_lib.py $k $d/halved_${cell}_$k.lib cells build/gds $rec $other \
       > $d/halved_${cell}_$k.log 2>&1; then
    echo "FAIL planted_halved_${cell}_$k: write_lib.py failed: $(tail -2 $d/halved_${cell}_$k.log)"; rc=1; return
  fi
  python3 tests/flow/lib_shape_check.py $d/halved_${cell}_$k.lib > $d/halved_${cell}_$k.out
  if [[ $? == 1 ]] && grep -qE "$pat" $d/halved_${cell}_$k.out; then echo "PASS planted_halved_${cell}_$k"
  else echo "FAIL planted_halved_${cell}_$k: not caught: $(grep -v ^PASS $d/halved_${cell}_$k.out | head -2)"; rc=1; fi
}
halved scv_tlff5_maj3_1 typ tests/fixtures/c-liberty-inner-halved/scv_tlff5_maj3_1_typ.json \
  "^FAIL shape_halved_scv_tlff5_maj3_1_typ_scv_tlff5_maj3_1_cell_rise: .*entry 0.46189[0-9]* at \([0-9.]+, [0-9.]+\)"
halved scv_tlff5_seed4_1 slow tests/fixtures/c-liberty-inner-halved/scv_tlff5_seed4_1_slow.json \
  "^FAIL shape_halved_scv_tlff5_seed4_1_slow_scv_tlff5_seed4_1_cell_fall: .*entry 0.5466[0-9]* at \([0-9.]+, [0-9.]+\)"
# every entry halved and doubled; the bilinear table's limits
python3 - $libs <<'PY' || rc=1
import sys
sys.path.insert(0, "tests/flow")
sys.path.insert(0, "flow/liberty")
import check_arc
import lib_shape_check as C
fails = 0


def check(name, ok, why=""):
    global fails
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")
    fails += not ok


n = missed = 0
example = ""
for lib in sys.argv[1:]:
    for cell in C.cells_of(lib):
        for t in C.TABLES:
            slew, load, rows = check_arc.lib_table(lib, cell, t)
            for i in range(len(slew)):
                for k in range(len(load)):
                    for f in (0.5, 2.0):
                        r = [list(x) for x in rows]
                        r[i][k] *= f
                        n += 1
                        if not C.table_faults(r, slew, load, C.TOL[t]):
                            missed += 1
                            example = example or f"{lib} {cell} {t} ({slew[i]}, {load[k]}) x{f}"
check("planted_every_entry_halved_or_doubled", n > 0 and missed == 0, f"{missed} of {n} not caught, e.g. {example}")
# a table linear in slew and load on the kit's index values: entry (3, 3) moved by 0.95 and 1.05 times each limit
slew, load, _ = check_arc.lib_table(sys.argv[1], C.cells_of(sys.argv[1])[0], "cell_rise")
lin = [[0.2 + 0.3 * s + 4.0 * c for c in load] for s in slew]
for t in ("cell_rise", "rise_transition"):
    lim = min(C.TOL[t])
    for sign in (1, -1):
        for f, want in ((0.95, True), (1.05, False)):
            r = [list(x) for x in lin]
            r[3][3] = lin[3][3] * (1 + sign * f * lim)
            ok = not C.table_faults(r, slew, load, C.TOL[t])
            tag = f"planted_{t}_{'up' if sign > 0 else 'down'}_{'inside' if want else 'past'}"
            check(tag, ok == want, f"gave {'pass' if ok else 'fail'}")
sys.exit(1 if fails else 0)
PY
# a missing file; a file without the tables (the reader names FILE:LINE)
python3 tests/flow/lib_shape_check.py $d/missing.lib > $d/missing.out
[[ $? == 1 ]] && grep -q "^FAIL shape_missing.lib: .* missing" $d/missing.out && echo "PASS planted_missing_lib" ||
  { echo "FAIL planted_missing_lib: $(cat $d/missing.out)"; rc=1; }
sed '/cell_rise (/,/}/d' lib/scv_$(python3 flow/spec.py get corners.typ.liberty).lib > $d/no_cell_rise.lib
python3 tests/flow/lib_shape_check.py $d/no_cell_rise.lib > $d/no_cell_rise.out
if [[ $? == 1 ]] && grep -qE "^FAIL shape_no_cell_rise_scv_tlff5_maj3_1_cell_rise: .*no_cell_rise.lib:[0-9]+" \
     $d/no_cell_rise.out; then echo "PASS planted_no_table"
else echo "FAIL planted_no_table: $(grep -v ^PASS $d/no_cell_rise.out | head -2)"; rc=1; fi
exit $rc
