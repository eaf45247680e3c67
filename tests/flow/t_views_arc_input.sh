# The one-arc re-simulation (flow/liberty/check_arc.py) reads a table only inside its own cell, pin Y and CLK->Y
# timing group, and an input it cannot judge is a failure that names FILE:LINE, before anything is simulated:
# tests/fixtures/c-arc-missing-table (the typ Liberty of cf61665 without maj3's cell_rise, where the search used to
# run on into seed4's table and pass), and copies of the committed typ Liberty made here: maj3's cell_fall removed,
# maj3's cell removed, maj3's pin Y removed, the file cut short (a group not closed), a value of maj3's cell_rise
# garbled, a row of it dropped, a library whose name is no corner of the spec. The committed file's tables are read.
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
sed 's/^library (scv_[^)]*)/library (scv_nokit_1p20V_25C)/' $typ > $d/unknown_corner.lib
refused unknown_corner $d/unknown_corner.lib "is not a corner of spec/scint.yaml"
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
