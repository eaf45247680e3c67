# No cell of ours copies a kit cell: XOR of Activ, GatPoly and Metal1 of each row of every cell against every kit
# cell of the same width (flow/klayout/xor_vs_kit.py). A planted copy (kit sg13g2_inv_1 in both rows of a
# double-height cell, built under build/) must be reported as equal, so the check can fail.
set -uo pipefail
make --no-print-directory check-each-cell > /dev/null 2>&1 || true
cells=$(ls cells/*/*.scell cells/*/fingers.txt | xargs -n1 dirname | xargs -n1 basename | sort -u)
$PYTHON_EXE flow/klayout/xor_vs_kit.py build/gds $cells; rc=$?
d=build/test/xor; rm -rf $d; mkdir -p $d
$PYTHON_EXE - $d <<'PY'
import os, sys, klayout.db as db
d = sys.argv[1]
kit = db.Layout(); kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
ly = db.Layout(); ly.dbu = 0.001
inv = ly.create_cell("sg13g2_inv_1"); inv.copy_tree(kit.cell("sg13g2_inv_1"))
top = ly.create_cell("scv_copy")
top.insert(db.CellInstArray(inv.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(inv.cell_index(), db.Trans(db.Trans.M0, 0, 7560)))
top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 1440, 7560))
ly.write(f"{d}/scv_copy.gds")
PY
# (its own PASS/FAIL line is kept in a file: the test runner counts such lines)
if $PYTHON_EXE flow/klayout/xor_vs_kit.py $d scv_copy > $d/planted.txt; then echo "FAIL planted_copy_caught: a kit copy was not found"; rc=1
else echo "PASS planted_copy_caught ($(cut -d: -f2- $d/planted.txt))"; fi
exit $rc
