# Pipeline test cells (tests/cases/<name>.scell with a hand-written <name>.cdl): generated, then DRC- and
# LVS-checked alone with the kit decks (each carries its own ties). One PASS/FAIL line per case.
set -uo pipefail
d=build/test/pipeline; rm -rf $d; mkdir -p $d
build/bin/scint-vote layout scv_tapdbl_1 -o $d/scv_tapdbl_1.gds > /dev/null
build/bin/scint-vote layout --desc tests/cases/probe/t_probe.scell -o $d/t_probe.gds > /dev/null
fail=0
for cdl in tests/cases/*.cdl; do
  name=$(basename $cdl .cdl); scell=tests/cases/$name.scell
  [ -f $scell ] || continue
  top=$(sed -n 's/^cell *\([^ ]*\).*/\1/p' $scell)
  if build/bin/scint-vote layout --desc $scell -o $d/$top.gds -v \
     && $PYTHON_EXE flow/klayout/check_cell.py $top $d/$top.gds $cdl $d/$top --ports $scell \
          --tap $d/scv_tapdbl_1.gds cells/scv_tapdbl_1/scv_tapdbl_1.cdl --probe $d/t_probe.gds tests/cases/probe/t_probe.cdl; then
    echo "PASS $name"
  else
    echo "FAIL $name"; fail=1
  fi
done
exit $fail
