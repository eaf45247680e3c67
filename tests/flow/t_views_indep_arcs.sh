# Independent check of the CLK->Y tables of the slow and fast Liberty (tests/flow/indep/check.py --arcs-only, its own
# decks and measurement, nothing of flow/liberty): at the first point of the 7x7 index and at the far corner, every
# switching case (each on-set minterm after Y = 0, each off-set minterm after Y = 1) simulated on the cells
# re-extracted from source at the corner's model section, voltage and temperature; each cell_rise / cell_fall entry
# must be the slowest case (3 % or 3 ps), each transition the largest. Planted copies made from the file under test
# must fail: each group just outside its tolerance on either side, each table at half its values, the delays of the
# fastest switching case (what the earlier slow and fast Liberty stated: tests/fixtures/c-liberty-slow-worst); just
# inside passes. A typ Liberty checked at another corner and a missing Liberty must fail too.
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
d=build/test/indep_arcs
rm -rf $d; mkdir -p $d
cells="scv_tlff5_maj3_1 scv_tlff5_seed4_1"
# the corners this check covers for CLK->Y (flow/unmet.py reads this line)
arc_corners="slow fast"
args=""
for c in $cells; do
  net=build/post/$c/robust/x/sim.spice
  if ! make --no-print-directory $net > $d/make_$c.log 2>&1; then
    tail -5 $d/make_$c.log; echo "FAIL indep_arcs_${c}_netlist: make $net failed"; exit 1
  fi
  args="$args $c:$PWD/$net"
done
rc=0
for k in $arc_corners; do
  lib=lib/scv_$(python3 flow/spec.py get corners.$k.liberty).lib || exit 1
  INDEP_CORNER=$k python3 tests/flow/indep/check.py --arcs-only $lib $d/$k $args | sed "s/^\(PASS\|FAIL\) indep_/\1 indep_${k}_/" \
    || true
  [[ ${PIPESTATUS[0]} == 0 ]] || rc=1
done
# the typ Liberty is not a Liberty of the slow corner; a missing file cannot be checked
typ=lib/scv_$(python3 flow/spec.py get corners.typ.liberty).lib
if INDEP_CORNER=slow python3 tests/flow/indep/check.py --arcs-only $typ $d/wrong_corner $args > $d/wrong_corner.txt 2>&1; then
  echo "FAIL planted_typ_lib_at_slow: passed"; rc=1
elif grep -q "FAIL indep_corner" $d/wrong_corner.txt; then echo "PASS planted_typ_lib_at_slow"
else echo "FAIL planted_typ_lib_at_slow: failed without naming the corner"; rc=1; fi
if INDEP_CORNER=slow python3 tests/flow/indep/check.py --arcs-only $d/missing.lib $d/missing $args > /dev/null 2>&1; then
  echo "FAIL planted_missing_lib: passed"; rc=1
else echo "PASS planted_missing_lib"; fi
exit $rc
