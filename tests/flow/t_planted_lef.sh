# Planted damage: a copy of lib/scv.lef with one pin port of scv_tlff5_maj3_1 (pin A, its first RECT) moved by one
# site (0.48 um). The LEF/GDS consistency check (flow/klayout/lef_vs_gds.py) must fail on the copy and pass on the
# committed file; the committed LEF is only read.
set -uo pipefail
d=build/test/planted_lef; rm -rf $d; mkdir -p $d
make --no-print-directory check-each-cell > /dev/null 2>&1 || true
python3 - lib/scv.lef $d/bad.lef <<'PY' || exit 1
import sys
src, out = sys.argv[1:3]
lines, macro, pin, done = open(src).read().split("\n"), None, None, False
for i, l in enumerate(lines):
    t = l.split()
    if t[:1] == ["MACRO"]: macro = t[1]
    elif t[:1] == ["PIN"]: pin = t[1]
    elif t[:1] == ["RECT"] and macro == "scv_tlff5_maj3_1" and pin == "A" and not done:
        x0, y0, x1, y1 = (float(v) for v in t[1:5])
        lines[i] = l[:l.index("RECT")] + f"RECT {x0 + 0.48:g} {y0:g} {x1 + 0.48:g} {y1:g} ;"
        done = True
if not done: sys.exit("no RECT of pin A in scv_tlff5_maj3_1")
open(out, "w").write("\n".join(lines))
PY
$PYTHON_EXE flow/klayout/lef_vs_gds.py lib/scv.lef build/gds > $d/good.txt || { cat $d/good.txt; echo "the undamaged LEF fails the check"; exit 1; }
if $PYTHON_EXE flow/klayout/lef_vs_gds.py $d/bad.lef build/gds > $d/bad.txt; then
  echo "damage not caught: lef_vs_gds.py passed a LEF with pin A of scv_tlff5_maj3_1 moved"; exit 1
fi
grep -q "scv_tlff5_maj3_1.*is no GDS pin shape" $d/bad.txt || { cat $d/bad.txt; echo "damage reported, but not as the moved port"; exit 1; }
echo "planted LEF pin move caught: $(grep scv_tlff5_maj3_1 $d/bad.txt | cut -c1-160)"
