# Planted damage: a copy of the typ Liberty with every cell_rise value of scv_tlff5_maj3_1 halved.
# Two checks must catch it: the committed-vs-regenerated comparison (write_lib.py from lib/char/*.json differs from
# the copy) and the arc re-simulation (flow/liberty/check_arc.py: the re-simulated CLK->Y rise is far from the
# halved table). The committed Liberty is only read. Each counts as caught only by what names the damage: the files
# differ (diff exit 1, not 2 for trouble), and check_arc.py's line for cell_rise says OUT OF TOLERANCE; an exit status
# alone (a crash, an unreadable table) is no catch.
set -uo pipefail
arc_caught() {  # OUTPUT CELL TABLE: check_arc.py judged TABLE of CELL out of its tolerance
  grep -q "^$2 $3 (.*) OUT OF TOLERANCE$" "$1"
}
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
diff -q $d/bad.lib $d/scv_$typ.lib > /dev/null
dif=$?
if [ $dif -ne 1 ]; then
  echo "damage not caught by the committed-vs-regenerated comparison (diff exit $dif)"
else echo "caught by committed-vs-regenerated"; caught=$((caught + 1)); fi
flow/liberty/check_arc.py scv_tlff5_maj3_1 $d/bad.lib $d/arc > $d/arc.txt 2>&1
arc=$?
if [ $arc -ne 0 ] && arc_caught $d/arc.txt scv_tlff5_maj3_1 cell_rise; then
  grep cell_rise $d/arc.txt; echo "caught by the arc re-simulation"; caught=$((caught + 1))
else cat $d/arc.txt; echo "damage not caught by the arc re-simulation (exit $arc, no cell_rise OUT OF TOLERANCE line)"
fi
[ $caught -eq 2 ] && echo "planted Liberty damage (cell_rise halved) caught by both checks"
[ $caught -eq 2 ]
