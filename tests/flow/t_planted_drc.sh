# Planted damage: a copy of a cell with a Metal1 box drawn 0.17 um from the VSS rail (M1.b is 0.18 um).
# The kit DRC deck must report M1.b on the damaged copy, and nothing on the undamaged one.
set -euo pipefail
d=build/test/planted_drc; rm -rf $d; mkdir -p $d
build/bin/scint-vote layout scv_filldbl_2 -o $d/good.gds
$PYTHON_EXE - "$d" <<'PY'
import sys, klayout.db as db
d = sys.argv[1]
ly = db.Layout(); ly.read(f"{d}/good.gds")
c = ly.cell("scv_filldbl_2")
m1 = ly.find_layer(8, 0)
rail_top = max(s.box.top for s in c.shapes(m1).each() if s.box.bottom < 0)
gap = 170  # nm, below M1.b = 180 nm
c.shapes(m1).insert(db.Box(200, rail_top + gap, 700, rail_top + gap + 400))
ly.write(f"{d}/bad.gds")
PY
$PYTHON_EXE flow/klayout/drc.py $d/good.gds scv_filldbl_2 $d/drc_good
set +e
$PYTHON_EXE flow/klayout/drc.py $d/bad.gds scv_filldbl_2 $d/drc_bad | tee $d/bad.txt
rc=${PIPESTATUS[0]}
set -e
[ $rc -eq 1 ] || { echo "damage not caught: drc.py exit $rc on the damaged copy (1 expected)"; exit 1; }
grep -q "^  M1.b: " $d/bad.txt || { echo "damage not caught: no M1.b violation reported"; exit 1; }
echo "planted M1 spacing damage caught"
