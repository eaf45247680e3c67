# A finger change regenerates a DRC/LVS-clean layout with no hand edit: the maj3 cell's finger file with other
# weights, threshold and trim legs -> schematic (scint-vote schematic) -> placement (floorplan) -> layout ->
# kit DRC and LVS between tap cells. Runs on a copy under build/; the committed cell is not touched.
set -euo pipefail
d=build/test/other_fingers; rm -rf $d; mkdir -p $d/cells/scv_tlff5_maj3_1
c=scv_tlff5_maj3_1
sed -e 's/^weight A .*/weight A 3/' -e 's/^weight B .*/weight B 2/' -e 's/^threshold L .*/threshold L 2/' \
    -e 's/^threshold R .*/threshold R 3/' cells/$c/fingers.txt > $d/cells/$c/fingers.txt
if cmp -s cells/$c/fingers.txt $d/cells/$c/fingers.txt; then echo "the finger file was not changed"; exit 1; fi
S=build/bin/scint-vote
$S schematic $c --cells $d/cells -o $d/$c.cdl
$S place $c --cdl $d/$c.cdl --floorplan cells/tlff5.floorplan -o $d/$c.scell
$S layout --desc $d/$c.scell -o $d/$c.gds -v
$S layout scv_tapdbl_1 -o $d/scv_tapdbl_1.gds > /dev/null
$S layout --desc tests/cases/probe/t_probe.scell -o $d/t_probe.gds > /dev/null
grep -c '^mos' $d/$c.scell
$PYTHON_EXE flow/klayout/check_cell.py $c $d/$c.gds $d/$c.cdl $d/check \
  --tap $d/scv_tapdbl_1.gds cells/scv_tapdbl_1/scv_tapdbl_1.cdl --probe $d/t_probe.gds tests/cases/probe/t_probe.cdl
