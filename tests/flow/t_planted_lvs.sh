# Planted damage that LVS must catch, on copies under build/: (1) a filler whose lower VSS rail is cut
# (the probe harness must lose its VSS connection); (2) the two-inverter cell with the only Cont of the
# upper gate pad removed (net n1 no longer reaches the second inverter's gates).
set -uo pipefail
d=build/test/planted_lvs; rm -rf $d; mkdir -p $d
S=build/bin/scint-vote
$S layout scv_tapdbl_1 -o $d/scv_tapdbl_1.gds > /dev/null
$S layout scv_filldbl_2 -o $d/scv_filldbl_2.gds > /dev/null
$S layout --desc tests/cases/inv2.scell -o $d/t_inv2.gds > /dev/null
$S layout --desc tests/cases/probe/t_probe.scell -o $d/t_probe.gds > /dev/null
$PYTHON_EXE - "$d" <<'PY'
import sys, klayout.db as db
d = sys.argv[1]
ly = db.Layout(); ly.read(f"{d}/scv_filldbl_2.gds")
c = ly.cell("scv_filldbl_2"); m1 = ly.find_layer(8, 0)
for s in list(c.shapes(m1).each()):
    if s.box.center().y == 0:
        c.shapes(m1).erase(s)
ly.write(f"{d}/fill_cut.gds")
ly = db.Layout(); ly.read(f"{d}/t_inv2.gds")
c = ly.cell("t_inv2"); cont = ly.find_layer(6, 0); poly = ly.find_layer(5, 0)
pads = [s.box for s in c.shapes(poly).each() if s.box.width() == s.box.height()]  # the square gate pads
upper = max(pads, key=lambda b: b.center().y)
gone = [s for s in c.shapes(cont).each() if upper.contains(s.box.center())]
assert len(gone) == 1, gone
c.shapes(cont).erase(gone[0])
ly.write(f"{d}/inv2_nocont.gds")
PY
fail=0
chk() { $PYTHON_EXE flow/klayout/check_cell.py "$@" --tap $d/scv_tapdbl_1.gds cells/scv_tapdbl_1/scv_tapdbl_1.cdl --probe $d/t_probe.gds tests/cases/probe/t_probe.cdl; }
chk scv_filldbl_2 $d/scv_filldbl_2.gds cells/scv_filldbl_2/scv_filldbl_2.cdl $d/fill_ok > $d/fill_ok.log && grep -qx "lvs match" $d/fill_ok/result.txt \
  || { echo "FAIL undamaged_fill"; fail=1; }
# caught = the cell check's own verdict: it exits non-zero and its result file says the LVS failed (a log line
# alone is not enough: a no-op verdict would still print the deck's complaints)
caught() { ! chk "$@" > $4.log && grep -qx "lvs MISMATCH" $4/result.txt; }
if caught scv_filldbl_2 $d/fill_cut.gds cells/scv_filldbl_2/scv_filldbl_2.cdl $d/fill_cut; then echo "PASS cut_rail_caught"
else echo "FAIL cut_rail_caught"; fail=1; fi
if caught t_inv2 $d/inv2_nocont.gds tests/cases/inv2.cdl $d/nocont; then echo "PASS removed_contact_caught"
else echo "FAIL removed_contact_caught"; fail=1; fi
cat $d/*.log
exit $fail
