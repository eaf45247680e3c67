# Planted damage: a copy of the typ Liberty with every cell_rise value of scv_tlff5_maj3_1 halved.
# Two checks must catch it: the committed-vs-regenerated comparison (write_lib.py from lib/char/*.json differs from
# the copy) and the arc re-simulation (flow/liberty/check_arc.py: the re-simulated CLK->Y rise is far from the
# halved table). The committed Liberty is only read.
set -uo pipefail
d=build/test/planted_liberty; rm -rf $d; mkdir -p $d
typ=$(python3 flow/spec.py get corners.typ.liberty) || exit 1
lib=lib/scv_$typ.lib
python3 - $lib $d/bad.lib <<'PY' || exit 1
import re, sys
src, out = sys.argv[1:3]
s = open(src).read()
i = s.index("cell (scv_tlff5_maj3_1)")
j = s.index("cell_rise (", i)
k = s.index(");", s.index("values (", j))
block = re.sub(r"-?\d+\.\d+", lambda m: f"{float(m.group(0)) / 2:.5f}", s[s.index("values (", j):k])
open(out, "w").write(s[:s.index("values (", j)] + block + s[k:])
PY
make --no-print-directory check-each-cell > /dev/null 2>&1 || true
# regenerated into this test's own folder: t_views_liberty writes build/views at the same time
make --no-print-directory VIEWS=$d $d/scv_$typ.lib > /dev/null || exit 1
caught=0
if diff -q $d/bad.lib $d/scv_$typ.lib > /dev/null; then
  echo "damage not caught by the committed-vs-regenerated comparison"
else echo "caught by committed-vs-regenerated"; caught=$((caught + 1)); fi
if flow/liberty/check_arc.py scv_tlff5_maj3_1 $d/bad.lib $d/arc > $d/arc.txt 2>&1; then
  cat $d/arc.txt; echo "damage not caught by the arc re-simulation"
else grep cell_rise $d/arc.txt; echo "caught by the arc re-simulation"; caught=$((caught + 1)); fi
[ $caught -eq 2 ] && echo "planted Liberty damage (cell_rise halved) caught by both checks"
[ $caught -eq 2 ]
