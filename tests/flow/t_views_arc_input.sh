# The one-arc re-simulation (flow/liberty/check_arc.py) reads a table only inside its own cell, pin Y and CLK->Y
# timing group, and an input it cannot judge is a failure that names FILE:LINE, before anything is simulated:
# tests/fixtures/c-arc-missing-table (the typ Liberty of cf61665 without maj3's cell_rise, where the search used to
# run on into seed4's table and pass), tests/fixtures/c-arc-negative-entry (the typ Liberty of bf52315 with the
# entry at the simulated point of maj3's cell_rise negated, which passed as "-200.0 %, limit 10 % ok"), and copies
# of the committed typ Liberty made here: maj3's cell_fall removed, maj3's cell removed, maj3's pin Y removed, the
# file cut short (a group not closed), a value of maj3's cell_rise garbled, a row of it dropped, an entry of its
# cell_fall zero, a library whose name is no corner of the spec. The committed file's tables are read. The verdict
# (judge: deviation relative to the simulated value) is tried on stated values of the wrong sign, zero, half, double,
# just past and just inside the tolerance on each side, and on simulated values it cannot judge.
set -uo pipefail
d=build/test/arc_input; rm -rf $d; mkdir -p $d
typ=lib/scv_$(python3 flow/spec.py get corners.typ.liberty).lib || exit 1
rc=0
# refused NAME LIB PATTERN: check_arc.py exits non-zero, prints PATTERN with FILE:LINE, and ran no simulation
refused() {
  local name=$1 lib=$2 pat=$3
  python3 flow/liberty/check_arc.py scv_tlff5_maj3_1 $lib $d/$name > $d/$name.log 2>&1; local s=$?
  if [[ $s != 0 ]] && grep -qE "^$lib:[0-9]+: .*$pat" $d/$name.log && [[ ! -e $d/$name/quick.json ]]; then
    echo "PASS refused_$name"
  else echo "FAIL refused_$name: exit $s: $(tail -2 $d/$name.log)"; rc=1; fi
}
refused missing_cell_rise_fixture tests/fixtures/c-arc-missing-table/scv_typ_no_maj3_cell_rise.lib "scv_tlff5_maj3_1 has no cell_rise table"
refused negative_entry_fixture tests/fixtures/c-arc-negative-entry/scv_typ_maj3_rise11_negative.lib \
  "cell_rise of scv_tlff5_maj3_1 pin Y: entry -0.63051 at slew [0-9.]+, load [0-9.]+ is no delay"
# cut NAME PYTHON: a copy of the typ Liberty with maj3's part edited by the expression (on s, the text; m, the offset of
# maj3's cell group)
cut() {
  python3 -c "
import re
s = open('$typ').read(); m = s.index('cell (scv_tlff5_maj3_1)')
n = s.index('  cell (', m + 1)
$2
open('$d/$1.lib', 'w').write(s)"
}
cut no_cell_fall "i = s.index('cell_fall', m); j = s.index('        }', i) + 10; s = s[:i] + s[j:]"
refused no_cell_fall $d/no_cell_fall.lib "has no cell_fall table"
cut no_cell "s = s[:m] + s[n:]"
refused no_cell $d/no_cell.lib "has no cell \(scv_tlff5_maj3_1\)"
cut no_pin_y "i = s.index('pin (Y)', m); k = s.index('\n    }\n', i) + 7; s = s[:i] + s[k:]"
refused no_pin_y $d/no_pin_y.lib "has no pin \(Y\)"
cut cut_short "s = s[:s.index('cell_rise', m)]"
refused cut_short $d/cut_short.lib "not closed"
cut garbled_value "i = s.index('values', s.index('cell_rise', m)); j = s.index(',', i); s = s[:j - 2] + 'x' + s[j - 1:]"
refused garbled_value $d/garbled_value.lib "cell_rise of scv_tlff5_maj3_1 pin Y"
cut dropped_row "i = s.index('values', s.index('cell_rise', m)); j = s.index('\"', i); k = s.index('\"', s.index('\"', j + 1) + 1); s = s[:j] + s[k:]"
refused dropped_row $d/dropped_row.lib "values are not 7 x 7"
cut zero_entry "i = s.index('values', s.index('cell_fall', m)); j = s.index('\"', i) + 1; k = s.index(',', j)
s = s[:j] + '0.00000' + s[k:]"
refused zero_entry $d/zero_entry.lib "cell_fall of scv_tlff5_maj3_1 pin Y: entry 0.0 at slew .* is no delay"
sed 's/^library (scv_[^)]*)/library (scv_nokit_1p20V_25C)/' $typ > $d/unknown_corner.lib
refused unknown_corner $d/unknown_corner.lib "is not a corner of spec/scint.yaml"
# the verdict on stated against simulated values (ns), the limit 10 %: (stated, simulated, within)
if python3 -c "
import sys; sys.path.insert(0, 'flow/liberty'); sys.argv = ['x']
from check_arc import judge
nan = float('nan')
cases = [(-0.63051, 0.63051, False), (0.0, 0.63051, False), (0.315255, 0.63051, False), (1.26102, 0.63051, False),
         (0.63051 * 1.1001, 0.63051, False), (0.63051 * 0.8999, 0.63051, False),
         (0.63051 * 1.0999, 0.63051, True), (0.63051 * 0.9001, 0.63051, True), (0.63051, 0.63051, True),
         (nan, 0.63051, False), (0.63051, 0.0, False), (0.63051, -0.63051, False), (-0.63051, -0.63051, False),
         (0.63051, None, False), (0.63051, nan, False)]
bad = [(s, m, w, judge(s, m, 0.10)) for s, m, w in cases if judge(s, m, 0.10)[1] != w]
assert not bad, bad
assert judge(-0.63051, 0.63051, 0.10)[0] == 2.0 and judge(0.63051, 0.0, 0.10)[0] is None
print(len(cases), 'verdicts right')" > $d/judge.log 2>&1; then echo "PASS verdict_sign_zero_limits"
else echo "FAIL verdict_sign_zero_limits: $(tail -2 $d/judge.log)"; rc=1; fi
# the committed file: both cells' tables are found (read only; t_views_liberty re-simulates them)
if python3 -c "
import sys; sys.path.insert(0, 'flow/liberty'); sys.argv = ['x']
import check_arc as c
for cell in ('scv_tlff5_maj3_1', 'scv_tlff5_seed4_1'):
    for t in ('cell_rise', 'cell_fall'):
        i1, i2, r = c.lib_table('$typ', cell, t)
        assert len(r) == 7 and all(len(x) == 7 for x in r), (cell, t)
print(c.lib_corner('$typ'))" > $d/committed.log 2>&1; then echo "PASS committed_tables_read"
else echo "FAIL committed_tables_read: $(tail -2 $d/committed.log)"; rc=1; fi
exit $rc
