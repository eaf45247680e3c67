#!/bin/bash
# Cell areas three ways (tests/flow/area_check.py): every Liberty 'area' (flow/liberty/write_lib.py) and the PPA
# record's area of ours (reports/ppa.json, behind the README's area ratios) equal W x H of the LEF SIZE (the LEF
# writer), which equals the GDS prBoundary read here with KLayout. Planted copies, each must fail: a typ Liberty whose
# maj3 area is the bounding box of all its layers instead of the prBoundary, a slow Liberty with seed4's area halved,
# an area just past the tolerance up and down (just inside passes), a PPA record with ours halved, a LEF without
# maj3's macro, a Liberty without maj3's area, a PPA record cut short.
set -uo pipefail
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
d=build/test/area
rm -rf $d && mkdir -p $d
make --no-print-directory check-each-cell > /dev/null 2>&1 || true   # build/gds
typ=lib/scv_$(python3 flow/spec.py get corners.typ.liberty).lib
slow=lib/scv_$(python3 flow/spec.py get corners.slow.liberty).lib
libs=$(for k in $(python3 flow/spec.py keys corners); do
  echo lib/scv_$(python3 flow/spec.py get corners.$k.liberty).lib
done)
rc=0
$PYTHON_EXE tests/flow/area_check.py lib/scv.lef build/gds reports/ppa.json $libs || rc=1
# setarea NAME LIB CELL PYTHON-EXPR(a, bbox): a copy of LIB with CELL's area replaced by the expression's value
setarea() {
  $PYTHON_EXE - "$2" "$3" "$4" $d/$1.lib <<'PY'
import re, sys
import klayout.db as kdb
lib, cell, expr, out = sys.argv[1:]
ly = kdb.Layout(); ly.read(f"build/gds/{cell}.gds")
bb = ly.top_cell().bbox()
bbox = bb.width() * ly.dbu * bb.height() * ly.dbu     # every layer's shapes, not the prBoundary
s = open(lib).read()
m = re.search(r"(cell \(" + cell + r"\) \{\s*(?:/\*.*?\*/\s*)?area : )([0-9.]+)", s, re.S)
a = float(m.group(2))
open(out, "w").write(s[:m.start(2)] + f"{eval(expr):.4f}" + s[m.end(2):])
PY
}
# caught NAME PATTERN ARGS...: area_check.py on ARGS exits 1 and prints PATTERN
caught() {
  local name=$1 pat=$2
  shift 2
  $PYTHON_EXE tests/flow/area_check.py "$@" > $d/$name.out 2>&1; local s=$?
  if [[ $s == 1 ]] && grep -qE "$pat" $d/$name.out; then echo "PASS planted_$name"
  else echo "FAIL planted_$name: exit $s: $(grep -v ^PASS $d/$name.out | head -2)"; rc=1; fi
}
passes() {
  local name=$1
  shift
  if $PYTHON_EXE tests/flow/area_check.py "$@" > $d/$name.out 2>&1; then echo "PASS planted_$name"
  else echo "FAIL planted_$name: $(grep -v ^PASS $d/$name.out | head -2)"; rc=1; fi
}
base="lib/scv.lef build/gds reports/ppa.json"
setarea bbox $typ scv_tlff5_maj3_1 bbox
caught bbox_area "^FAIL area_bbox_scv_tlff5_maj3_1:" $base $d/bbox.lib
setarea halved $slow scv_tlff5_seed4_1 "a / 2"
caught halved_area "^FAIL area_halved_scv_tlff5_seed4_1:" $base $d/halved.lib
setarea up_past $typ scv_tlff5_seed4_1 "a * (1 + 3e-4)"
caught up_past "^FAIL area_up_past_scv_tlff5_seed4_1:" $base $d/up_past.lib
setarea down_past $typ scv_tlff5_seed4_1 "a * (1 - 3e-4)"
caught down_past "^FAIL area_down_past_scv_tlff5_seed4_1:" $base $d/down_past.lib
setarea up_inside $typ scv_tlff5_seed4_1 "a * (1 + 5e-5)"
passes up_inside $base $d/up_inside.lib
setarea down_inside $typ scv_tlff5_seed4_1 "a * (1 - 5e-5)"
passes down_inside $base $d/down_inside.lib
python3 -c "
import json; r = json.load(open('reports/ppa.json')); r['scv_tlff5_maj3_1']['slow']['area'][1] /= 2
json.dump(r, open('$d/ppa_halved.json', 'w'))"
caught ppa_ours_halved "^FAIL area_ppa_scv_tlff5_maj3_1_slow:" lib/scv.lef build/gds $d/ppa_halved.json $typ
sed '/^MACRO scv_tlff5_maj3_1$/,/^END scv_tlff5_maj3_1$/d' lib/scv.lef > $d/no_macro.lef
caught no_macro "^FAIL area_scv_typ_[^ ]*_scv_tlff5_maj3_1: .*LEF SIZE missing" $d/no_macro.lef build/gds \
  reports/ppa.json $typ
python3 -c "
import re; s = open('$typ').read()
open('$d/no_area.lib', 'w').write(re.sub(r'(cell \(scv_tlff5_maj3_1\) \{\s*(?:/\*.*?\*/\s*)?)area : [0-9.]+;', r'\1', s,
                                         flags=re.S))"
caught no_area "^FAIL area_no_area_scv_tlff5_maj3_1: .*area missing" $base $d/no_area.lib
head -c 100 reports/ppa.json > $d/ppa_cut.json
caught ppa_cut "^FAIL area_ppa_read:" lib/scv.lef build/gds $d/ppa_cut.json $typ
exit $rc
